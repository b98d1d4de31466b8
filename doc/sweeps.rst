Model sweeps
============

Supply rejection under the clocked domain over frequency, the rail's response
to load steps of several sizes, and the loop's margin, the undershoot and the
settling after the load's release against the domain's capacitance are taken
from the Verilog-A macromodel rather than from transistors, because the
low-frequency points need milliseconds of simulated time and the capacitance
sweep needs many runs at every corner. The model bench fits the model at each
corner from the core (README, Model), and records the current that the domain
and the load sink draw from a stiff 1.0 V rail over one 2 us pattern period.
Every figure on this page is from the model, except the columns marked as
transistors.

Running the sweeps
------------------

The sweeps need the compiled model (``make model``) and the run folders of the
model bench and of the transistor step bench. After a whole sign-off run,
``make sweeps`` runs

::

   python3 model/sweeps.py --runs build/signoff/khoquietrail/spec/model --out build/sweeps

Every subfolder of the run folder is taken as a corner, and tt, ss_cold,
ff_hot and ff_hot_high must all be present. Each must hold the model bench's
``model.spice`` (the fitted card), ``domain.txt`` (the recorded load),
``header.spice`` (the corner's header, from which the temperature is read),
and its own runs of the model's loop gain with 1 nF (``margin_model``) and of
its step (``step_model``), and the script stops with a message if one is
missing or malformed. Every deck of the sweep runs at its corner's
temperature, and a run whose log shows an analysis at another temperature
fails. The step bench's ``step.dat`` holds one rail for each of its cases,
and the first (0.5 to 4 mA, domain alone) is compared. The tables are printed
and written to ``sweeps.md`` in the output folder.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Option
     - Meaning
     - Default
   * - ``--runs``
     - model bench runs, one folder for each corner
     - build/signoff/khoquietrail/spec/model
   * - ``--steps``
     - transistor step bench runs, one folder for each corner
     - build/signoff/khoquietrail/spec/step
   * - ``--out``
     - decks, logs and the results table
     - build/sweeps
   * - ``--jobs``
     - simulations at once, 1 to 8
     - 2

Every ngspice run uses one thread.

The runs recorded here
----------------------

The tables below are from model/sweeps.py on the model fitted to the core's
schematic with the compensation of Rz and split Cc (8 MIM units on GATE, 11
through 11.7 kOhm), while the drawn core was being redrawn for it. They are not
from a whole sign-off run. The model bench ran at each corner as

::

   signoff sim build/scratch/sch.toml model --corner CORNER --out /tmp/model_CORNER

where build/scratch/sch.toml is the regulator's configuration without the
core's layout key (schematic, signoff sim at tt, ss_cold, ff_hot and
ff_hot_high), and the transistor step bench as

::

   signoff sim build/scratch/sch.toml step --corner tt,ss_cold,ff_hot,ff_hot_high -j 4 --out /tmp/model_steps

The sweep itself, with /tmp/model_runs/CORNER a link to
/tmp/model_CORNER/spec/model/CORNER, was

::

   python3 model/sweeps.py --runs /tmp/model_runs --steps /tmp/model_steps/spec/step --out /tmp/model_sweeps --jobs 4

and took 3 min 40 s beside other simulations on the same machine. ``make
sweeps`` after a whole sign-off run gives the same tables on the extracted
core.

Supply rejection
----------------

The deck benches/model/sweep_rejection.sp drives VDD at the corner's supply
with a 50 mV tone through 0.5 Ohm, and VREF at 1.0 V through 10 kOhm, with FB
tied to VOUT. The recorded load is repeated every pattern period through a PWL
voltage and a G source. After 10 us of settling, two whole tone periods are
kept. The record is written on a 5 ns grid, because the load's breakpoints give
millions of time steps at 1 kHz. The tone's complex amplitude is taken at the
VDD and VOUT pins by measure/tone.py, and rejection is 20 log10 of the VDD
amplitude over the VOUT amplitude.

