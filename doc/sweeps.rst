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
``model.spice`` (the fitted card), ``domain.txt`` (the recorded load) and
``header.spice`` (the corner's header, from which the temperature is read),
and the script stops with a message if one is missing or malformed. Every
deck of the sweep runs at its corner's temperature, and a run whose log shows
an analysis at another temperature fails. The step bench's ``step.dat`` holds
four rails, and the first (0.5 to 4 mA, domain alone) is compared. The tables are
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

Every ngspice run uses one thread. With two jobs the whole sweep took 5 min
33 s, beside a sign-off run on the same machine.

The tables below are from model/sweeps.py, as ``make sweeps`` runs it, on the
whole sign-off run of the README's results table (run S), which .ci/run made
in a clean clone and whose model bench fitted the model from the extracted
core at each corner. The transistor step figures come from the step bench of
the same run.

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
most 0.032 dB. The difference comes from the 5 ns grid, since at tt the same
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
     - 45.67
     - 47.44
     - 47.18
   * - 2 kHz
     - clear
     - 46.72
     - 45.65
     - 47.42
     - 47.14
   * - 5 kHz
     - clear
     - 46.59
     - 45.50
     - 47.33
     - 46.91
   * - 10 kHz
     - clear
     - 46.17
     - 45.00
     - 47.00
     - 46.17
   * - 20 kHz
     - quiet run subtracted
     - 44.81
     - 43.44
     - 45.89
     - 44.07
   * - 25 kHz
     - clear
     - 44.02
     - 42.55
     - 45.21
     - 42.97
   * - 50 kHz
     - clear
     - 40.24
     - 38.55
     - 41.79
     - 38.45
   * - 100 kHz
     - quiet run subtracted
     - 35.14
     - 33.39
     - 36.83
     - 33.08
   * - 125 kHz
     - clear
     - 33.39
     - 31.68
     - 35.08
     - 31.35
   * - 200 kHz
     - quiet run subtracted
     - 29.79
     - 28.25
     - 31.39
     - 27.91
   * - 250 kHz
     - clear
     - 28.20
     - 26.80
     - 29.69
     - 26.47
   * - 500 kHz
     - quiet run subtracted
     - 24.20
     - 23.45
     - 25.14
     - 23.18
   * - 1 MHz
     - quiet run subtracted
     - 22.13
     - 21.95
     - 22.41
     - 21.73

.. list-table:: Pattern in the VOUT tone bin, against the tone (dB)
   :header-rows: 1

   * - Frequency
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 1 kHz
     - -125.7
     - -110.3
     - -103.9
     - -109.3
   * - 2 kHz
     - -102.3
     - -103.1
     - -103.0
     - -92.7
   * - 5 kHz
     - -118.9
     - -114.5
     - -131.3
     - -116.8
   * - 10 kHz
     - -117.7
     - -114.4
     - -121.5
     - -111.4
   * - 20 kHz
     - -125.5
     - -126.0
     - -132.8
     - -121.5
   * - 25 kHz
     - -121.8
     - -116.9
     - -122.7
     - -113.2
   * - 50 kHz
     - -149.1
     - -155.4
     - -151.5
     - -143.5
   * - 100 kHz
     - -144.7
     - -152.2
     - -144.1
     - -146.0
   * - 125 kHz
     - -152.1
     - -148.6
     - -154.7
     - -152.9
   * - 200 kHz
     - -129.9
     - -132.3
     - -127.2
     - -131.7
   * - 250 kHz
     - -148.7
     - -163.4
     - -148.8
     - -147.8
   * - 500 kHz
     - -49.0
     - -61.2
     - -47.1
     - -50.7
   * - 1 MHz
     - -68.1
     - -58.4
     - -54.8
     - -61.1

.. list-table:: Rejection at 10 kHz, sweep and model bench (dB)
   :header-rows: 1

   * - Corner
     - Sweep
     - Model bench
   * - tt
     - 46.17
     - 46.20
   * - ss_cold
     - 45.00
     - 45.01
   * - ff_hot
     - 47.00
     - 47.03
   * - ff_hot_high
     - 46.17
     - 46.18

Rejection stays above 40 dB up to 25 kHz at every corner. It falls under
40 dB between 25 and 50 kHz at ss_cold and ff_hot_high and between 50 and
100 kHz at tt and ff_hot, as expected above a few tens of kHz. At 100 kHz it
is 33.1 dB or more. At 1 MHz it is 21.7 to 22.4 dB, under the
specification's stretch row of 30 dB at every corner. That row is judged on
the model bench's small-signal figure at a steady 4 mA (psrr_1m_db), which was
21.9 to 23.1 dB in the same runs, so it is unmet either way.

Under the domain the model's rejection lies under its small-signal figure at
a steady 4 mA from the same runs (psrr_10k_model_db and psrr_100k_model_db),
by 1.62 to 1.82 dB at 10 kHz and by 2.36 to 2.97 dB at 100 kHz, the most at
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
   * - tt
     - 0.5 to 4 mA
     - 94.4
     - 0.518
     - 91.3
     - 0.511
   * - tt
     - 0 to 4 mA
     - 140.1
     - 0.630
     - 127.9
     - 0.581
   * - tt
     - 0 to 1 mA
     - 66.1
     - 0.434
     - 59.8
     - 0.423
   * - tt
     - 2 to 4 mA
     - 40.7
     - 0.320
     - 40.4
     - 0.321
   * - ss_cold
     - 0.5 to 4 mA
     - 87.2
     - 0.609
     - 84.8
     - 0.606
   * - ss_cold
     - 0 to 4 mA
     - 131.6
     - 0.755
     - 120.7
     - 0.706
   * - ss_cold
     - 0 to 1 mA
     - 63.5
     - 0.515
     - 57.3
     - 0.506
   * - ss_cold
     - 2 to 4 mA
     - 37.7
     - 0.367
     - 37.5
     - 0.370
   * - ff_hot
     - 0.5 to 4 mA
     - 105.9
     - 0.448
     - 101.8
     - 0.437
   * - ff_hot
     - 0 to 4 mA
     - 153.8
     - 0.532
     - 139.8
     - 0.482
   * - ff_hot
     - 0 to 1 mA
     - 70.2
     - 0.369
     - 63.8
     - 0.357
   * - ff_hot
     - 2 to 4 mA
     - 45.8
     - 0.287
     - 45.3
     - 0.287
   * - ff_hot_high
     - 0.5 to 4 mA
     - 110.1
     - 0.720
     - 106.2
     - 0.706
   * - ff_hot_high
     - 0 to 4 mA
     - 165.9
     - 0.874
     - 150.4
     - 0.788
   * - ff_hot_high
     - 0 to 1 mA
     - 79.6
     - 0.617
     - 71.6
     - 0.589
   * - ff_hot_high
     - 2 to 4 mA
     - 46.9
     - 0.456
     - 46.4
     - 0.457

The specification's step (0.5 to 4 mA) is compared below with the transistor
step bench's rail with the domain alone. The transistor bench switches the
load fixture's sink by a transistor, whose current edge is not the ideal edge
of the model's deck. The model's undershoot lies 1.8 to 3.4 mV under the
transistors' at every corner, and its recoveries are 0.06 to 0.09 us longer.
Step figures that the specification holds are taken from transistors.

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
     - 94.4
     - 96.9
     - 0.518
     - 0.457
     - 91.3
     - 94.5
     - 0.511
     - 0.421
   * - ss_cold
     - 87.2
     - 89.0
     - 0.609
     - 0.552
     - 84.8
     - 87.1
     - 0.606
     - 0.515
   * - ff_hot
     - 105.9
     - 109.3
     - 0.448
     - 0.379
     - 101.8
     - 106.2
     - 0.437
     - 0.349
   * - ff_hot_high
     - 110.1
     - 111.9
     - 0.720
     - 0.633
     - 106.2
     - 108.9
     - 0.706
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
voltage. Under 4 mA it settles at 1.21 V at ff_hot and at 1.55 V at
ff_hot_high, which share process, supply and temperature, so the model cannot
show the mirror's headroom under the gate.
