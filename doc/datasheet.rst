khoquietrail datasheet
======================

khoquietrail is a linear regulator for SKY130 that supplies a 1.0 V rail to a
clocked logic domain on the same die from the 1.8 V chip supply. While the
domain switches, a 10 kHz tone on the supply reaches the rail 45.26 dB lower
at tt.

The pass device is a native NMOS source follower (nfet_03v3_nvt, W = 500 um,
L = 0.5 um). Its gate is held to ground by the compensation capacitor Cc
(34.5 pF in all), so supply ripple reaches the rail only through the drain
conductance of the follower and through the error amplifier. Cc is split in
two. Eight of its 19 MIM units (14.5 pF) sit directly on the gate and hold it
against the follower's gate-drain capacitance at high frequency. The other
eleven (20 pF, node CZ) sit behind Rz, 11.7 kOhm of res_high_po, whose zero
near 0.7 MHz keeps the phase margin with domain capacitance on the rail. A
five-transistor OTA compares VREF with the rail, sensed at the bypass array
through FB, and drives the follower gate. The loop has unity feedback, so the
rail equals VREF less the offset of the OTA, which is not trimmed. A
beta-multiplier generator on res_high_po sets the OTA tail current, one unit
sink (near 11.3 uA at tt), and eighteen unit sinks at the rail (near 205 uA
at tt, sixteen in the bleeder and two in the tail of the limit's kick), which
keep the follower pole above the unity-gain frequency of the loop with no
external load. Its start-up circuit senses a quarter-unit copy of the running
current and is off once the generator runs. A current limit holds the
follower's current under about 21 mA, so a short of the rail draws at most
that, and the rail comes back within 3 us without overshoot once the short
ends (Current limit).

The IP consists of the core, which is a drawn cell containing the bias
generator, the OTA, the follower, the current limit, Cc and Rz, and of the bypass array CR,
117 units of cap_mim_m3_1 of 30 um (near 213 pF), which is a drawn cell of its
own (Bypass array).

Block diagram
-------------

::

    VDD --+----------------+-----------------------------------+
          |                |                                   | drain
      +---+----+       +---+-----+   GATE                +-----+------+
      | bias   |  VBN  | ota     |------+-------+---+---->| follower   |  VCORE   Rstrap
      | beta   |------>| 5T      |      |       |   |     | M5 native  |---+-----/\/\---+------> VOUT
      | mult.  |       |         |      |       Rz  |     | + bleeder  |   |            |
      +---+----+       +-+-----+-+      |       |   |     +-----+------+   |           === CR 213p (bypass)
          |       VREF --+     | FB    === Cc  === Cz |         |          |            |
          |                    |        | 14.5p | 20p +--------+-------+  |            |
          |                    |        |       |     | limit: M5/100, |<-+            |
          |                    |        |       |     | pull, kick     |<-- VREF, FB, VBN
          |                    |        |       |     +----------------+               |
          |                    +--------|-------|------------------------ Rsense -/\/\-+
    VSS --+-----------------------------+-------+-------------------------------------+------

Pins
----

The core's pins are on met3 at its top edge. Positions are pin centres,
measured from the lower left corner of the core's boundary (235/4) in
build/gds/core.gds.

.. list-table::
   :header-rows: 1
   :widths: 10 12 22 14 42

   * - Pin
     - Kind
     - Range
     - Core pin, x and width
     - Connection
   * - VDD
     - supply
     - 1.7 to 1.95 V
     - 234.9 um, 4 um
     - Chip supply. It carries the load current through the follower drain.
   * - VSS
     - ground
     - 0 V
     - 221.6 um, 3 um
     - Substrate, and the bottom plates of Cc and CR.
   * - VREF
     - input
     - 1.00 V
     - 214.8 um, 0.6 um
     - Quiet reference through at most 10 kOhm. It drives a gate of the OTA
       input pair and draws no DC current.
   * - VOUT
     - output
     - 1.00 V
     - 253.5 um, 14.9 um
     - Follower source, strapped to the bypass array and the domain. The pin
       lies over the follower.
   * - FB
     - input
     - 1.00 V
     - 216.2 um, 0.6 um
     - Rail sense, taken from the bypass array. It carries no current.

GATE and VBN carry text labels on met3 inside the core, and CZ, the node
between Rz and its 20 pF, carries one on met4, so that a testbench can probe
them on the extracted netlist. They are not pins.

Absolute maximum ratings
------------------------

The ratings below are the ranges over which the kit's device models are valid
(SkyWater SKY130 PDK documentation, Device details: 1.8 V NMOS and PMOS FETs
0 to 1.95 V on every terminal pair, the 3.3 V native NMOS 0 to 3.3 V, the MiM
capacitor 5.0 V across its plates). The kit gives no stress limits beyond
them, so the core must not be taken outside these ranges, even briefly. The
core contains no ESD protection, and its pins are meant for on-chip
connection only.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 48

   * - Quantity
     - Min
     - Max
     - Set by
   * - VDD to VSS
     - -0.3 V
     - 1.95 V
     - the OTA mirror, the bias PMOS and the sinks (1.8 V devices); the
       negative limit is the 0.3 V of forward bias that the kit allows
       between body and source
   * - VREF, FB to VSS
     - 0 V
     - 1.95 V
     - gate of a 1.8 V NMOS of the input pair
   * - VOUT to VSS
     - 0 V
     - 1.95 V
     - the bleeder's 1.8 V NMOS and the domain's own cells; the native
       follower alone allows 3.3 V
   * - VDD to VOUT
     - 0 V
     - 1.95 V
     - the follower's drain and its gate headroom; the native device allows
       3.3 V, the 1.8 V devices at VDD do not
   * - Load current out of VOUT, mean
     - 0
     - 4 mA
     - the operating load; beyond it the core limits its current to 13.6 to
       20.9 mA (Current limit), and the power path is drawn for 25 mA
   * - Temperature
     - -10 C
     - 85 C
     - the specification's range, over which every figure here was taken

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 30

   * - Condition
     - Min
     - Max
     - Note
   * - Supply VDD
     - 1.7 V
     - 1.95 V
     -
   * - Temperature
     - -10 C
     - 85 C
     -
   * - VREF
     - 1.00 V
     - 1.00 V
     - source resistance at most 10 kOhm
   * - Load current out of VOUT, mean
     - 0
     - 4 mA
     - the domain's own current included
   * - Domain capacitance on VOUT
     - 0
     - 1 nF
     - beside CR; see Domain capacitance
   * - Charge drawn above the mean in one burst, bursts at 25 MHz
     - 0
     - 76 pC
     - see Main function

The figures of run U and of the runs made before it, H and X among them, were
taken with the connections below, which the regulator's netlist then held
around the drawn core, with the bypass array as a schematic of 110 units. The
macro now draws the strap and the sense line as met4 resistors (0.008 Ohm and
0.19 Ohm at tt, Integration), and ip/khoquietrail.spice holds them in place
of these estimates, with the drawn array of 117 units. Run W and the other
runs on the extracted macro simulate them as drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Connection
     - Value
     - Reason
   * - Rail strap, core VOUT to CR
     - 0.2 Ohm, 0.3 pF
     - The follower pole and the undershoot include it.
   * - Sense line, CR to FB
     - 5 Ohm, 50 fF
     - FB must be taken at CR, not at the VOUT pin of the core, so that the
       rail is regulated where the domain draws from it.
   * - Supply source resistance
     - 0.5 Ohm
     - Benches feed VDD through it.

Corners and runs
----------------

The figures are given over four corners. tt, ss_cold and ff_hot are the
specification's. ff_hot_high is the project's own, a crossing at which the
first start-up stayed on (Design failures, Start-up left on at fast, hot
corners).

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 18 34

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.7 V
     - -10 C
     - high
   * - ff_hot
     - ff
     - 1.95 V
     - 85 C
     - low
   * - ff_hot_high
     - ff
     - 1.95 V
     - 85 C
     - high

Each figure names its source and the run that made it. The extracted macro is
the netlist that Magic extracts flat from build/gds/khoquietrail.gds, with the
capacitance of the wiring and no wire resistance. It contains the core, the
117 units of the bypass array, and the rail strap and the sense line as the
drawn met4 resistors. The extracted core is the netlist that Magic extracts
from build/gds/core.gds (capacitance only). Run U simulated it with the bypass
array, the rail strap and the sense line as schematics, and the model bench
fits the model on it with the extracted array. The schematic is the
hand-written SPICE of the core, with junction areas and without wire loads.
signoff's table.md and values.csv do not name the netlist that ran (values.csv
gives "configured" for every row), so the source given here is taken from each
run's cells.spice ("khoquietrail, extracted by Magic"). Runs with an out
folder under build/datasheet were made for this datasheet and are reproduced
by the command shown, from the project's root.