The tone measurement resamples the window onto 2^18 points. If the window holds
a whole number N of pattern periods, the pattern's harmonics fall only on bins
that are multiples of the largest power of two dividing N, and the tone is in
bin 2. The tone's bin is therefore clear of the pattern when N = 1 MHz / f is
an integer divisible by 4, which holds at 1, 2, 5, 10, 25, 50, 125 and 250 kHz.
It does not hold at 20, 100, 200 and 500 kHz and 1 MHz, and at the last two
the tone coincides with a harmonic of the pattern. Every frequency is therefore
also run without the tone, and at those five frequencies the bins of the quiet
run are subtracted from those of the run with the tone. The second table gives
the quiet run's part of the VOUT bin against the tone's own part. It is under
-84 dB wherever the bin is clear and -60.8 dB at worst (500 kHz, ss_cold), so
even without the subtraction no figure would move by more than 0.01 dB.

The sweep also runs the model bench's own 10 kHz rejection on the same card
and load, and stops if the two differ by more than 0.1 dB. They differ by at
most 0.072 dB.

.. list-table:: Rejection under the clocked domain, model (dB)
   :header-rows: 1

   * - Frequency
     - Tone bin
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 1 kHz
     - clear
     - 45.56
     - 44.57
     - 46.50
     - 46.05
   * - 2 kHz
     - clear
     - 45.52
     - 44.51
     - 46.47
     - 45.98
   * - 5 kHz
     - clear
     - 45.23
     - 44.16
     - 46.25
     - 45.47
   * - 10 kHz
     - clear
     - 44.34
     - 43.10
     - 45.54
     - 44.03
   * - 20 kHz
     - quiet run subtracted
     - 41.95
     - 40.41
     - 43.49
     - 40.76
   * - 25 kHz
     - clear
     - 40.76
     - 39.14
     - 42.41
     - 39.33
   * - 50 kHz
     - clear
     - 36.09
     - 34.36
     - 37.96
     - 34.27
   * - 100 kHz
     - quiet run subtracted
     - 30.91
     - 29.39
     - 32.68
     - 29.22
   * - 125 kHz
     - clear
     - 29.34
     - 27.98
     - 31.00
     - 27.80
   * - 200 kHz
     - quiet run subtracted
     - 26.48
     - 25.56
     - 27.73
     - 25.38
   * - 250 kHz
     - clear
     - 25.39
     - 24.70
     - 26.40
     - 24.53
   * - 500 kHz
     - quiet run subtracted
     - 23.12
     - 22.93
     - 23.43
     - 22.75
   * - 1 MHz
     - quiet run subtracted
     - 21.61
     - 21.48
     - 21.71
     - 21.27

.. list-table:: Pattern in the VOUT tone bin, against the tone (dB)
   :header-rows: 1

   * - Frequency
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 1 kHz
     - -106.3
     - -121.4
     - -94.4
     - -90.6
   * - 2 kHz
     - -96.2
     - -108.9
     - -87.6
     - -84.1
   * - 5 kHz
     - -112.8
     - -113.3
     - -110.9
     - -93.9
   * - 10 kHz
     - -113.9
     - -102.5
     - -111.3
     - -93.6
   * - 20 kHz
     - -126.9
     - -99.0
     - -120.9
     - -94.3
   * - 25 kHz
     - -117.8
     - -99.1
     - -112.9
     - -95.6
   * - 50 kHz
     - -127.3
     - -97.3
     - -160.2
     - -93.8
   * - 100 kHz
     - -127.0
     - -97.0
     - -170.7
     - -93.6
   * - 125 kHz
     - -127.6
     - -97.0
     - -162.1
     - -93.5
   * - 200 kHz
     - -129.8
     - -97.0
     - -131.0
     - -93.6
   * - 250 kHz
     - -127.1
     - -97.0
     - -158.4
     - -93.6
   * - 500 kHz
     - -63.8
     - -60.8
     - -61.8
     - -63.2
   * - 1 MHz
     - -71.2
     - -79.8
     - -79.1
     - -71.5

.. list-table:: Rejection at 10 kHz, sweep and model bench (dB)
   :header-rows: 1

   * - Corner
     - Sweep
     - Model bench
     - Difference
   * - tt
     - 44.34
     - 44.41
     - -0.064
   * - ss_cold
     - 43.10
     - 43.16
     - -0.059
   * - ff_hot
     - 45.54
     - 45.61
     - -0.072
   * - ff_hot_high
     - 44.03
     - 44.06
     - -0.031

