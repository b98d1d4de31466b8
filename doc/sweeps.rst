Model sweeps
============

Supply rejection under the clocked domain over frequency, and the rail's
response to load steps of several sizes, are taken from the Verilog-A
macromodel rather than from transistors, because the low-frequency points need
milliseconds of simulated time. The model bench fits the model at each corner
from the extracted core, with the bypass array as its schematic, and records
the current that the domain and the load sink draw from a stiff 1.0 V rail over
one 2 us pattern period. Every figure on this page is from the model, except
the column marked as transistors.

Running the sweeps
------------------

The sweeps need the compiled model (``make model``) and the run folders of the
model bench and of the transistor step bench. After a whole sign-off run,
``make sweeps`` runs

::

   python3 model/sweeps.py --runs build/signoff/khoquietrail/spec/model --out build/sweeps

Every subfolder of the run folder is taken as a corner, and tt, ss_cold,
ff_hot and ff_hot_high must all be present. Each must hold the model bench's
``model.spice`` (the fitted card) and ``domain.txt`` (the recorded load), and
the script stops with a message if one is missing or malformed. The tables are
printed and written to ``sweeps.md`` in the output folder.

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
     - simulations at once, 1 or 2
     - 2

Every ngspice run uses one thread. With two jobs the whole sweep took 7 min
19 s on a shared machine.

The tables below are from model/sweeps.py, as ``make sweeps`` runs it, on the
whole sign-off run of the README's results table, which .ci/run made in a
clean clone and whose model bench fitted the model from the extracted core at
each corner. The transistor step figures come from the step bench of the same
run.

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
-90 dB wherever the bin is clear and -49 dB at worst (500 kHz), so even
without the subtraction no figure would move by more than 0.04 dB. The figures
at 20, 100 and 200 kHz lie between those of their clear neighbours.

The sweep also runs the model bench's own 10 kHz rejection on the same card
and load, and stops if the two differ by more than 0.1 dB. They differ by at
most 0.051 dB. The difference comes from the 5 ns grid, since at tt the same
deck without the grid gave the bench's figure to 0.01 dB.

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
     - 46.74
     - 45.29
     - 47.85
     - 47.59
   * - 2 kHz
     - clear
     - 46.72
     - 45.26
     - 47.84
     - 47.56
   * - 5 kHz
     - clear
     - 46.59
     - 45.06
     - 47.78
     - 47.40
   * - 10 kHz
     - clear
     - 46.17
     - 44.39
     - 47.54
     - 46.85
   * - 20 kHz
     - quiet run subtracted
     - 44.82
     - 42.43
     - 46.69
     - 45.18
   * - 25 kHz
     - clear
     - 44.02
     - 41.39
     - 46.15
     - 44.24
   * - 50 kHz
     - clear
     - 40.25
     - 37.00
     - 43.21
     - 40.11
   * - 100 kHz
     - quiet run subtracted
     - 35.14
     - 31.72
     - 38.53
     - 34.87
   * - 125 kHz
     - clear
     - 33.40
     - 30.01
     - 36.82
     - 33.13
   * - 200 kHz
     - quiet run subtracted
     - 29.80
     - 26.67
     - 33.14
     - 29.63
   * - 250 kHz
     - clear
     - 28.20
     - 25.29
     - 31.43
     - 28.12
   * - 500 kHz
     - quiet run subtracted
     - 24.21
     - 22.25
     - 26.71
     - 24.56
   * - 1 MHz
     - quiet run subtracted
     - 22.13
     - 20.97
     - 23.69
     - 22.89

.. list-table:: Pattern in the VOUT tone bin, against the tone (dB)
   :header-rows: 1

   * - Frequency
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 1 kHz
     - -126.8
     - -124.2
     - -94.2
     - -110.5
   * - 2 kHz
     - -101.6
     - -114.1
     - -98.0
     - -101.5
   * - 5 kHz
     - -118.1
     - -116.1
     - -93.6
     - -114.9
   * - 10 kHz
     - -117.5
     - -113.7
     - -94.6
     - -112.1
   * - 20 kHz
     - -125.6
     - -125.8
     - -102.9
     - -121.7
   * - 25 kHz
     - -121.9
     - -116.9
     - -94.3
     - -113.4
   * - 50 kHz
     - -141.5
     - -149.0
     - -147.1
     - -142.3
   * - 100 kHz
     - -150.1
     - -155.5
     - -149.8
     - -151.0
   * - 125 kHz
     - -145.3
     - -152.1
     - -149.0
     - -155.7
   * - 200 kHz
     - -129.7
     - -134.0
     - -126.4
     - -130.6
   * - 250 kHz
     - -153.7
     - -162.2
     - -161.1
     - -152.8
   * - 500 kHz
     - -49.0
     - -64.8
     - -51.2
     - -49.9
   * - 1 MHz
     - -68.2
     - -66.4
     - -57.5
     - -62.3

.. list-table:: Rejection at 10 kHz, sweep and model bench (dB)
   :header-rows: 1

   * - Corner
     - Sweep
     - Model bench
   * - tt
     - 46.17
     - 46.20
   * - ss_cold
     - 44.39
     - 44.39
   * - ff_hot
     - 47.54
     - 47.59
   * - ff_hot_high
     - 46.85
     - 46.87