.. list-table::
   :header-rows: 1
   :widths: 6 54 16 24

   * - Run
     - Command
     - Source
     - Figures
   * - W
     - ``bash .ci/run`` in a clean clone with an empty HOME, which runs
       ``signoff run`` on signoff/khoquietrail.toml, signoff/core.toml,
       signoff/bypass.toml and signoff/macro.toml, the whole sign-off of the
       drawn macro with the current limit
     - extracted macro, model
     - every row at every corner, the model bench included
   * - U
     - the same command, the whole sign-off made before the macro was drawn
     - extracted core with the bypass array as a schematic of 110 units, the
       rail strap estimated at 0.2 Ohm and the sense line at 5 Ohm
     - the strap's estimate under Power path, and the earlier main figure in
       the README's results
   * - H
     - ``signoff run --only spec`` on a copy of signoff/khoquietrail.toml
       without the core's layout key
     - schematic
     - worst corner of each row
   * - C
     - ``signoff run signoff/core.toml``, within run W
     - extracted core
     - DRC, LVS, core_psrr_10k
   * - Q
     - ``signoff sim -j 2 signoff/khoquietrail.toml iq --corner tt,ss_cold,ff_hot,ff_hot_high --out build/datasheet/iq``
     - extracted macro
     - quiescent current at every corner
   * - Q17
     - ``signoff sim -j 2 signoff/khoquietrail.toml iq --corner ff_hot --at vdd=1.7 --out build/datasheet/iq_1v7``
     - extracted macro
     - quiescent current at ff, 1.7 V, 85 C
   * - R
     - ``signoff sim -j 2 signoff/khoquietrail.toml startup --corner tt,ss_cold,ff_hot,ff_hot_high --at ramp=10m --out build/datasheet/ramp``,
       then ``python3 doc/plots.py --ramp build/datasheet/ramp``
     - extracted macro
     - 10 ms supply ramp
   * - D
     - ``signoff sim -j 2 signoff/khoquietrail.toml dc --corner tt,ss_cold,ff_hot --samples 0 --out build/datasheet/dc``,
       and the same at ff_hot_high into build/datasheet/dc_high
     - extracted macro
     - load and line regulation
   * - N
     - ``signoff sim -j 2 signoff/khoquietrail.toml noise --corner tt,ss_cold,ff_hot,ff_hot_high --out build/datasheet/noise``
     - extracted macro
     - rail noise, and the poly resistor's noise check
   * - P17
     - ``signoff sim signoff/khoquietrail.toml psrr --corner ff_hot_high --at vdd=1.7 --out build/datasheet/psrr_1v7``
     - extracted macro
     - supply rejection at ff, 1.7 V, 85 C with the passives high
   * - DOM
     - ``make domain``
     - kit cells alone
     - the domain on a stiff rail at 5 and 25 MHz
   * - RES
     - ``make resistance``
     - drawing
     - power path resistance
   * - X
     - the crossings (Crossings, Method, and Crossings, Compensation for
       domain capacitance)
     - schematic; extracted core for the loop and psrr benches on the split
       Cc
     - crossings of process, supply, temperature and passives
   * - M
     - the model bench of run W, at every corner (build/signoff/khoquietrail/spec/model)
     - model fitted from the extracted core, transistors of the extracted macro
     - model rows and the dashed curves
   * - SW
     - ``python3 model/sweeps.py --runs RUN/spec/model --steps RUN/spec/step --out build/sweeps``,
       where RUN is build/signoff/khoquietrail of run W (``make sweeps`` in
       the tree of run W)
     - model fitted from the extracted core
     - phase margin, unity-gain frequency, undershoot and settling against
       domain capacitance, 0 to 20 nF