Rejection stays above 40 dB up to 20 kHz at every corner. It falls under
40 dB between 20 and 25 kHz at ss_cold and ff_hot_high and between 25 and
50 kHz at tt and ff_hot. At 100 kHz it is 29.2 dB or more. At 1 MHz it is 21.3
to 21.7 dB, under the specification's stretch row of 30 dB at every corner.

Under the domain the model's rejection lies under its small-signal figure at
a steady 4 mA from the same runs (psrr_10k_model_db and psrr_100k_model_db),
by 1.86 to 2.39 dB at 10 kHz and by 2.41 to 2.65 dB at 100 kHz, the most at
ss_cold and tt.

Load steps
----------

The deck benches/model/sweep_step.sp supplies the model at the corner's
voltage through 0.5 Ohm, with VREF through 10 kOhm and FB tied to VOUT, and
the bypass capacitance inside the fitted card. The load is a DC current plus a
G source driven by a 0 to 1.8 V pulse with 1 ns edges at 2 us and 12 us, the
times of the transistor step bench. Undershoot, recovery and overshoot are
measured by the step bench's own post script (benches/step.py). Undershoot is
taken from the level over the 0.5 us before the rising edge, recovery is the
time to stay within 10 mV of the level over the 0.5 us before the falling
edge, and overshoot is taken above the level over the last 0.5 us of the
record. The recovery after the fall is the time from the falling edge to stay
within 10 mV of that last level.

.. list-table:: Load steps, model
   :header-rows: 1

   * - Corner
     - Step
     - Undershoot (mV)
     - Recovery (us)
     - Overshoot (mV)
     - Recovery after the fall (us)
     - Gate past settled (mV)
   * - tt
     - 0.5 to 4 mA
     - 97.3
     - 0.924
     - 97.5
     - 0.907
     - 0.0
   * - tt
     - 0 to 4 mA
     - 141.9
     - 1.149
     - 136.6
     - 1.104
     - 0.0
   * - tt
     - 0 to 1 mA
     - 68.6
     - 0.725
     - 64.0
     - 0.712
     - 0.0
   * - tt
     - 2 to 4 mA
     - 42.2
     - 0.484
     - 42.5
     - 0.482
     - 0.0
   * - ss_cold
     - 0.5 to 4 mA
     - 89.6
     - 1.118
     - 90.0
     - 1.101
     - 0.0
   * - ss_cold
     - 0 to 4 mA
     - 133.0
     - 1.424
     - 127.9
     - 1.375
     - 0.0
   * - ss_cold
     - 0 to 1 mA
     - 65.8
     - 0.888
     - 61.1
     - 0.874
     - 0.0
   * - ss_cold
     - 2 to 4 mA
     - 38.7
     - 0.549
     - 39.0
     - 0.548
     - 0.0
   * - ff_hot
     - 0.5 to 4 mA
     - 109.5
     - 0.764
     - 109.3
     - 0.747
     - 0.0
   * - ff_hot
     - 0 to 4 mA
     - 156.2
     - 0.923
     - 150.4
     - 0.880
     - 0.0
   * - ff_hot
     - 0 to 1 mA
     - 73.1
     - 0.593
     - 68.6
     - 0.580
     - 0.0
   * - ff_hot
     - 2 to 4 mA
     - 47.7
     - 0.435
     - 48.0
     - 0.433
     - 0.0
   * - ff_hot_high
     - 0.5 to 4 mA
     - 112.4
     - 1.331
     - 112.1
     - 1.307
     - 0.0
   * - ff_hot_high
     - 0 to 4 mA
     - 166.0
     - 1.644
     - 158.3
     - 1.576
     - 0.0
   * - ff_hot_high
     - 0 to 1 mA
     - 81.3
     - 1.083
     - 75.2
     - 1.060
     - 0.0
   * - ff_hot_high
     - 2 to 4 mA
     - 48.3
     - 0.740
     - 48.6
     - 0.737
     - 0.0

