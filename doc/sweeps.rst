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
Every figure on this page is from the model, except those marked as from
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

The tables below are from run S, the whole sign-off run that ``.ci/run`` made
in a clean clone with an empty HOME (README, Results). In run S the model bench
fitted the model at tt, ss_cold, ff_hot and ff_hot_high from the extracted
core, the netlist that Magic extracts from the drawn core, and the transistor
step bench ran on the same netlist with six rails (from 0.5 mA and from no
load, each with no domain capacitance, 200 pF and 1 nF). The sweep was run from
the project's root as

::

   python3 model/sweeps.py --runs MODEL_RUNS --steps STEP_RUNS --out build/sweeps --jobs 3

where MODEL_RUNS and STEP_RUNS are the model bench's and the step bench's run
folders of run S (build/signoff/khoquietrail/spec/model and
build/signoff/khoquietrail/spec/step in its clone). In a checkout that holds
the whole sign-off run, these are the default folders, and ``make sweeps``
gives the same tables with two jobs. The sweep took about 20 min with three
jobs beside other simulations on the same machine.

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
-86 dB wherever the bin is clear and -58.4 dB at worst (500 kHz, ss_cold), so
even without the subtraction no figure would move by more than 0.011 dB.

The sweep also runs the model bench's own 10 kHz rejection on the same card
and load, and stops if the two differ by more than 0.1 dB. They differ by at
most 0.074 dB.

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
     - 45.50
     - 44.47
     - 46.41
     - 45.92
   * - 2 kHz
     - clear
     - 45.46
     - 44.41
     - 46.38
     - 45.84
   * - 5 kHz
     - clear
     - 45.15
     - 44.05
     - 46.14
     - 45.31
   * - 10 kHz
     - clear
     - 44.21
     - 42.94
     - 45.39
     - 43.83
   * - 20 kHz
     - quiet run subtracted
     - 41.73
     - 40.19
     - 43.26
     - 40.52
   * - 25 kHz
     - clear
     - 40.51
     - 38.89
     - 42.16
     - 39.08
   * - 50 kHz
     - clear
     - 35.79
     - 34.09
     - 37.64
     - 34.02
   * - 100 kHz
     - quiet run subtracted
     - 30.65
     - 29.19
     - 32.37
     - 29.06
   * - 125 kHz
     - clear
     - 29.11
     - 27.82
     - 30.70
     - 27.68
   * - 200 kHz
     - quiet run subtracted
     - 26.34
     - 25.50
     - 27.50
     - 25.38
   * - 250 kHz
     - clear
     - 25.30
     - 24.68
     - 26.21
     - 24.57
   * - 500 kHz
     - quiet run subtracted
     - 23.12
     - 22.93
     - 23.37
     - 22.82
   * - 1 MHz
     - quiet run subtracted
     - 21.53
     - 21.38
     - 21.66
     - 21.23

.. list-table:: Pattern in the VOUT tone bin, against the tone (dB)
   :header-rows: 1

   * - Frequency
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 1 kHz
     - -104.6
     - -115.7
     - -106.5
     - -99.4
   * - 2 kHz
     - -96.6
     - -110.2
     - -104.6
     - -88.8
   * - 5 kHz
     - -115.2
     - -103.0
     - -102.8
     - -96.1
   * - 10 kHz
     - -113.9
     - -95.9
     - -103.8
     - -90.8
   * - 20 kHz
     - -120.9
     - -92.5
     - -113.6
     - -88.1
   * - 25 kHz
     - -120.0
     - -92.2
     - -105.4
     - -87.8
   * - 50 kHz
     - -119.1
     - -90.8
     - -162.7
     - -86.9
   * - 100 kHz
     - -118.8
     - -90.6
     - -156.5
     - -86.7
   * - 125 kHz
     - -118.7
     - -90.6
     - -171.4
     - -86.7
   * - 200 kHz
     - -119.8
     - -90.6
     - -131.8
     - -86.8
   * - 250 kHz
     - -118.8
     - -90.7
     - -167.9
     - -86.8
   * - 500 kHz
     - -65.1
     - -58.4
     - -61.8
     - -65.3
   * - 1 MHz
     - -63.9
     - -70.9
     - -78.9
     - -69.5

.. list-table:: Rejection at 10 kHz, sweep and model bench (dB)
   :header-rows: 1

   * - Corner
     - Sweep
     - Model bench
     - Difference
   * - tt
     - 44.21
     - 44.25
     - -0.037
   * - ss_cold
     - 42.94
     - 43.01
     - -0.068
   * - ff_hot
     - 45.39
     - 45.46
     - -0.074
   * - ff_hot_high
     - 43.83
     - 43.87
     - -0.035