Rejection stays above 40 dB up to 25 kHz at every corner. It falls under
40 dB between 25 and 50 kHz at ss_cold and between 50 and 100 kHz at the other
corners, as expected above a few tens of kHz. At
100 kHz it is 31.7 dB or more. At 1 MHz it is 21.0 to 23.7 dB, under the
specification's stretch row of 30 dB at every corner. That row is judged on
the model bench's small-signal figure at a steady 4 mA (psrr_1m_db), which was
21.9 to 23.1 dB in the same runs, so it is unmet either way.

Under the domain the model's rejection lies under its small-signal figure at
a steady 4 mA from the same runs (psrr_10k_model_db and psrr_100k_model_db),
by 1.08 to 2.43 dB at 10 kHz and by 0.66 to 4.64 dB at 100 kHz, the most at
ss_cold.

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
edge, and overshoot is taken above that loaded level. The recovery after the
fall is the time from the falling edge to stay within 10 mV of the level over
the last 0.5 us of the record.

.. list-table:: Load steps, model
   :header-rows: 1

   * - Corner
     - Step
     - Undershoot (mV)
     - Recovery (us)
     - Overshoot (mV)
     - Recovery after the fall (us)
   * - tt
     - 0.5 to 4 mA
     - 94.3
     - 0.518
     - 91.6
     - 0.511
   * - tt
     - 0 to 4 mA
     - 140.0
     - 0.630
     - 128.4
     - 0.580
   * - tt
     - 0 to 1 mA
     - 66.0
     - 0.433
     - 60.0
     - 0.422
   * - tt
     - 2 to 4 mA
     - 40.6
     - 0.320
     - 40.5
     - 0.321
   * - ss_cold
     - 0.5 to 4 mA
     - 99.2
     - 0.659
     - 97.1
     - 0.652
   * - ss_cold
     - 0 to 4 mA
     - 149.6
     - 0.816
     - 137.9
     - 0.752
   * - ss_cold
     - 0 to 1 mA
     - 71.8
     - 0.556
     - 64.8
     - 0.540
   * - ss_cold
     - 2 to 4 mA
     - 42.9
     - 0.408
     - 42.9
     - 0.410
   * - ff_hot
     - 0.5 to 4 mA
     - 89.8
     - 0.408
     - 86.7
     - 0.402
   * - ff_hot
     - 0 to 4 mA
     - 130.2
     - 0.487
     - 119.4
     - 0.452
   * - ff_hot
     - 0 to 1 mA
     - 59.7
     - 0.335
     - 54.9
     - 0.329
   * - ff_hot
     - 2 to 4 mA
     - 38.8
     - 0.253
     - 38.6
     - 0.253
   * - ff_hot_high
     - 0.5 to 4 mA
     - 93.6
     - 0.657
     - 90.8
     - 0.648
   * - ff_hot_high
     - 0 to 4 mA
     - 140.7
     - 0.799
     - 128.7
     - 0.738
   * - ff_hot_high
     - 0 to 1 mA
     - 67.8
     - 0.563
     - 61.7
     - 0.546
   * - ff_hot_high
     - 2 to 4 mA
     - 39.9
     - 0.403
     - 39.7
     - 0.405

The specification's step (0.5 to 4 mA) is compared below with the transistor
step bench's rail with the domain alone. The transistor bench switches the
load fixture's sink by a transistor, whose current edge is not the ideal edge
of the model's deck. The model is within 3 mV of the transistors' undershoot
at tt, 10 mV above it at ss_cold, and 18 to 20 mV under it at ff_hot and
ff_hot_high. Its recoveries are 0.02 to 0.14 us longer. Step figures that the
specification holds are therefore taken from transistors.

.. list-table:: 0.5 to 4 mA, model and transistors
   :header-rows: 1

   * - Corner
     - Undershoot, model (mV)
     - Undershoot, transistors (mV)
     - Recovery, model (us)
     - Recovery, transistors (us)
     - Overshoot, model (mV)
     - Overshoot, transistors (mV)
     - Recovery after the fall, model (us)
     - Recovery after the fall, transistors (us)
   * - tt
     - 94.3
     - 96.9
     - 0.518
     - 0.456
     - 91.6
     - 94.9
     - 0.511
     - 0.421
   * - ss_cold
     - 99.2
     - 89.0
     - 0.659
     - 0.552
     - 97.1
     - 87.5
     - 0.652
     - 0.515
   * - ff_hot
     - 89.8
     - 109.3
     - 0.408
     - 0.379
     - 86.7
     - 106.6
     - 0.402
     - 0.349
   * - ff_hot_high
     - 93.6
     - 111.9
     - 0.657
     - 0.633
     - 90.8
     - 109.3
     - 0.648
     - 0.580

Range of the step model
-----------------------

The model's OTA is a transconductance limited to its tail current, and its
output is not clipped at the supply as the mirror's output is. Every step
above ends at 4 mA or less, and in each of them the model's gate rises to its
settled level under the high load without passing it (``sweeps.md`` gives the
excess, 0.0 mV in every step), so no step asks the OTA for more than its
static point at 4 mA. Larger steps, and loads beyond the 8 mA range of the
follower fit, are outside the model's validity, because there the transistor
OTA would run into the supply while the model's would not.

Note that the model's gate is an inner node whose level the fit sets with the
follower's threshold taken as zero, so its voltage is not the core's gate
voltage. Under 4 mA it settles at 1.19 V at ff_hot and at 1.52 V at
ff_hot_high, which share process, supply and temperature, so the model cannot
show the mirror's headroom under the gate.