The specification's step (0.5 to 4 mA) is compared below with the transistor
step bench's rail with the domain alone. The transistor bench switches the
load fixture's sink by a transistor, whose current edge is not the ideal edge
of the model's deck. The model's undershoot lies 0.7 to 1.2 mV under the
transistors' at every corner, its overshoot 2.7 to 3.4 mV over them, and its
recoveries within 0.03 us of theirs. Step figures that the specification holds
are taken from transistors. (The model bench's own comparison, with the same
ideal edge on both, gives undershoot errors of 0.01 to 0.24 mV.)

.. list-table:: 0.5 to 4 mA, model and transistors
   :header-rows: 1

   * - Corner
     - Undershoot (mV), model
     - Undershoot (mV), transistors
     - Recovery (us), model
     - Recovery (us), transistors
     - Overshoot (mV), model
     - Overshoot (mV), transistors
     - Recovery after the fall (us), model
     - Recovery after the fall (us), transistors
   * - tt
     - 97.3
     - 98.3
     - 0.924
     - 0.919
     - 97.5
     - 94.6
     - 0.907
     - 0.890
   * - ss_cold
     - 89.6
     - 90.3
     - 1.118
     - 1.103
     - 90.0
     - 87.3
     - 1.101
     - 1.074
   * - ff_hot
     - 109.5
     - 110.7
     - 0.764
     - 0.771
     - 109.3
     - 106.0
     - 0.747
     - 0.740
   * - ff_hot_high
     - 112.4
     - 113.3
     - 1.331
     - 1.315
     - 112.1
     - 108.7
     - 1.307
     - 1.279

Against domain capacitance
--------------------------

The decks benches/model/margin.sp and benches/model/step.sp are those of the
model bench, run here on the model alone. Both wire the model as
ip/khoquietrail.spice wires the core (the 0.2 Ohm strap and the sense line to
the bypass array), with VDD through 0.5 Ohm and VREF through 10 kOhm, and put
an ideal capacitance from 0 to 20 nF on the rail beside the bypass array.
margin.sp opens the loop at FB with a series source and gives the phase margin
and unity-gain frequency (measure/phase.py) with no load and at 4 mA. step.sp
steps an ideal load from 0.5 mA to 4 mA and back, and from none to 4 mA and
back, with 1 ns edges; the load stays high for 20 us, and the record runs on
40 us after the release, longer (160 or 640 us) where the rail still moves by
1 mV in its last 5 us. Undershoot and the settling after the release are
measured by benches/step.py as above, the settling to within 10 mV of the
record's last level. The sweep checks its own runs at 1 nF with no load and at
no domain capacitance against the model bench's margin and undershoot on the
same card, and stops if they differ by more than 0.01 deg or 0.1 mV.

.. list-table:: Agreement with the model bench
   :header-rows: 1

   * - Corner
     - Margin at 1 nF, sweep (deg)
     - Margin at 1 nF, model bench (deg)
     - Undershoot, sweep (mV)
     - Undershoot, model bench (mV)
   * - tt
     - 68.69
     - 68.69
     - 97.99
     - 97.99
   * - ss_cold
     - 73.70
     - 73.70
     - 90.29
     - 90.29
   * - ff_hot
     - 62.80
     - 62.80
     - 110.21
     - 110.21
   * - ff_hot_high
     - 70.90
     - 70.90
     - 113.09
     - 113.09

.. list-table:: Phase margin, no load (deg)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 92.2
     - 95.3
     - 88.3
     - 93.4
   * - 0.2 nF
     - 86.1
     - 89.8
     - 81.4
     - 87.6
   * - 0.5 nF
     - 78.3
     - 82.8
     - 72.9
     - 80.2
   * - 1 nF
     - 68.7
     - 73.7
     - 62.8
     - 70.9
   * - 2 nF
     - 56.8
     - 62.0
     - 50.9
     - 59.1
   * - 5 nF
     - 41.0
     - 45.6
     - 36.0
     - 42.9
   * - 10 nF
     - 30.8
     - 34.5
     - 26.8
     - 32.3
   * - 20 nF
     - 22.8
     - 25.7
     - 19.8
     - 24.0