Rejection stays above 40 dB up to 20 kHz at every corner. It falls under
40 dB between 20 and 25 kHz at ss_cold and ff_hot_high and between 25 and
50 kHz at tt and ff_hot. ss_cold is the lowest corner up to 25 kHz, and
ff_hot_high from 50 kHz on. At 100 kHz rejection is 29.06 dB or more. At 1 MHz
it is 21.23 to 21.66 dB, under the specification's stretch row of 30 dB at every
corner.

Under the domain the model's rejection lies under its small-signal figure at
a steady 4 mA from the same model bench runs (psrr_10k_model_db and
psrr_100k_model_db), by 1.9 to 2.5 dB at 10 kHz and by 2.4 to 2.6 dB at
100 kHz, the most at ss_cold and tt.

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
     - 97.8
     - 0.980
     - 98.0
     - 0.964
     - 0.0
   * - tt
     - 0 to 4 mA
     - 142.5
     - 1.222
     - 137.4
     - 1.177
     - 0.0
   * - tt
     - 0 to 1 mA
     - 68.8
     - 0.766
     - 64.3
     - 0.753
     - 0.0
   * - tt
     - 2 to 4 mA
     - 42.4
     - 0.508
     - 42.7
     - 0.506
     - 0.0
   * - ss_cold
     - 0.5 to 4 mA
     - 90.2
     - 1.179
     - 90.5
     - 1.162
     - 0.0
   * - ss_cold
     - 0 to 4 mA
     - 133.8
     - 1.505
     - 128.8
     - 1.456
     - 0.0
   * - ss_cold
     - 0 to 1 mA
     - 66.1
     - 0.933
     - 61.4
     - 0.918
     - 0.0
   * - ss_cold
     - 2 to 4 mA
     - 39.0
     - 0.572
     - 39.3
     - 0.570
     - 0.0
   * - ff_hot
     - 0.5 to 4 mA
     - 110.0
     - 0.812
     - 109.8
     - 0.795
     - 0.0
   * - ff_hot
     - 0 to 4 mA
     - 156.8
     - 0.983
     - 151.1
     - 0.940
     - 0.0
   * - ff_hot
     - 0 to 1 mA
     - 73.4
     - 0.629
     - 69.0
     - 0.617
     - 0.0
   * - ff_hot
     - 2 to 4 mA
     - 47.9
     - 0.461
     - 48.2
     - 0.459
     - 0.0
   * - ff_hot_high
     - 0.5 to 4 mA
     - 113.1
     - 1.409
     - 112.8
     - 1.385
     - 0.0
   * - ff_hot_high
     - 0 to 4 mA
     - 166.9
     - 1.744
     - 159.3
     - 1.677
     - 0.0
   * - ff_hot_high
     - 0 to 1 mA
     - 81.7
     - 1.143
     - 75.7
     - 1.120
     - 0.0
   * - ff_hot_high
     - 2 to 4 mA
     - 48.6
     - 0.774
     - 48.9
     - 0.771
     - 0.0

The specification's step (0.5 to 4 mA) is compared below with the transistor
step bench's rail with the domain alone. The transistor bench switches the
load fixture's sink by a transistor, whose current edge is not the ideal edge
of the model's deck. The model's undershoot lies 0.1 to 0.8 mV under the
transistors' at every corner, its overshoot 3.3 to 4.1 mV over them, and its
recoveries within 0.05 us of theirs. Step figures that the specification holds
are taken from transistors. (The model bench's own comparison, with the same
ideal edge on both, gives undershoot errors of 0.49 to 0.90 mV.)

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
     - 97.8
     - 98.3
     - 0.980
     - 0.966
     - 98.0
     - 94.5
     - 0.964
     - 0.937
   * - ss_cold
     - 90.2
     - 90.3
     - 1.179
     - 1.154
     - 90.5
     - 87.2
     - 1.162
     - 1.123
   * - ff_hot
     - 110.0
     - 110.8
     - 0.812
     - 0.816
     - 109.8
     - 106.0
     - 0.795
     - 0.784
   * - ff_hot_high
     - 113.1
     - 113.3
     - 1.409
     - 1.376
     - 112.8
     - 108.7
     - 1.385
     - 1.338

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

The supported domain capacitance is 0 to 1 nF. With 2 nF the transistors'
margin still holds at 54.02 deg or more (loop bench of run S), but their
settling after the release to no load exceeds 3 us (Design failures, Release
with 2 nF of domain capacitance). The sweep
goes on to 20 nF to show the trend beyond that range.

.. list-table:: Agreement with the model bench
   :header-rows: 1

   * - Corner
     - Margin at 1 nF, sweep (deg)
     - Margin at 1 nF, model bench (deg)
     - Undershoot, sweep (mV)
     - Undershoot, model bench (mV)
   * - tt
     - 69.87
     - 69.87
     - 98.47
     - 98.47
   * - ss_cold
     - 74.59
     - 74.59
     - 90.85
     - 90.85
   * - ff_hot
     - 64.11
     - 64.11
     - 110.66
     - 110.66
   * - ff_hot_high
     - 72.00
     - 72.00
     - 113.77
     - 113.77