The step bench's parameters ``steady`` and ``added`` are the reference
currents of the sink before the step and added by it, a tenth of the load (50
uA and 350 uA give the specification's 0.5 to 4 mA). The bench runs the same
load from no load beside it, so each run gives the 0.5 to 4 mA and the 0 to
4 mA steps. The startup bench's parameter ``ramp`` is the ramp time of the
supply (10 us by default), and its time step and run length scale with it.

Electrical characteristics
--------------------------

Min and max are taken over the four corners, and typ is tt. The figure of each
corner is the worst of the conditions that the row lists. The load is 4 mA and
the domain is idle unless stated. A limit is the specification's unless it is
marked as the project's own, and a dash marks a figure that no limit bounds.

.. list-table::
   :header-rows: 1
   :widths: 24 22 8 8 8 6 10 8 6

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Run
   * - Output voltage
     - load 0 to 4 mA, VDD 1.7 and 1.95 V, 30 mismatch samples, untrimmed,
       typ is the mean at tt
     - 0.9985
     - 1.0008
     - 1.0030
     - V
     - 0.975 to 1.025
     - extracted macro
     - W
   * - Phase margin
     - no load and 4 mA, each with no domain capacitance, 200 pF and 1 nF
     - 65.5
     - 68.9
     - 71.8
     - deg
     - at least 50
     - extracted macro
     - W
   * - Phase margin with 2 nF (phase_margin_2n)
     - no load and 4 mA, 2 nF domain capacitance
     - 53.9
     - 57.0
     - 59.7
     - deg
     - at least 50 (project's own)
     - extracted macro
     - W
   * - Loop gain at 100 Hz
     - no load
     - 44.8
     - 47.1
     - 47.1
     - dB
     - \-
     - extracted macro
     - W
   * - Unity-gain frequency
     - no load, no domain capacitance
     - 0.39
     - 0.51
     - 0.61
     - MHz
     - \-
     - extracted macro
     - W
   * - Follower pole
     - no load, 200 pF domain capacitance
     - 1.57
     - 2.24
     - 2.60
     - MHz
     - \-
     - extracted macro
     - W
   * - Supply rejection at 10 kHz
     - small signal
     - 45.4
     - 46.5
     - 47.4
     - dB
     - at least 40
     - extracted macro
     - W
   * - Supply rejection at 100 kHz
     - small signal
     - 31.1
     - 33.1
     - 34.5
     - dB
     - at least 20
     - extracted macro
     - W
   * - Supply rejection at 1 MHz
     - small signal
     - 21.0
     - 21.6
     - 21.7
     - dB
     - \-
     - extracted macro
     - W
   * - Lowest supply rejection from 1 to 30 MHz (psrr_hf)
     - small signal, no domain capacitance, lowest at 2.5 to 5.0 MHz
     - 19.49
     - 19.75
     - 19.91
     - dB
     - at least 19 (project's own)
     - extracted macro
     - W
   * - Supply rejection at 10 kHz, domain clocked at 5 MHz (main_rejection_10k)
     - 50 mV tone on VDD, tt only
     -
     - 45.26
     -
     - dB
     - at least 40
     - extracted macro
     - W
   * - Load step undershoot
     - 0.5 to 4 mA, 1 ns edges, no domain capacitance, 200 pF and 1 nF
     - 89.3
     - 97.2
     - 112.2
     - mV
     - at most 180
     - extracted macro
     - W
   * - Recovery to within 10 mV
     - same step
     - 0.81
     - 0.97
     - 1.37
     - us
     - at most 3
     - extracted macro
     - W
   * - Overshoot on release
     - 4 to 0.5 mA, 1 ns edges, no domain capacitance, 200 pF and 1 nF
     - 86.0
     - 93.2
     - 107.2
     - mV
     - \-
     - extracted macro
     - W
   * - Settling after release (release_settle)
     - to within 10 mV, after the release to 0.5 mA and to no load, no domain
       capacitance, 200 pF and 1 nF
     - 1.14
     - 1.14
     - 2.21
     - us
     - at most 3 (project's own)
     - extracted macro
     - W
   * - Load step undershoot from no load
     - 0 to 4 mA, 1 ns edges, no domain capacitance, 200 pF and 1 nF
     - 134.8
     - 144.5
     - 170.6
     - mV
     - \-
     - extracted macro
     - W
   * - Recovery to within 10 mV
     - same step
     - 0.99
     - 1.21
     - 1.70
     - us
     - \-
     - extracted macro
     - W
   * - Overshoot on release to no load
     - 4 to 0 mA, 1 ns edges, no domain capacitance, 200 pF and 1 nF
     - 121.3
     - 129.9
     - 151.5
     - mV
     - \-
     - extracted macro
     - W
   * - Start-up time
     - from the start of a 10 us supply ramp to within 20 mV, no load, no and
       1 nF domain capacitance
     - 7.2
     - 8.7
     - 9.9
     - us
     - at most 30
     - extracted macro
     - W
   * - Supply at which the rail is within 20 mV
     - 10 ms supply ramp, no load, no and 1 nF domain capacitance
     - 0.99
     - 1.03
     - 1.12
     - V
     - \-
     - extracted macro
     - R
   * - Overshoot of the rail
     - 10 ms supply ramp
     - 0.0
     - 7.3
     - 7.3
     - uV
     - \-
     - extracted macro
     - R
   * - Bias start (bias_start)
     - current within 5 % of final after the end of a 10 us and a 1 ms ramp
     - 0
     - 0
     - 0
     - us
     - at most 10
     - extracted macro
     - W
   * - Start-up current while running (startup_off)
     - share of the unit current
     - 5.8e-6
     - 7.3e-6
     - 8.1e-5
     - %
     - at most 1 (project's own)
     - extracted macro
     - W
   * - Quiescent current
     - no load, domain idle, bleeder included
     - 208.1
     - 252.6
     - 318.2
     - uA
     - at most 260 at tt
     - extracted macro
     - W, Q
   * - Quiescent current at ff, 1.7 V, 85 C
     - passives low, no load, domain idle
     -
     - 315.8
     -
     - uA
     - \-
     - extracted macro
     - Q17
   * - Rail error under the domain (main_rail)
     - mean rail less 1.00 V, 25 MHz bursts of 76 and 145 pC, domain clocked
       at 5 MHz
     - 1.10
     - 1.10
     - 2.30
     - mV
     - at most 25
     - extracted macro
     - W
   * - Lowest rail under bursts (burst_rail)
     - 76 and 145 pC bursts, first burst after idle included
     - 0.828
     - 0.848
     - 0.859
     - V
     - at least 0.82 (project's own)
     - extracted macro
     - W
   * - Pattern errors of the domain (main_domain)
     - 145 pC and 76 pC bursts, domain clocked at 5 MHz
     - 0, 0
     - 0, 0
     - 0, 0
     - \-
     - 0
     - extracted macro
     - W
   * - Load regulation
     - rail at no load less rail at 4 mA, over 4 mA, no mismatch
     - 0.159
     - 0.159
     - 0.203
     - mV/mA
     - \-
     - extracted macro
     - D
   * - Line regulation
     - rail at 1.95 V less rail at 1.7 V, 4 mA, over 0.25 V
     - 3.93
     - 4.16
     - 4.44
     - mV/V
     - \-
     - extracted macro
     - D
   * - Output noise density at 10 kHz
     - 4 mA, VREF through 10 kOhm, estimate from .noise
     - 31.8
     - 33.2
     - 38.1
     - nV/√Hz
     - \-
     - extracted macro
     - N
   * - Output noise, 10 Hz to 100 kHz
     - same conditions
     - 9.47
     - 9.94
     - 11.43
     - uV rms
     - \-
     - extracted macro
     - N
   * - Short-circuit current (short_current)
     - current from VDD, VOUT to VSS through 1 Ohm for 10 us, from no load,
       from 4 mA and with 1 nF
     - 13.58
     - 15.24
     - 20.94
     - mA
     - at most 25 (project's own)
     - extracted macro
     - W
   * - Rail at 10 mA (overload_rail)
     - magnitude of the rail at 10 mA less the rail at no load
     - 1.03
     - 1.03
     - 1.26
     - mV
     - at most 25 (project's own)
     - extracted macro
     - W
   * - Highest rail after an overload (overload_peak)
     - after a 20 mA overload or a 10 us short ends, 1 ns edges
     - 0.9998
     - 1.0011
     - 1.0030
     - V
     - at most 1.20 (project's own)
     - extracted macro
     - W
   * - Settling after an overload (overload_settle)
     - to within 10 mV, after a 10 mA or 20 mA load or a 10 us short ends
     - 1.65
     - 2.20
     - 2.84
     - us
     - at most 3 (project's own)
     - extracted macro
     - W
   * - Model against transistors at 100 kHz (model_agreement)
     - magnitude of model less transistors, 4 mA
     - 0.02
     - 0.13
     - 0.41
     - dB
     - at most 3
     - model
     - M
   * - Model against transistors, phase margin (model_margin)
     - magnitude of model less transistors, no load, 1 nF domain capacitance
     - 0.13
     - 0.52
     - 1.34
     - deg
     - at most 3 (project's own)
     - model
     - M
   * - Model against transistors, undershoot (model_undershoot)
     - magnitude of model less transistors, 0.5 to 4 mA, 1 ns edges
     - 0.57
     - 0.67
     - 1.06
     - mV
     - at most 10 (project's own)
     - model
     - M
   * - Supply rejection at 10 kHz under the clocked domain (model_rejection_10k)
     - 50 mV tone on VDD, domain clocked at 5 MHz, 4 mA mean
     - 43.18
     - 44.26
     - 44.82
     - dB
     - at least 40
     - model
     - M
   * - Supply rejection at 1 MHz (model_psrr_1m)
     - small signal, 4 mA, unmet
     - 21.3
     - 21.8
     - 22.0
     - dB
     - at least 30 (stretch)
     - model
     - M

The figures of runs W, Q and R at each corner follow.

.. list-table::
   :header-rows: 1
   :widths: 44 8 12 12 12 12

   * - Figure
     - Run
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - Quiescent current (uA)
     - Q
     - 252.6
     - 208.1
     - 318.2
     - 237.3
   * - Undershoot, 0 to 4 mA step (mV)
     - W
     - 144.5
     - 134.8
     - 159.7
     - 170.6
   * - Recovery to within 10 mV (us)
     - W
     - 1.21
     - 1.46
     - 0.99
     - 1.70
   * - Overshoot, 4 mA to no load (mV)
     - W
     - 129.9
     - 121.3
     - 143.2
     - 151.5
   * - Settling after release, worst of 0.5 mA and no load (us)
     - W
     - 1.14
     - 1.39
     - 1.37
     - 2.21
   * - Supply at which the rail is within 20 mV, 10 ms ramp (V)
     - R
     - 1.03
     - 1.12
     - 0.99
     - 0.99

The specification bounds the quiescent current at tt only, where it is
252.6 uA, most of it in the bleeder's 18 unit sinks. It is highest at ff_hot,
because the bias current rises with temperature and with low resistors, and
it is 315.8 uA at ff, 1.7 V and 85 C (run Q17).

A load that falls to zero leaves only the bleeder in the follower, so a step
from no load undershoots more than the step from 0.5 mA that the
specification bounds. It stays under 180 mV at every corner. The release from
4 mA to no load lifts the rail by up to 151.5 mV, and only the bleeder brings
it back. The rail is within 10 mV again in at most 2.21 us, at ff_hot_high
with 1 nF of domain capacitance. With 2 nF the settling exceeds 3 us (Design
failures, Release with 2 nF of domain capacitance), which sets the upper end
of the supported domain capacitance.

On a 10 ms supply ramp on the extracted macro (run R) the rail follows the
supply up to about 0.9 V at tt, ff_hot and ff_hot_high, and enters 20 mV of
its final value between 0.99 V (ff_hot and ff_hot_high) and 1.12 V (ss_cold)
of supply. At ss_cold it lags the supply and dips by about 46 mV near 0.77 V
of supply, and at tt it dips by about 12 mV near 0.69 V. It rises above its
final value by at most 7.3 uV (tt), far inside the simulator tolerance, so the
slow ramp shows no overshoot.

The worst corner of each row on the extracted macro and on the schematic
follows. Run H is the whole specification run on a scratch copy of the
configuration named sch, whose cells.spice holds the core's schematic, and its
model rows are the model fitted to that schematic. Run H was made before the
current limit was added to the core, so its column is of the core without the
limit, and iq at tt, for example, is 10.3 uA lower there. In run H signoff
did not accept the row model_undershoot, because it took 0.24 mV as a figure
printed in another unit, so that cell is the undershoot_error_mv that the model
bench printed at ff_hot_high.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Extracted macro (W)
     - Schematic (H)
     - Unit
   * - vout_low, vout_high
     - 0.9985, 1.0030
     - 0.9983, 1.0035
     - V
   * - phase_margin
     - 65.5
     - 64.6
     - deg
   * - phase_margin_2n
     - 53.9
     - 52.9
     - deg
   * - psrr_10k
     - 45.4
     - 45.6
     - dB
   * - psrr_100k
     - 31.1
     - 31.7
     - dB
   * - psrr_hf
     - 19.49
     - 19.48
     - dB
   * - undershoot
     - 112.2
     - 113.3
     - mV
   * - recovery
     - 1.37
     - 1.32
     - us
   * - release_settle
     - 2.21
     - 2.18
     - us
   * - startup
     - 9.9
     - 11.7
     - us
   * - iq, tt
     - 252.6
     - 242.3
     - uA
   * - main_rejection_10k, tt
     - 45.26
     - 45.48
     - dB
   * - main_rail
     - 2.30
     - 2.05
     - mV
   * - main_domain
     - 0
     - 0
     - \-
   * - burst_rail
     - 0.828
     - 0.826
     - V
   * - startup_off
     - 8.1e-5
     - 8.1e-5
     - %
   * - model_agreement
     - 0.41
     - 0.40
     - dB
   * - model_margin
     - 1.34
     - 1.35
     - deg
   * - model_undershoot
     - 1.06
     - 0.24
     - mV
   * - model_rejection_10k
     - 43.18
     - 43.16
     - dB

Domain capacitance
------------------

The regulator supports 0 to 1 nF of domain capacitance on VOUT beside CR. The
phase margin would allow 2 nF (phase_margin_2n), but with 2 nF the rail takes
more than 3 us to settle after the load's release to no load, 3.10 us at
ss_cold on the extracted core and 3.58 us at ff_hot_high on the schematic
(Design failures, Release with 2 nF of domain capacitance).

The tables give the worst of the four corners. The model columns are the
model fitted to the extracted core at each corner, swept with an ideal
capacitance from 0 to 20 nF (run SW). The extracted columns are the loop and
step benches of run W on the extracted macro, which put the domain
capacitance in cap_mim_m3_1 units, so that it is high at ss_cold and
ff_hot_high and low at ff_hot. The loop bench runs with no domain
capacitance, 200 pF, 1 nF and 2 nF, and the step bench up to 1 nF, and a
blank cell was not run on transistors.

.. list-table:: Loop against domain capacitance, worst corner
   :header-rows: 1
   :widths: 16 12 12 12 12 18 18

   * - Domain capacitance
     - Phase margin, no load, model (deg)
     - Phase margin, no load, extracted (deg)
     - Phase margin, 4 mA, model (deg)
     - Phase margin, 4 mA, extracted (deg)
     - Unity-gain frequency, no load, model (MHz)
     - Unity-gain frequency, no load, extracted (MHz)
   * - 0
     - 88.2
     - 88.7
     - 94.6
     - 95.0
     - 0.408 to 0.623
     - 0.393 to 0.612
   * - 200 pF
     - 81.7
     - 82.7
     - 93.8
     - 94.2
     - 0.398 to 0.607
     - 0.382 to 0.597
   * - 500 pF
     - 73.5
     -
     - 92.5
     -
     - 0.378 to 0.573
     -
   * - 1 nF
     - 63.7
     - 65.5
     - 90.4
     - 91.1
     - 0.344 to 0.515
     - 0.322 to 0.513
   * - 2 nF
     - 51.9
     - 53.9
     - 86.3
     - 87.3
     - 0.289 to 0.428
     - 0.267 to 0.430
   * - 5 nF
     - 36.8
     -
     - 75.7
     -
     - 0.207 to 0.303
     -
   * - 10 nF
     - 27.5
     -
     - 63.6
     -
     - 0.153 to 0.223
     -
   * - 20 nF
     - 20.3
     -
     - 50.2
     -
     - 0.111 to 0.161
     -

The margin is lowest at ff_hot at every capacitance, and the unity-gain
frequency is given from its lowest corner (ff_hot_high) to its highest
(ff_hot). With no load the margin falls under 50 degrees between 2 and 5 nF.
At 4 mA the follower's pole lies higher, so the margin falls more slowly and
is still 50.2 degrees with 20 nF.

.. list-table:: Load step against domain capacitance, worst corner
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Domain capacitance
     - Undershoot, 0.5 to 4 mA, model (mV)
     - Undershoot, 0.5 to 4 mA, extracted (mV)
     - Settling after release, model (us)
     - Settling after release, extracted (us)
   * - 0
     - 112.8
     - 112.2
     - 1.71
     - 1.62
   * - 200 pF
     - 111.3
     - 109.9
     - 1.66
     - 1.55
   * - 500 pF
     - 108.8
     -
     - 1.42
     -
   * - 1 nF
     - 104.8
     - 101.8
     - 1.46
     - 2.21
   * - 2 nF
     - 97.9
     -
     - 3.30
     -
   * - 5 nF
     - 84.2
     -
     - 6.02
     -
   * - 10 nF
     - 72.0
     -
     - 11.55
     -
   * - 20 nF
     - 59.7
     -
     - 18.25
     -

The undershoot is largest at ff_hot_high and falls as the domain capacitance
grows. The settling is taken to within 10 mV after the release from 4 mA to
0.5 mA and to no load, the worst of the two, and is slowest at ff_hot_high
except with 1 nF in the model (ff_hot). It is the figure that the model
predicts least well. After the release the OTA sinks its whole tail current
from GATE, the gate must slew back, and the rail passes under its final value
before it settles (Design failures, Release with 2 nF of domain capacitance).
With 1 nF at ff_hot_high the model gives 1.44 us where the extracted macro
takes 2.21 us, so the model's settling near and beyond 1 nF is optimistic.

Where both were run, the model's margins lie within 1.9 degrees and its
undershoot within 3.0 mV of the extracted macro's. Most of that is the spread
of the MIM units, since with the same ideal 1 nF the model bench finds the
model's margin within 1.34 degrees of the transistors' (model_margin), and
its undershoot with no domain capacitance within 1.06 mV (model_undershoot).

Regulation and noise
--------------------

Load and line regulation come from the dc bench on the extracted macro with no
mismatch (run D): the rail at no load less the rail at 4 mA, over 4 mA, and
the rail at 1.95 V less the rail at 1.7 V of supply at 4 mA, over 0.25 V.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - Load regulation, 0 to 4 mA (mV/mA)
     - 0.159
     - 0.160
     - 0.179
     - 0.203
   * - Line regulation, 1.7 to 1.95 V at 4 mA (mV/V)
     - 4.16
     - 4.44
     - 3.93
     - 4.10

The noise figures are an estimate from ngspice's ``.noise`` on the extracted
macro at the operating point with 4 mA drawn by a noiseless current source,
the domain idle and VREF fed through 10 kOhm (run N). Transient noise of the
clocked domain is not included, because the simulator's devices are silent in
a transient. The reference's source resistance adds its own 12.9 nV/√Hz at
27 C, so the bench also gives the rail with an ideal reference. The kit's
res_high_po was checked to make its thermal noise in ``.noise``: one stripe of
the generator's resistor, fed by a noiseless source, shows 1.00 of 4kTR at
every corner.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Rail noise, 4 mA, VREF through 10 kOhm
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - Density at 1 kHz (nV/√Hz)
     - 55.1
     - 53.7
     - 57.8
     - 60.0
   * - Density at 10 kHz (nV/√Hz)
     - 33.2
     - 31.8
     - 35.6
     - 38.1
   * - Density at 100 kHz (nV/√Hz)
     - 27.9
     - 26.1
     - 30.6
     - 32.2
   * - Integrated, 10 Hz to 100 kHz (uV rms)
     - 9.94
     - 9.47
     - 10.74
     - 11.43
   * - Density at 10 kHz, ideal reference (nV/√Hz)
     - 30.6
     - 29.5
     - 32.7
     - 35.5
   * - Integrated, 10 Hz to 100 kHz, ideal reference (uV rms)
     - 9.09
     - 8.69
     - 9.78
     - 10.56

Current limit
-------------

The core limits the follower's current, so a short of the rail draws at most
21 mA and the rail comes back without overshoot once the short ends. A replica
of the follower (XMS, one finger of 5 um beside its ten of 50 um, with the same
gate and source) carries a hundredth of its current from a node SENSE. Nine
unit sources on VBP (XMF, fed from one unit sink into a diode) supply SENSE.
Below the limit they sit in triode and hold SENSE within about 50 mV of VDD,
so the replica sees nearly the follower's own drain voltage. Once the
replica asks for more than the nine units, SENSE falls, and XMQ (pfet_01v8_lvt)
drives a 1:10 mirror that pulls GATE towards VSS. The OTA can source no more
than its tail (near 11.3 uA at tt) into GATE, so about a microamp of excess in
the mirror's diode holds the gate. A 1.2 uA sink on PULL, biased from VREF,
keeps the mirror off below the limit, because the sense device's leakage at
85 C would otherwise move the gate by several millivolts.

The same block speeds the rail's return. The OTA alone slews the gate at
about 0.2 V/us at ss_cold, too slowly to recharge Cc in 3 us after a short,
so a pair of nfet_01v8 with a ten-to-one width ratio (XMK1 on VREF, XMK2 on FB)
compares the rail with the reference. XMP0 takes the first unit of its
two-unit tail, so the pair adds current to GATE only once FB lies more than
about 0.1 V below VREF, and then up to 35 uA through a 1:3 mirror. While the
limit acts, XMQK holds that mirror off, so the two never fight. XMK2's drain
is on VOUT, so the pair's tail serves as two of the bleeder's eighteen units
in normal operation.

The overload bench (benches/overload.sp) runs five regulators, each with the
load fixture's domain idle, the supply through 0.5 Ohm and VREF through
10 kOhm. Every load and short is applied at 2 us for 10 us and released with
1 ns edges from a transistor switch: 10 mA and 20 mA from a transistor sink
from no load, and VOUT shorted to VSS through 1 Ohm and a wide switch from no
load, from 4 mA, and from no load with 1 nF of domain capacitance. The figures
below are from run W on the extracted macro, and each is the worst of the cases
that the row names.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
     - Limit
   * - Rail at 10 mA against no load (mV)
     - 1.03
     - 1.05
     - 1.14
     - 1.26
     - at most 25
   * - Current from VDD into a 1 Ohm short (mA)
     - 15.24
     - 13.58
     - 20.94
     - 20.71
     - at most 25
   * - Rail in the short (mV)
     - 15.8
     - 14.1
     - 21.9
     - 21.6
     - \-
   * - Highest rail after a 20 mA overload or a short ends (V)
     - 1.0011
     - 0.9998
     - 1.0026
     - 1.0030
     - at most 1.20
   * - Settling to within 10 mV after release (us)
     - 2.20
     - 2.84
     - 1.65
     - 2.77
     - at most 3

The limits are the project's own rows (overload_rail, short_current,
overload_peak and overload_settle). The worst short current and settling come
from the short applied on top of 4 mA. A 20 mA overload from a current sink is
limited at every corner, so the rail falls until the sink leaves saturation,
and after the release the rail climbs back from below, as it does after a
short. With the short's 1 Ohm the limit holds the rail near 15 to 22 mV. At
ff_hot and ff_hot_high the limit pulls the gate within a few tens of
millivolts of VSS, where the native follower still passes 20.7 to 20.9 mA at
a gate-source voltage near zero, so there the short current is set by the
follower's own threshold and not by the nine units. About 40 mW then falls
in the follower. At the crossings of process, supply, temperature and
passives (Crossings) the short current lies from 13.4 to 19.9 mA, the highest
rail after release is 1.0018 V and the settling at most 2.31 us; ff at
1.95 V and -10 C, where the core without a limit drew 162 mA, gives 17.3 mA
(run X, overload bench on the extracted core).

The limit and the kick lie outside the model. The model is fitted with the
loop opened only where the follower delivers up to 5.5 mA, and the kick stays
off while FB is within 0.1 V of VREF. A 0.5 to 4 mA step undershoots by up to
112 mV, so the kick adds a little current near the bottom of that undershoot,
and the model's undershoot still agrees with the transistors' within 1.1 mV
(model_undershoot). The deepest bursts of the switching bench reach the
kick's threshold in the same way.

Typical curves
--------------

.. figure:: img/psrr.png

   Supply rejection at 4 mA against frequency, four corners, extracted macro
   (run W), solid, and the model fitted at each corner in the same run, dashed
   (run M).

.. figure:: img/loop.png

   Loop gain and phase at tt, no load and 4 mA, each with no domain
   capacitance, 200 pF, 1 nF and 2 nF, extracted macro (run W).

.. figure:: img/step.png

   Rail under the 0.5 to 4 mA load step at 2 us and its release at 12 us,
   no domain capacitance, four corners, extracted macro (run W).

.. figure:: img/startup.png

   Rail after a 10 us supply ramp from 0 V, no load, no domain capacitance,
   four corners, extracted macro (run W).

.. figure:: img/ramp.png

   Rail against supply on a 10 ms supply ramp, no load, no domain
   capacitance, four corners, extracted macro (run R).

.. figure:: img/bursts.png

   Rail under 25 MHz bursts of 145 pC (left) and 76 pC (right) with the
   domain clocked at 5 MHz and a 4 mA mean load, from the first burst at
   0.1 us, four corners, extracted macro (run W). The dotted line is the
   0.82 V limit of burst_rail.

``make plots`` draws every picture but ramp.png from a whole sign-off run,
and the command of run R draws ramp.png. The pictures here were drawn from
run W.

Main function
-------------

The switching bench loads the rail with a counter of kit cells
(sky130_fd_sc_hd, extracted capacitance) beside a transistor sink that draws
its current in bursts at 25 MHz. The counter is clocked at 5 MHz, with its
rising edge on every fifth burst, and its output is strobed 4 ns before the
next domain edge. Two regulators run under the same bursts, one with 0.5 mA
steady and 7 mA while the sink's clock is high (145 pC a burst above the
mean), and one with 2.25 mA steady and 3.5 mA while it is high (76 pC). The
mean load is 4.14 to 4.21 mA at every corner. The mean rail stays within
2.30 mV of 1.00 V, its lowest point is 0.828 V, at ff_hot_high under the
first 145 pC burst after idle, and the domain counts without error at every
corner under both bursts (run W). The bench starts its bursts on a domain
edge. A wake from idle into the full load takes the rail below 0.925 V at
ss_cold, where the 0.5 to 4 mA step with no domain capacitance undershoots by
89.3 mV on the extracted macro (run W), and the cells were run at 5 MHz there
only from 0.925 V up (run DOM). A domain edge that falls within that undershoot can miss its
timing. A domain's timing must allow for the rail's undershoot, which the
specification bounds at 180 mV.

The kit's cells set the domain's own clock, not the regulator. At ss and
-10 C every pull-up of these cells is a pfet_01v8_hvt whose threshold (near
0.99 V) lies at the rail, so the flip-flops' internal clock does not complete
at 25 MHz. The domain alone on a stiff rail (run DOM, pattern errors out of 32
checked bits, where 15 is an output that never changes) gives the clock that
the cells reach at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Domain alone, stiff rail
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - 5 MHz, rail 0.925 to 1.025 V
     - 0
     - 0
     - 0
     - 0
   * - 25 MHz, rail 0.925 to 1.000 V
     - 0
     - 15
     - 0
     - 0
   * - 25 MHz, rail 1.025 V
     - 0
     - 0
     - 0
     - 0

On a 1.0 V rail the kit's cells therefore count at 25 MHz at tt, ff_hot and
ff_hot_high and at 5 MHz at ss_cold. At ss_cold and 5 MHz their
clock-to-output is 25 to 27 ns at 1.000 V and 81 to 89 ns at 0.925 V (the
records of run DOM, from the clock edge to Q at half the rail). A
domain that must run faster at slow, cold corners needs a higher rail than
this regulator gives.

main_rejection_10k is measured at tt only, from a 210 us transient of the
whole regulator under the domain clocked at 5 MHz with a 50 mV, 10 kHz tone on
VDD. The tone on the rail is 273.0 uV (45.26 dB), and the domain counts
without error (run W). Other corners of that figure come from the model.

Model
-----

A Verilog-A macromodel of the regulator (model/khoquietrail.va) is delivered
for system simulation. ``make model`` compiles it with OpenVAF into
build/model/khoquietrail.osdi, which ngspice loads with ``pre_osdi``. Its
ports are those of the core (VDD, VSS, VREF, FB, VOUT) and GATE, the
follower's gate. GATE may be left unconnected, and ngspice then keeps it as an
inner node. The regulator as placed ties FB to VOUT, and the bypass array is
inside the model as cr. Each corner's fitted parameters are one ``.model
khoquietrail_fit khoquietrail`` line in
build/signoff/khoquietrail/spec/model/CORNER/model.spice after run W, and an
instance reads, for example, ``Nregulator vdd 0 vref vout vout
khoquietrail_fit``.

The model holds the OTA as a transconductance gm1 limited by its tail current
itail, with the mirror's pole fm and the input capacitance cin, and the split
compensation as cc on GATE and czero behind rz. The follower is an EKV curve
of GATE and VOUT with its gate capacitances and the core's own output
capacitance cout, and the bleeder, the bias line's supply dependence and cr
complete it. The
model bench fits every parameter from the terminals of the extracted core and
from GATE, which is labelled in the drawn core, with the loop opened at FB
(README, Model). No record of the fit holds a point from 30 to 300 kHz, so the
rejection at 100 kHz that model_agreement compares is a prediction. The bench
then compares the model with the transistors of the extracted macro on three
figures that the fit does not see: the supply rejection at 4 mA, the phase
margin with no load and 1 nF of ideal domain capacitance, and the undershoot
of a 0.5 to 4 mA step with 1 ns edges from an ideal current source with no
domain capacitance.
Every deck that it writes runs at the corner's temperature, since the model
takes its thermal voltage from the simulator. The figures of run M follow.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Fitted parameter
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - gm1 (uS)
     - 111.8
     - 102.4
     - 120.4
     - 93.4
   * - itail (uA)
     - 10.8
     - 9.0
     - 12.1
     - 9.3
   * - fm (MHz)
     - 4.17
     - 4.41
     - 3.94
     - 3.45
   * - cc, czero (pF)
     - 16.6, 19.4
     - 18.5, 21.9
     - 14.6, 17.3
     - 18.5, 21.8
   * - rz (kOhm)
     - 13.5
     - 15.9
     - 10.7
     - 16.0
   * - cin, cout (pF)
     - 1.47, 2.77
     - 1.47, 2.72
     - 1.47, 2.97
     - 1.43, 2.74
   * - ib (uA)
     - 205.1
     - 168.6
     - 258.6
     - 192.3
   * - cr (pF)
     - 223.4
     - 249.4
     - 198.9
     - 249.4

The fit takes no design value. At tt its cc and rz lie 15 and 16 % above the
drawn 14.5 pF and 11.7 kOhm and its czero 3 % below the drawn 20 pF, because
they describe the admittance of GATE on the extracted core as a whole, wiring
and devices included.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure, 4 mA unless stated
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - Supply rejection at 10 kHz, transistors and model (dB)
     - 46.46, 46.38
     - 45.42, 45.41
     - 47.38, 47.29
     - 46.04, 45.97
   * - Supply rejection at 100 kHz, transistors and model (dB)
     - 33.12, 33.25
     - 31.77, 31.79
     - 34.45, 34.86
     - 31.10, 31.45
   * - Supply rejection at 1 MHz, transistors and model (dB)
     - 21.62, 21.77
     - 21.50, 21.51
     - 21.64, 21.98
     - 20.98, 21.31
   * - Phase margin, no load, 1 nF ideal, transistors and model (deg)
     - 68.86, 69.38
     - 73.62, 74.06
     - 63.54, 63.67
     - 70.16, 71.50
   * - Undershoot, 0.5 to 4 mA, transistors and model (mV)
     - 96.92, 97.59
     - 89.30, 89.87
     - 109.02, 109.74
     - 111.78, 112.85
   * - Supply rejection at 10 kHz under the clocked domain, model (dB)
     - 44.26
     - 43.18
     - 44.82
     - 43.34

The model is valid around the operating point and for load steps within 0 to
4 mA. Its follower is fitted up to 5.5 mA, and its gate is not clipped at the
supply, so dropout, start-up and loads beyond 5.5 mA are outside it, as is the
OTA's own phase above 3 MHz. At 1 MHz it agrees with the transistors within
0.34 dB. The stretch row model_psrr_1m, at least 30 dB at 1 MHz, is not met at
any corner (Design failures, Supply rejection at 1 MHz). The model's
rejection against frequency under the clocked domain and its load steps at
every corner are in Model sweeps, and its margin, undershoot and settling
against domain capacitance are summarized under Domain capacitance.

Crossings
---------

Each block's shortest bench was run once at the crossings of process, supply,
temperature and passives that the specification's ranges allow, on the
schematic (run X). Every row that those benches measure held at every
crossing. The lowest figures are 47.0 dB of rejection at 10 kHz
(sf_cold_1v7), 36.0 dB at 100 kHz (ff_hot_1v7) and 57.5 degrees of phase
margin (ff_hot_1v7 and fs_hot_1v7). The largest undershoot is 117.8 mV
(fs_hot_1v7), and the follower pole falls to 1.43 MHz with 200 pF of domain
capacitance at ff_hot_high, where the margin is still 58.5 degrees. Those
figures are of the first cut, with all of Cc on GATE.

With Cc split behind Rz, the loop and psrr benches were run again at every
crossing, on the extracted core. The phase margin is at least 67.6 degrees
with up to 1 nF of domain capacitance and 55.6 degrees with 2 nF (ff_hot_1v7
and fs_hot_1v7), the rejection at 10 kHz at least 45.4 dB (ss_cold) and at
100 kHz at least 31.0 dB (ff_hot_1v7). That run's crossings at ff with a
1.7 V supply have typical passives. At ff, 1.7 V and 85 C with the passives
high, both fall under these figures, to 45.1 dB and 29.4 dB on the extracted
macro (run P17), and the specification's 40 dB and 20 dB still hold there.
The lowest rejection from 1 to 30 MHz falls under the 19 dB of psrr_hf at the
hot crossings with a 1.7 V supply, 18.14 dB at worst (ff_hot_1v7), where the
first cut gave 18.27 dB. That case is an open item. The release from 4 mA to no load with 1 nF, run on the
schematic at six corners and crossings, settled within 10 mV in at most
1.81 us. The
figures and commands are in Crossings.

Layout
------

.. figure:: img/core_layout.png

   The core as drawn by layout/core.py.

The core is 339.9 um by 174 um inside its boundary (235/4), 59,138 um²
(0.059 mm²). Every well, tap, diffusion and MIM plate lies at least 2 um
inside the boundary, so standard cells or the bypass array can abut it on any
side. Cc is a 4 by 5 array of 30 um MIM units on the left, eight on GATE in
the upper two rows, eleven on CZ in the lower three, and one dummy on VSS. Rz
is four res_high_po stripes over the substrate, with a dummy stripe on each
side, in a ring on VSS below the sink row, and its CZ end is strapped on met4
to the lower rows of Cc. The OTA input pair is common-centroid (ABBA over
BAAB) with dummies at both ends, and the mirror is interdigitated. The sinks
on VBN share one diffusion of 24 fingers (two dummies on TAIL, the tail, the
limit's two kick-tail units, 16 bleeder units, the generator's diode and two
dummies on VBN), so the tail and the diode have the same neighbours as the
sinks and keep off the diffusion's ends. The limit's bias sink has a second
diffusion in the same row, with two dummies on each side. The resistor of the
beta multiplier has a dummy stripe on each side. The native pass device is
ten fingers of 50 um in its own substrate ring, which is tied to VSS, with the
limit's 5 um replica beside the last finger under the same gate bar, and
VOUT's pin and track lie over its sources with vias along each source strip.
The limit's PMOS devices are two rows in one n-well on VDD: the nine feed
units, the bias diode and XMP0 interdigitated with XMQ and XMQK (lvt), and the
kick mirror (standard threshold) above them. Its NMOS devices, the 1:10 pull
mirror, the hold sink and the 1:10 pair, are two rows in a substrate ring on
VSS. SENSE is labelled on met3. The core has no errors in the kit's KLayout
DRC deck and in Magic's full rules, and LVS matches its schematic (95
devices, 5 ports), in run C.

``make layout`` writes build/gds/core.gds, which is not kept in the
repository.

Metals over the core
~~~~~~~~~~~~~~~~~~~~

The core uses li and met1 to met4 over its whole area, so these layers are
blocked to routing across it. Cc's top plates on met4 are GATE, the
follower's gate, and CZ, which reaches GATE through Rz. Charge coupled into
either reaches the rail, so met5 may
cross the core only as a quiet supply or ground (VSS or a quiet VDD), never
as a clock or a signal that switches. The pins on met3 at the top edge are
reached from above the core's boundary.

Power path
~~~~~~~~~~

The path from the VDD pin through the follower to the VOUT pin is drawn for
25 mA, above the largest short current, by the kit's electromigration figures
for average current at 90 C (sky130_fd_sc_hd technology LEF): met1 and met2
2.8 mA/um, met3 6.8 mA/um, 0.36 mA an mcon, 0.29 mA a via and 0.48 mA a via2.
Each strip of the follower serves two fingers, a fifth of the current.
tests/test_layout.py reads the drawn GDS and checks every step below against
25 mA, and fails on planted copies with a notch in the VDD track or one narrow
drain strip.

.. list-table::
   :header-rows: 1
   :widths: 12 36 18 16 18

   * - Path
     - Step
     - Width or cuts
     - Carries
     - Good for
   * - VDD
     - pin, track, run and bus on met3
     - 4.0 um
     - 25 mA
     - 27.2 mA
   * - VDD
     - via2 from the bus to each drain strip
     - 50
     - 5 mA
     - 24.0 mA
   * - VDD
     - drain strip on met2 and met1
     - 1.95 um
     - 5 mA
     - 5.46 mA
   * - VDD
     - via and mcon along each drain strip
     - 936, 417
     - 5 mA
     - 271, 150 mA
   * - VOUT
     - pin and plate on met3 over the sources
     - 23.65 um
     - 25 mA
     - 161 mA
   * - VOUT
     - via2 from the plate to each source strip
     - 548
     - 5 mA
     - 263 mA
   * - VOUT
     - source strip on met2 and met1
     - 1.95 um
     - 5 mA
     - 5.46 mA
   * - VOUT
     - via and mcon along each source strip
     - 936, 417
     - 5 mA
     - 271, 150 mA

The drain and source strips are the narrowest step, at 1.09 times their share
of 25 mA. li and the diffusion contacts are not in the kit's figures and are
not checked.

The resistance from each pin to the follower's fingers is computed from the
drawing by ``make resistance`` (layout/resistance.py, run RES). It solves the
drawn metal of the net on a 0.05 um mesh, with the sheet and via resistances
of the kit's sky130_fd_sc_hd technology LEF and 185 Ohm for each diffusion
contact from the kit's Magic technology file, and checks the result on a
0.1 um mesh. The extracted netlist carries capacitance only, so this
resistance is in no simulation. The loop regulates at CR through FB, so
the DC drop of the VOUT path is corrected. Under fast load bursts the VOUT
path adds 0.106 Ohm to the rail strap (0.2 Ohm in the netlist of run U,
0.008 Ohm as drawn in the macro), before the loop acts.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Path
     - Metal and vias
     - mcon and li
     - Diffusion contacts
     - Total
   * - VDD pin to the follower's drains
     - 0.570 Ohm
     - 0.006 Ohm
     - 0.067 Ohm (3528)
     - 0.643 Ohm
   * - VOUT pin to the follower's sources
     - 0.037 Ohm
     - 0.006 Ohm
     - 0.063 Ohm (2996)
     - 0.106 Ohm

Bypass array
~~~~~~~~~~~~

CR is the cell bypass, drawn by layout/bypass.py: 117 units of cap_mim_m3_1 of
30 by 30 um on a 34 um pitch, nine columns of thirteen, with every site a
unit. The cell is 307 by 450.5 um inside its boundary (0.138 mm²). One met3
sheet forms every bottom plate and is on VSS. Each column of top plates is
covered by a met4 column on VOUT, joined through via3 on a 2 um grid, and the
nine columns meet in a met4 bus along the bottom edge, which is the edge that
faces the core. VSS is on met4 stripes in the 4 um gaps between the columns,
tied to the bottom plates through via3; they stop 1.5 um short of the bus.
Every plate, bottom plate and via lies at least 2 um inside the boundary.
ip/bypass.spice, generated by design/bypass.py from the drawing's column and
row counts, holds the units alone, since the wiring's capacitance comes from
extraction.

.. list-table:: Pins of the bypass cell (met4, in the cell's um)
   :header-rows: 1

   * - Pin
     - Shapes
   * - VOUT
     - bus from x = 2.5 to 304.5 and y = 2 to 8; nine columns 29.6 um wide,
       from y = 2 to 447.8, starting at x = 2.7 on the 34 um pitch
   * - VSS
     - eight stripes 3 um wide, from y = 9.5 to 448.5, centred in the gaps at
       x = 34.5 + 34 k

At tt, bypass_c measures 223.4 pF between VOUT and VSS at 1 MHz on the
extracted cell (signoff/bypass.toml, at least 200 pF): 212.8 pF of units and
10.7 pF that Magic gives the wiring. About 9.2 pF of the wiring figure is the
met4 columns' overlap of the met3 sheet across the plates, which Magic counts
although each MIM top plate lies between the two and shields it, so the array
as built holds near 214 pF.

Integration
-----------

The regulator is delivered as one hard macro, the cell khoquietrail in
build/gds/khoquietrail.gds with its LEF abstract build/lef/khoquietrail.lef,
both written by ``make layout`` (layout/khoquietrail.py). The chip team draws
only its own power grid onto the macro's met4 pin stripes and routes VREF to
its pin.

.. figure:: img/macro_layout.png

   The macro as drawn: the bypass array above, with its VOUT columns and VSS
   stripes on met4, and the core below, with Cc on the left, the VDD stripe
   and plate right of the centre and the follower at the right.

The macro is 339.875 by 624.5 um (0.2123 mm², aspect 1.84), over its area
budget of 0.20 mm² because the core with the current limit is 339.9 um wide.
The core sits at the bottom and the array on the core's pin edge, both at the
left edge. The rail strap (met4 resistor, 23.65 by 4 um, 0.008 Ohm at tt)
joins the core's VOUT to the array's bus, and the sense line leaves the bus
beside the strap's landing through a 1 by 4 um met4 resistor (0.19 Ohm) and
runs on met2 to the core's FB pin. Both resistors are in ip/khoquietrail.spice
with their drawn sizes, so the core's VOUT, the array and FB stay three nets
in LVS and in the extracted netlist.

.. list-table:: Pins, read from the LEF (um from the macro's lower left corner)
   :header-rows: 1
   :widths: 10 22 10 58

   * - Pin
     - Use, direction
     - Layer
     - Shapes
   * - VDD
     - POWER, INOUT
     - met4
     - stripe x 250.125 to 261.325, y 52.28 to 174, and plate x 261.325 to
       322.925, y 52.28 to 107.53
   * - VOUT
     - POWER, OUTPUT
     - met4
     - nine columns 29.6 um wide at x 2.7 + 34 k, y 176 to 621.8
   * - VSS
     - GROUND, INOUT
     - met4
     - eight stripes 3 um wide at x 33 + 34 k, y 183.5 to 622.5
   * - VREF
     - SIGNAL, INPUT
     - met3
     - 1 by 1 um at the left edge, y 174.45 to 175.45

Metals over the macro
~~~~~~~~~~~~~~~~~~~~~

li and met1 to met4 are obstructed over the whole macro outside the pins, so
nothing of the chip may cross it below met5. met5 is obstructed over Cc, over
every shape of GATE and CZ, and over the tracks of VBN, VREF and FB, each with
a 1 um margin. It is open over the array, over the VDD pin and in a lane from
y 57.23 to 113.615 um that joins the VDD plate to the macro's right edge.
Signals may cross the macro on met5 where it is open. A met5 wire over Cc
would couple about 38 fF into GATE, and a 32-bit bus at 1.8 V switching one
way would put tens of millivolts on the rail, which is why those areas are
obstructed.

Power grid
~~~~~~~~~~

The domain's cells run from VOUT, so the chip needs a second voltage domain
whose power is VOUT and whose ground is VSS, with the macro's VDD on the chip
supply. The installed flow's sky130hd grid has one domain and ties every VPWR
to VDD, so it cannot serve. The fragment below, for OpenROAD's pdngen, is the
grid of tests/grid/macro_grid.tcl, which tests/test_grid.py runs on the LEF
beside rows of sky130_fd_sc_hd cells at three offsets of the straps, routing
eight nets across the macro on met5.

.. code-block:: tcl

   foreach name {VOUT VSS VDD18} {
     set net [odb::dbNet_create [ord::get_db_block] $name]
     $net setSpecial
     $net setSigType [expr {$name eq "VSS" ? "GROUND" : "POWER"}]
   }
   add_global_connection -net VOUT -pin_pattern {^(VPWR|VPB)$} -power
   add_global_connection -net VSS -pin_pattern {^(VGND|VNB)$} -ground
   add_global_connection -net VOUT -inst_pattern regulator -pin_pattern {^VOUT$} -power
   add_global_connection -net VSS -inst_pattern regulator -pin_pattern {^VSS$} -ground
   add_global_connection -net VDD18 -inst_pattern regulator -pin_pattern {^VDD$} -power
   global_connect

   set_voltage_domain -name CORE -power VOUT -ground VSS -secondary_power VDD18

   define_pdn_grid -name domain -voltage_domains CORE -pins met5
   add_pdn_stripe -grid domain -layer met1 -width 0.48 -followpins -nets {VOUT VSS}
   add_pdn_stripe -grid domain -layer met4 -width 1.6 -pitch 27.14 -offset 13.57 -nets {VOUT VSS}
   add_pdn_stripe -grid domain -layer met5 -width 1.6 -pitch 48 -offset 0 -spacing 1.7 -nets {VOUT VSS VDD18}
   add_pdn_connect -grid domain -layers {met1 met4}
   add_pdn_connect -grid domain -layers {met4 met5}

   define_pdn_grid -name macro -voltage_domains CORE -macro -instances regulator -halo {2 2 2 2} -grid_over_boundary
   add_pdn_connect -grid macro -layers {met4 met5}

   pdngen

The macro's instance is named regulator here. The met5 straps must be at
least 1.6 um wide and at most 48 um apart, and the chip's met5 must be free to
the right of the macro (left if mirrored) in the VDD lane, because pdngen
drops a piece of strap that no edge reaches and VDD can be reached only
through that lane. With this grid pdngen lands 38 via4 on VDD, 1,458 on VOUT
and 72 on VSS at each of the three offsets, and check_power_grid finds every
supply connected. At least 11 via4 a net carry the 25 mA of a short at the
kit's 2.49 mA a cut. A 24-offset sweep of the grid held at every pitch up to
50 um and failed at 52 um, so the kit's OpenLane pitch of 153.18 um cannot
serve this macro.

VREF, power-up and what must not be done
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VREF comes from the chip's 1.0 V reference through at most 10 kOhm. It draws
no current, and every millivolt on it reaches the rail, so it is routed on
met3 or below with VSS beside it and no switching net above it, into the pin
at the macro's left edge.

VREF must be at 1.0 V before or while VDD ramps. The startup bench ramps VDD
from 0 V in 10 us and 10 ms with VREF already present, and the rail settles
within 30 us. A VREF that arrives after VDD was not simulated. The domain's
cells come up with VOUT, so signals from domains on other supplies must be
held until the rail is up.

Never do the following:

- tap the domain's supply from the core's side of the rail strap, since the
  bursts drawn there reach the bypass array only through the strap, and the
  loop senses the rail at the array's bus, not at that tap;
- route a signal on met5 over the obstructed areas, or on any lower metal
  over the macro;
- route VREF unshielded beside or under switching nets;
- place the macro with other met5 in the VDD lane at its right edge.