.. list-table:: Phase margin, 4 mA (deg)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 98.3
     - 101.3
     - 94.3
     - 99.7
   * - 0.2 nF
     - 97.6
     - 100.8
     - 93.4
     - 99.1
   * - 0.5 nF
     - 96.6
     - 100.0
     - 92.1
     - 98.3
   * - 1 nF
     - 94.9
     - 98.7
     - 89.8
     - 96.8
   * - 2 nF
     - 91.6
     - 96.2
     - 85.5
     - 93.9
   * - 5 nF
     - 82.6
     - 88.9
     - 74.4
     - 85.9
   * - 10 nF
     - 71.4
     - 79.1
     - 62.0
     - 75.4
   * - 20 nF
     - 57.9
     - 66.0
     - 48.7
     - 62.0

.. list-table:: Unity-gain frequency, no load (MHz)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 0.564
     - 0.473
     - 0.663
     - 0.424
   * - 0.2 nF
     - 0.550
     - 0.462
     - 0.645
     - 0.414
   * - 0.5 nF
     - 0.521
     - 0.441
     - 0.607
     - 0.394
   * - 1 nF
     - 0.469
     - 0.401
     - 0.543
     - 0.357
   * - 2 nF
     - 0.391
     - 0.338
     - 0.449
     - 0.300
   * - 5 nF
     - 0.278
     - 0.242
     - 0.316
     - 0.215
   * - 10 nF
     - 0.205
     - 0.179
     - 0.232
     - 0.159
   * - 20 nF
     - 0.148
     - 0.129
     - 0.168
     - 0.115

.. list-table:: Unity-gain frequency, 4 mA (MHz)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 0.531
     - 0.443
     - 0.630
     - 0.401
   * - 0.2 nF
     - 0.531
     - 0.443
     - 0.629
     - 0.401
   * - 0.5 nF
     - 0.531
     - 0.443
     - 0.629
     - 0.401
   * - 1 nF
     - 0.530
     - 0.442
     - 0.627
     - 0.400
   * - 2 nF
     - 0.526
     - 0.440
     - 0.619
     - 0.398
   * - 5 nF
     - 0.503
     - 0.428
     - 0.580
     - 0.385
   * - 10 nF
     - 0.455
     - 0.397
     - 0.508
     - 0.353
   * - 20 nF
     - 0.376
     - 0.338
     - 0.408
     - 0.298

With no load the margin falls with the follower's pole, which the domain's
capacitance lowers towards the unity-gain frequency: it stays at 50 deg or more
up to 2 nF at every corner (50.9 deg at ff_hot, the least), and falls to 36.0
to 45.6 deg at 5 nF and 19.8 to 25.7 deg at 20 nF. At 4 mA the follower's pole
lies higher, and the margin stays at 48.7 deg or more up to 20 nF. The model's
margin at 1 nF with no load lies 0.3 to 1.4 deg over the transistors' (README,
Model). The transistors' own margin with no load and 2 nF, from the same deck
on the schematic beside the model bench's runs (not by the sweep), was 56.1,
61.2, 50.7 and 57.6 deg at tt, ss_cold, ff_hot and ff_hot_high.

.. list-table:: Undershoot, 0.5 to 4 mA in 1 ns (mV)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 98.0
     - 90.3
     - 110.2
     - 113.1
   * - 0.2 nF
     - 96.5
     - 89.2
     - 108.1
     - 111.5
   * - 0.5 nF
     - 94.1
     - 87.3
     - 104.7
     - 108.8
   * - 1 nF
     - 90.1
     - 84.2
     - 99.3
     - 104.6
   * - 2 nF
     - 83.5
     - 78.8
     - 90.8
     - 97.4
   * - 5 nF
     - 70.9
     - 68.1
     - 75.5
     - 83.4
   * - 10 nF
     - 59.9
     - 58.3
     - 62.9
     - 71.0
   * - 20 nF
     - 49.2
     - 48.5
     - 51.0
     - 58.8

.. list-table:: Settling to within 10 mV after the release from 4 to 0.5 mA (us)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 0.91
     - 1.11
     - 0.75
     - 1.31
   * - 0.2 nF
     - 0.91
     - 1.10
     - 0.74
     - 1.30
   * - 0.5 nF
     - 0.90
     - 1.10
     - 0.73
     - 1.29
   * - 1 nF
     - 0.87
     - 1.08
     - 0.64
     - 1.27
   * - 2 nF
     - 0.79
     - 0.99
     - 0.69
     - 1.12
   * - 5 nF
     - 1.03
     - 1.13
     - 1.74
     - 1.34
   * - 10 nF
     - 2.63
     - 1.50
     - 2.65
     - 3.29
   * - 20 nF
     - 4.01
     - 4.11
     - 3.92
     - 5.03