.. list-table:: Phase margin, no load (deg)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 92.7
     - 95.7
     - 88.9
     - 94.0
   * - 0.2 nF
     - 86.8
     - 90.4
     - 82.3
     - 88.4
   * - 0.5 nF
     - 79.3
     - 83.5
     - 74.1
     - 81.2
   * - 1 nF
     - 69.9
     - 74.6
     - 64.1
     - 72.0
   * - 2 nF
     - 58.1
     - 63.1
     - 52.2
     - 60.3
   * - 5 nF
     - 42.2
     - 46.7
     - 37.1
     - 44.1
   * - 10 nF
     - 31.8
     - 35.6
     - 27.6
     - 33.4
   * - 20 nF
     - 23.6
     - 26.5
     - 20.4
     - 24.8

.. list-table:: Phase margin, 4 mA (deg)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 98.7
     - 101.7
     - 94.7
     - 100.2
   * - 0.2 nF
     - 98.1
     - 101.2
     - 93.9
     - 99.7
   * - 0.5 nF
     - 97.1
     - 100.4
     - 92.6
     - 98.8
   * - 1 nF
     - 95.4
     - 99.1
     - 90.4
     - 97.4
   * - 2 nF
     - 92.2
     - 96.6
     - 86.3
     - 94.6
   * - 5 nF
     - 83.5
     - 89.5
     - 75.5
     - 86.7
   * - 10 nF
     - 72.5
     - 79.9
     - 63.3
     - 76.4
   * - 20 nF
     - 59.2
     - 67.0
     - 50.0
     - 63.2

.. list-table:: Unity-gain frequency, no load (MHz)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 0.543
     - 0.459
     - 0.630
     - 0.413
   * - 0.2 nF
     - 0.530
     - 0.450
     - 0.615
     - 0.403
   * - 0.5 nF
     - 0.503
     - 0.429
     - 0.581
     - 0.384
   * - 1 nF
     - 0.455
     - 0.391
     - 0.522
     - 0.349
   * - 2 nF
     - 0.380
     - 0.330
     - 0.433
     - 0.293
   * - 5 nF
     - 0.270
     - 0.236
     - 0.306
     - 0.210
   * - 10 nF
     - 0.199
     - 0.175
     - 0.225
     - 0.155
   * - 20 nF
     - 0.144
     - 0.126
     - 0.163
     - 0.112

.. list-table:: Unity-gain frequency, 4 mA (MHz)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 0.512
     - 0.431
     - 0.599
     - 0.391
   * - 0.2 nF
     - 0.512
     - 0.431
     - 0.599
     - 0.390
   * - 0.5 nF
     - 0.512
     - 0.431
     - 0.598
     - 0.390
   * - 1 nF
     - 0.511
     - 0.430
     - 0.596
     - 0.390
   * - 2 nF
     - 0.507
     - 0.428
     - 0.590
     - 0.387
   * - 5 nF
     - 0.487
     - 0.416
     - 0.555
     - 0.375
   * - 10 nF
     - 0.441
     - 0.387
     - 0.488
     - 0.345
   * - 20 nF
     - 0.365
     - 0.330
     - 0.394
     - 0.291

With no load the margin falls with the follower's pole, which the domain's
capacitance lowers towards the unity-gain frequency. It stays at 52 deg or
more up to 2 nF at every corner (52.2 deg at ff_hot, the least), and falls to
37.1 to 46.7 deg at 5 nF and 20.4 to 26.5 deg at 20 nF. At 4 mA the follower's
pole lies higher, and the margin stays at 50.0 deg or more up to 20 nF. The
model's margin at 1 nF with no load lies 0.30 to 1.54 deg over the
transistors' (README, Model). The transistors' own margin with no load and
2 nF, from the loop bench of run S on the extracted core (not by the sweep), is
57.18, 59.94, 54.02 and 56.44 deg at tt, ss_cold, ff_hot and ff_hot_high. The
model's margin there lies 0.9 to 3.9 deg over the transistors' at tt, ss_cold
and ff_hot_high, and 1.8 deg under them at ff_hot.

.. list-table:: Undershoot, 0.5 to 4 mA in 1 ns (mV)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 98.5
     - 90.8
     - 110.7
     - 113.8
   * - 0.2 nF
     - 97.1
     - 89.8
     - 108.6
     - 112.2
   * - 0.5 nF
     - 94.7
     - 87.9
     - 105.3
     - 109.6
   * - 1 nF
     - 90.8
     - 84.9
     - 100.1
     - 105.4
   * - 2 nF
     - 84.3
     - 79.6
     - 91.7
     - 98.3
   * - 5 nF
     - 71.8
     - 68.9
     - 76.6
     - 84.4
   * - 10 nF
     - 60.8
     - 59.2
     - 64.0
     - 72.0
   * - 20 nF
     - 50.0
     - 49.3
     - 52.0
     - 59.7