.. list-table:: Overshoot after the release from 4 to 0.5 mA (mV)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 98.2
     - 90.7
     - 110.0
     - 112.8
   * - 0.2 nF
     - 94.1
     - 87.4
     - 104.5
     - 108.3
   * - 0.5 nF
     - 89.0
     - 83.3
     - 97.9
     - 102.8
   * - 1 nF
     - 82.6
     - 77.9
     - 90.0
     - 95.8
   * - 2 nF
     - 74.0
     - 70.6
     - 79.7
     - 86.3
   * - 5 nF
     - 60.7
     - 58.7
     - 64.3
     - 71.4
   * - 10 nF
     - 50.5
     - 49.4
     - 52.8
     - 59.7
   * - 20 nF
     - 41.0
     - 40.5
     - 42.4
     - 48.8

.. list-table:: Settling to within 10 mV after the release from 4 mA to none (us)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 1.11
     - 1.38
     - 0.88
     - 1.58
   * - 0.2 nF
     - 1.07
     - 1.34
     - 0.83
     - 1.52
   * - 0.5 nF
     - 0.88
     - 1.17
     - 0.71
     - 1.27
   * - 1 nF
     - 1.00
     - 1.18
     - 1.41
     - 1.33
   * - 2 nF
     - 2.47
     - 2.75
     - 2.22
     - 3.19
   * - 5 nF
     - 4.55
     - 5.25
     - 4.83
     - 5.82
   * - 10 nF
     - 8.70
     - 8.44
     - 7.72
     - 11.25
   * - 20 nF
     - 13.71
     - 15.78
     - 14.96
     - 17.71

.. list-table:: Overshoot after the release from 4 mA to none (mV)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 137.4
     - 128.7
     - 151.1
     - 159.1
   * - 0.2 nF
     - 128.5
     - 121.2
     - 140.1
     - 149.3
   * - 0.5 nF
     - 119.2
     - 113.2
     - 128.8
     - 139.0
   * - 1 nF
     - 108.7
     - 104.0
     - 116.4
     - 127.2
   * - 2 nF
     - 95.8
     - 92.6
     - 101.5
     - 112.7
   * - 5 nF
     - 77.1
     - 75.5
     - 80.6
     - 91.4
   * - 10 nF
     - 63.3
     - 62.7
     - 65.5
     - 75.5
   * - 20 nF
     - 50.8
     - 50.7
     - 52.0
     - 61.0

More capacitance lowers the undershoot and the overshoot, and lengthens the
settling after the release. After the release to 0.5 mA the rail settles within
1.74 us up to 5 nF, within 3.29 us at 10 nF and within 5.03 us at 20 nF. After
the release to no load only the bleeder discharges the rail once the follower
is off, so from 1 nF on the settling grows with the capacitance: within 1.58 us up to 1 nF,
3.19 us at 2 nF, 5.82 us at 5 nF, 11.25 us at 10 nF and 17.71 us at 20 nF, each
the most at ff_hot_high.

Range of the step model
-----------------------

The model's OTA is a transconductance limited to its tail current, and its
output is not clipped at the supply as the mirror's output is. Every load step
above ends at 4 mA or less, and in each of them the model's gate rises to its
settled level under the high load without passing it (``sweeps.md`` gives the
excess, 0.0 mV in every step), so no step asks the OTA for more than its
static point at 4 mA. Larger steps, and loads beyond the 5.5 mA range of the
follower fit, are outside the model's validity, because there the transistor
OTA would run into the supply while the model's would not.

The model's gate is the core's GATE, whose level the fit measures (README,
Model): under 4 mA it settles at 0.998 V at tt, 1.092 V at ss_cold, 0.861 V
at ff_hot and 0.860 V at ff_hot_high, within 1 mV of the core's. The model
shows where the gate sits, but not the mirror's headroom under it.