.. list-table:: Settling to within 10 mV after the release from 4 to 0.5 mA (us)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 0.97
     - 1.17
     - 0.80
     - 1.39
   * - 0.2 nF
     - 0.96
     - 1.16
     - 0.79
     - 1.38
   * - 0.5 nF
     - 0.95
     - 1.16
     - 0.78
     - 1.37
   * - 1 nF
     - 0.93
     - 1.14
     - 0.70
     - 1.35
   * - 2 nF
     - 0.82
     - 1.05
     - 0.72
     - 1.19
   * - 5 nF
     - 1.07
     - 1.17
     - 1.76
     - 1.38
   * - 10 nF
     - 2.66
     - 1.54
     - 2.72
     - 3.31
   * - 20 nF
     - 4.09
     - 4.17
     - 4.02
     - 5.12

.. list-table:: Overshoot after the release from 4 to 0.5 mA (mV)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 98.7
     - 91.2
     - 110.5
     - 113.5
   * - 0.2 nF
     - 94.7
     - 88.0
     - 105.1
     - 109.1
   * - 0.5 nF
     - 89.7
     - 83.9
     - 98.7
     - 103.6
   * - 1 nF
     - 83.4
     - 78.7
     - 90.9
     - 96.7
   * - 2 nF
     - 74.9
     - 71.4
     - 80.7
     - 87.3
   * - 5 nF
     - 61.5
     - 59.5
     - 65.3
     - 72.3
   * - 10 nF
     - 51.2
     - 50.1
     - 53.7
     - 60.6
   * - 20 nF
     - 41.7
     - 41.2
     - 43.2
     - 49.5

.. list-table:: Settling to within 10 mV after the release from 4 mA to none (us)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 1.18
     - 1.46
     - 0.94
     - 1.68
   * - 0.2 nF
     - 1.14
     - 1.43
     - 0.89
     - 1.63
   * - 0.5 nF
     - 0.94
     - 1.27
     - 0.75
     - 1.40
   * - 1 nF
     - 1.03
     - 1.22
     - 1.41
     - 1.37
   * - 2 nF
     - 2.50
     - 2.75
     - 2.25
     - 3.21
   * - 5 nF
     - 4.62
     - 5.32
     - 4.81
     - 5.90
   * - 10 nF
     - 8.77
     - 8.57
     - 7.87
     - 11.34
   * - 20 nF
     - 13.95
     - 15.98
     - 15.21
     - 17.97

.. list-table:: Overshoot after the release from 4 mA to none (mV)
   :header-rows: 1

   * - Domain capacitance
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 0 nF
     - 138.1
     - 129.5
     - 151.9
     - 160.0
   * - 0.2 nF
     - 129.4
     - 122.2
     - 141.1
     - 150.5
   * - 0.5 nF
     - 120.2
     - 114.2
     - 130.0
     - 140.2
   * - 1 nF
     - 109.8
     - 105.2
     - 117.7
     - 128.6
   * - 2 nF
     - 96.9
     - 93.7
     - 102.9
     - 114.0
   * - 5 nF
     - 78.2
     - 76.6
     - 81.9
     - 92.6
   * - 10 nF
     - 64.4
     - 63.6
     - 66.7
     - 76.6
   * - 20 nF
     - 51.7
     - 51.5
     - 53.1
     - 61.9

More capacitance lowers the undershoot and the overshoot, and lengthens the
settling after the release. After the release to 0.5 mA the rail settles within
1.39 us up to 1 nF, within 1.76 us up to 5 nF (ff_hot), within 3.31 us at
10 nF and within 5.12 us at 20 nF. After the release to no load only the
bleeder discharges the rail once the follower is off, so beyond 1 nF the
settling grows with the capacitance. It is within 1.68 us up to 1 nF, and
3.21 us at 2 nF, 5.90 us at 5 nF, 11.34 us at 10 nF and 17.97 us at 20 nF, each
the most at ff_hot_high.

Near the top of the supported range the model can understate this settling.
With 1 nF the transistor step bench of run S settles after the release to no
load in 1.035, 1.258, 1.335 and 2.153 us at tt, ss_cold, ff_hot and
ff_hot_high, against the model's 1.03, 1.22, 1.41 and 1.37 us, which is
0.78 us short at ff_hot_high.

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
Model): under 4 mA it settles at 0.998 V at tt, 1.093 V at ss_cold, 0.862 V
at ff_hot and 0.861 V at ff_hot_high, within 1.1 mV of the core's. The model
shows where the gate sits, but not the mirror's headroom under it.
