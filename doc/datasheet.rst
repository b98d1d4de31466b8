khoquietrail datasheet
======================

khoquietrail is a linear regulator for SKY130 that supplies a 1.0 V rail to a
clocked logic domain on the same die from the 1.8 V chip supply. While the
domain switches, a 10 kHz tone on the supply reaches the rail 46.97 dB lower
at tt.

The pass device is a native NMOS source follower (nfet_03v3_nvt, W = 500 um,
L = 0.5 um). Its gate is held to ground by the compensation capacitor Cc
(34.5 pF), so supply ripple reaches the rail only through the drain
conductance of the follower and through the error amplifier. A
five-transistor OTA compares VREF with the rail, sensed at the bypass array
through FB, and drives the follower gate. The loop has unity feedback, so the
rail equals VREF less the offset of the OTA, which is not trimmed. A
beta-multiplier generator on res_high_po sets the OTA tail current (near
23 uA at tt) and a bleeder at the rail (near 190 uA at tt), which keeps the
follower pole above the unity-gain frequency of the loop with no external
load. Its start-up circuit senses a quarter-unit copy of the running current
and is off once the generator runs.

The IP consists of the core, which is a drawn cell containing the bias
generator, the OTA, the follower and Cc, and of the bypass array CR, 200 pF of
cap_mim_m3_1 in 110 units of 30 um. The bypass array is delivered as a netlist
only and must be drawn at the rail, beside the domain it supplies.

Block diagram
-------------

::

    VDD --+----------------+---------------------------+
          |                |                           | drain
      +---+----+       +---+-----+   GATE        +-----+------+
      | bias   |  VBN  | ota     |------+------->| follower   |  VCORE   RWRAIL
      | beta   |------>| 5T      |      |        | M5 native  |---------/\/\---+------> VOUT
      | mult.  |       |         |     === Cc    | + bleeder  |                |
      +---+----+       +-+-----+-+      | 34.5p  +-----+------+               === CR 200p (bypass)
          |       VREF --+     | FB     |              |                       |
          |                    +--------|--------------|------ sense ----------+
    VSS --+-----------------------------+--------------+-----------------------+------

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
     - 232.3 um, 4 um
     - Chip supply. It carries the load current through the follower drain.
   * - VSS
     - ground
     - 0 V
     - 219.0 um, 3 um
     - Substrate, and the bottom plates of Cc and CR.
   * - VREF
     - input
     - 1.00 V
     - 212.2 um, 0.6 um
     - Quiet reference through at most 10 kOhm. It drives a gate of the OTA
       input pair and draws no DC current.
   * - VOUT
     - output
     - 1.00 V
     - 250.9 um, 14.9 um
     - Follower source, strapped to the bypass array and the domain. The pin
       lies over the follower.
   * - FB
     - input
     - 1.00 V
     - 213.6 um, 0.6 um
     - Rail sense, taken from the bypass array. It carries no current.

GATE and VBN carry text labels on met3 inside the core, so that a testbench
can probe them on the extracted netlist. They are not pins.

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
     - the power path, which is not drawn for more than the operating load;
       the core has no current limit (Short circuit)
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
     - 200 pF
     - beside CR; the phase margin falls below 50 deg near 0.4 nF at ff_hot
       (design review E6, AC runs on the extracted core)
   * - Charge drawn above the mean in one burst, bursts at 25 MHz
     - 0
     - 76 pC
     - see Main function

Every figure of this datasheet was taken with the connections below, which
the regulator's netlist (ip/khoquietrail.spice) holds around the core. The
strap and the sense line drawn at integration should not exceed them.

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

Each figure names its source and the run that made it. The extracted core is
the netlist that Magic extracts from build/gds/core.gds (capacitance only),
simulated with the bypass array, the rail strap and the sense line as
schematics. The schematic is the hand-written SPICE of the core, with
junction areas and without wire loads. signoff's table.md and values.csv
label every row of the regulator's configuration "on the schematic", whatever
netlist ran, so the source given here is taken from each run's cells.spice
("core, extracted by Magic"). Runs with an out folder under build/datasheet
were made for this datasheet and are reproduced by the command shown, from
the project's root.

.. list-table::
   :header-rows: 1
   :widths: 6 54 16 24

   * - Run
     - Command
     - Source
     - Figures
   * - S
     - ``bash .ci/run`` in a clean clone with an empty HOME, which runs
       ``signoff run signoff/khoquietrail.toml`` and ``signoff run
       signoff/core.toml``
     - extracted core, model
     - every row at every corner, the model bench included
   * - H
     - ``signoff run --only spec`` on a copy of signoff/khoquietrail.toml
       without the core's layout key
     - schematic
     - worst corner of each row
   * - C
     - ``signoff run signoff/core.toml``, within run S
     - extracted core
     - DRC, LVS, core_psrr_10k
   * - Q
     - ``signoff sim signoff/khoquietrail.toml iq --corner tt,ss_cold,ff_hot,ff_hot_high --out build/datasheet/iq``
     - extracted core
     - quiescent current at every corner
   * - Q17
     - ``signoff sim signoff/khoquietrail.toml iq --corner ff_hot --at vdd=1.7 --out build/datasheet/iq_1v7``
     - extracted core
     - quiescent current at ff, 1.7 V, 85 C
   * - R
     - ``signoff sim signoff/khoquietrail.toml startup --corner tt,ss_cold,ff_hot,ff_hot_high --at ramp=10m --out build/datasheet/ramp``,
       then ``python3 doc/plots.py --ramp build/datasheet/ramp``
     - extracted core
     - 10 ms supply ramp
   * - D
     - ``signoff sim signoff/khoquietrail.toml dc --corner tt,ss_cold,ff_hot --samples 0 --out build/datasheet/dc``,
       and the same at ff_hot_high into build/datasheet/dc_high
     - extracted core
     - load and line regulation
   * - N
     - ``signoff sim signoff/khoquietrail.toml noise --corner tt,ss_cold,ff_hot,ff_hot_high --out build/datasheet/noise``
     - extracted core
     - rail noise, and the poly resistor's noise check
   * - SC
     - ``signoff sim signoff/khoquietrail.toml short --corner ff_hot --out build/datasheet/short``,
       and ``signoff sim`` of the same bench at ff_cold through a scratch
       copy of the configuration with that corner added
     - extracted core
     - short-circuit current
   * - DOM
     - ``make domain``
     - kit cells alone
     - the domain on a stiff rail at 5 and 25 MHz
   * - RES
     - ``make resistance``
     - drawing
     - power path resistance
   * - X
     - the crossings (Crossings, Method)
     - schematic
     - crossings of process, supply, temperature and passives
   * - M
     - the model bench of run S, at every corner (build/signoff/khoquietrail/spec/model)
     - model fitted from the extracted core
     - model rows and the dashed curves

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
     - 0.9981
     - 1.0005
     - 1.0027
     - V
     - 0.975 to 1.025
     - extracted core
     - S
   * - Phase margin
     - no load and 4 mA, each with no and 200 pF domain capacitance
     - 56.7
     - 59.5
     - 62.1
     - deg
     - at least 50
     - extracted core
     - S
   * - Loop gain at 100 Hz
     - no load
     - 45.4
     - 47.8
     - 47.8
     - dB
     - \-
     - extracted core
     - S
   * - Unity-gain frequency
     - no load, no domain capacitance
     - 0.56
     - 0.73
     - 0.88
     - MHz
     - \-
     - extracted core
     - S
   * - Follower pole
     - no load, 200 pF domain capacitance
     - 1.44
     - 2.03
     - 2.36
     - MHz
     - \-
     - extracted core
     - S
   * - Supply rejection at 10 kHz
     - small signal
     - 46.8
     - 47.8
     - 48.6
     - dB
     - at least 40
     - extracted core
     - S
   * - Supply rejection at 100 kHz
     - small signal
     - 35.5
     - 37.5
     - 38.9
     - dB
     - at least 20
     - extracted core
     - S
   * - Supply rejection at 1 MHz
     - small signal
     - 20.5
     - 21.1
     - 21.4
     - dB
     - \-
     - extracted core
     - S
   * - Supply rejection at 10 kHz, domain clocked at 5 MHz (main_rejection_10k)
     - 50 mV tone on VDD, tt only
     -
     - 46.97
     -
     - dB
     - at least 40
     - extracted core
     - S
   * - Load step undershoot
     - 0.5 to 4 mA, 1 ns edges, no and 200 pF domain capacitance
     - 89.0
     - 96.9
     - 111.9
     - mV
     - at most 180
     - extracted core
     - S
   * - Recovery to within 10 mV
     - same step
     - 0.38
     - 0.46
     - 0.63
     - us
     - at most 3
     - extracted core
     - S
   * - Overshoot on release
     - 4 to 0.5 mA, 1 ns edges, no and 200 pF domain capacitance
     - 87.1
     - 94.5
     - 108.9
     - mV
     - \-
     - extracted core
     - S
   * - Settling after release (release_settle)
     - to within 10 mV, after the release to 0.5 mA and to no load, no and
       200 pF domain capacitance
     - 0.82
     - 0.94
     - 1.30
     - us
     - at most 3 (project's own)
     - extracted core
     - S
   * - Load step undershoot from no load
     - 0 to 4 mA, 1 ns edges, no and 200 pF domain capacitance
     - 135.7
     - 145.6
     - 172.0
     - mV
     - \-
     - extracted core
     - S
   * - Recovery to within 10 mV
     - same step
     - 0.45
     - 0.56
     - 0.78
     - us
     - \-
     - extracted core
     - S
   * - Overshoot on release to no load
     - 4 to 0 mA, 1 ns edges, no and 200 pF domain capacitance
     - 125.0
     - 133.9
     - 156.4
     - mV
     - \-
     - extracted core
     - S
   * - Start-up time
     - from the start of a 10 us supply ramp to within 20 mV, no load, no and
       200 pF domain capacitance
     - 6.6
     - 8.3
     - 9.7
     - us
     - at most 30
     - extracted core
     - S
   * - Supply at which the rail is within 20 mV
     - 10 ms supply ramp, no load, no and 200 pF domain capacitance
     - 1.03
     - 1.13
     - 1.19
     - V
     - \-
     - extracted core
     - R
   * - Overshoot of the rail
     - 10 ms supply ramp
     - 0.2
     - 3.6
     - 3.6
     - uV
     - \-
     - extracted core
     - R
   * - Bias start (bias_start)
     - current within 5 % of final after the end of a 10 us and a 1 ms ramp
     - 0
     - 0
     - 0
     - us
     - at most 10
     - extracted core
     - S
   * - Start-up current while running (startup_off)
     - share of the unit current
     - 5.8e-6
     - 7.3e-6
     - 8.1e-5
     - %
     - at most 1 (project's own)
     - extracted core
     - S
   * - Quiescent current
     - no load, domain idle, bleeder included
     - 189.7
     - 230.1
     - 289.4
     - uA
     - at most 260 at tt
     - extracted core
     - S, Q
   * - Quiescent current at ff, 1.7 V, 85 C
     - passives low, no load, domain idle
     -
     - 287.4
     -
     - uA
     - \-
     - extracted core
     - Q17
   * - Rail error under the domain (main_rail)
     - mean rail less 1.00 V, 25 MHz bursts of 76 and 145 pC, domain clocked
       at 5 MHz
     - 0.63
     - 0.63
     - 1.70
     - mV
     - at most 25
     - extracted core
     - S
   * - Lowest rail under bursts (burst_rail)
     - 76 and 145 pC bursts, first burst after idle included
     - 0.828
     - 0.849
     - 0.859
     - V
     - at least 0.82 (project's own)
     - extracted core
     - S
   * - Pattern errors of the domain (main_domain)
     - 145 pC and 76 pC bursts, domain clocked at 5 MHz
     - 0, 0
     - 0, 0
     - 0, 0
     - \-
     - 0
     - extracted core
     - S
   * - Load regulation
     - rail at no load less rail at 4 mA, over 4 mA, no mismatch
     - 0.150
     - 0.150
     - 0.192
     - mV/mA
     - \-
     - extracted core
     - D
   * - Line regulation
     - rail at 1.95 V less rail at 1.7 V, 4 mA, over 0.25 V
     - 3.67
     - 3.86
     - 4.09
     - mV/V
     - \-
     - extracted core
     - D
   * - Output noise density at 10 kHz
     - 4 mA, VREF through 10 kOhm, estimate from .noise
     - 27.9
     - 29.2
     - 32.9
     - nV/√Hz
     - \-
     - extracted core
     - N
   * - Output noise, 10 Hz to 100 kHz
     - same conditions
     - 8.31
     - 8.72
     - 9.90
     - uV rms
     - \-
     - extracted core
     - N
   * - Short-circuit current
     - VOUT to VSS through 1.03 to 1.06 Ohm, ff_hot and ff at 1.95 V and
       -10 C only, no current limit
     - 139.9
     -
     - 159.5
     - mA
     - \-
     - extracted core
     - SC
   * - Model against transistors at 100 kHz (model_agreement)
     - magnitude of model less transistors, 4 mA
     - 0.23
     - 0.25
     - 0.34
     - dB
     - at most 3
     - model
     - M
   * - Supply rejection at 10 kHz under the clocked domain (model_rejection_10k)
     - 50 mV tone on VDD, domain clocked at 5 MHz, 4 mA mean
     - 45.01
     - 46.20
     - 47.03
     - dB
     - at least 40
     - model
     - M
   * - Supply rejection at 1 MHz (model_psrr_1m)
     - small signal, 4 mA, unmet
     - 21.9
     - 22.6
     - 23.1
     - dB
     - at least 30 (stretch)
     - model
     - M

The figures of runs S, Q and R at each corner follow.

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
     - 230.1
     - 189.7
     - 289.4
     - 215.9
   * - Undershoot, 0 to 4 mA step (mV)
     - S
     - 145.6
     - 135.7
     - 161.0
     - 172.0
   * - Recovery to within 10 mV (us)
     - S
     - 0.56
     - 0.69
     - 0.45
     - 0.78
   * - Overshoot, 4 mA to no load (mV)
     - S
     - 133.9
     - 125.0
     - 147.8
     - 156.4
   * - Settling after release, worst of 0.5 mA and no load (us)
     - S
     - 0.94
     - 1.07
     - 0.82
     - 1.30
   * - Supply at which the rail is within 20 mV, 10 ms ramp (V)
     - R
     - 1.13
     - 1.19
     - 1.08
     - 1.03

The specification bounds the quiescent current at tt only. It is highest at
ff_hot, because the bias current rises with temperature and with low
resistors, and it is 287.4 uA at ff, 1.7 V and 85 C (run Q17).

A load that falls to zero leaves only the bleeder in the follower, so a step
from no load undershoots more than the step from 0.5 mA that the
specification bounds. It stays under 180 mV at every corner. The release from
4 mA to no load lifts the rail by up to 156.4 mV, and the rail is back within
10 mV in at most 1.30 us, slowest with the domain capacitance, because only
the bleeder discharges it.

On a 10 ms supply ramp the rail follows the supply up to about 0.9 V and
enters 20 mV of its final value between 1.03 V (ff_hot_high) and 1.19 V
(ss_cold) of supply. It rises above its final value by at most 3.6 uV, far
inside the simulator tolerance, so the slow ramp shows no overshoot. At
ss_cold the rail dips briefly near 0.76 V of supply, where the bias generator
starts. A run of the same bench with a ten times finer time step, at tt and
ss_cold, moved the supply figure by less than 1 mV.

The worst corner of each row on the extracted core and on the schematic
follows. Run H is the whole specification run on a scratch copy of the
configuration named khoquietrail_schematic, whose cells.spice holds the
core's schematic, and its model rows are the model fitted to that schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Extracted core (S)
     - Schematic (H)
     - Unit
   * - vout_low, vout_high
     - 0.9981, 1.0027
     - 0.9982, 1.0028
     - V
   * - phase_margin
     - 56.7
     - 55.4
     - deg
   * - psrr_10k
     - 46.8
     - 46.8
     - dB
   * - psrr_100k
     - 35.5
     - 36.1
     - dB
   * - undershoot
     - 111.9
     - 111.8
     - mV
   * - recovery
     - 0.63
     - 0.60
     - us
   * - release_settle
     - 1.30
     - 1.28
     - us
   * - startup
     - 9.7
     - 9.4
     - us
   * - iq, tt
     - 230.1
     - 230.1
     - uA
   * - main_rejection_10k, tt
     - 46.97
     - 47.03
     - dB
   * - main_rail
     - 1.70
     - 1.60
     - mV
   * - main_domain
     - 0
     - 0
     - \-
   * - burst_rail
     - 0.828
     - 0.828
     - V
   * - startup_off
     - 8.1e-5
     - 8.1e-5
     - %
   * - model_agreement
     - 0.34
     - 0.22
     - dB
   * - model_rejection_10k
     - 45.01
     - 45.09
     - dB

Regulation and noise
--------------------

Load and line regulation come from the dc bench with no mismatch (run D):
the rail at no load less the rail at 4 mA, over 4 mA, and the rail at 1.95 V
less the rail at 1.7 V of supply at 4 mA, over 0.25 V.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - Load regulation, 0 to 4 mA (mV/mA)
     - 0.150
     - 0.151
     - 0.173
     - 0.192
   * - Line regulation, 1.7 to 1.95 V at 4 mA (mV/V)
     - 3.86
     - 4.09
     - 3.67
     - 3.75

The noise figures are an estimate from ngspice's ``.noise`` at the operating
point with 4 mA drawn by a noiseless current source, the domain idle and VREF
fed through 10 kOhm (run N). Transient noise of the clocked domain is not
included, because the simulator's devices are silent in a transient. The
reference's source resistance adds its own 12.9 nV/√Hz at 27 C, so the bench
also gives the rail with an ideal reference. The kit's res_high_po was checked
to make its thermal noise in ``.noise``: one stripe of the generator's
resistor, fed by a noiseless source, shows 1.00 of 4kTR at every corner.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Rail noise, 4 mA, VREF through 10 kOhm
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - Density at 1 kHz (nV/√Hz)
     - 52.0
     - 50.6
     - 54.6
     - 55.7
   * - Density at 10 kHz (nV/√Hz)
     - 29.2
     - 27.9
     - 31.4
     - 32.9
   * - Density at 100 kHz (nV/√Hz)
     - 24.2
     - 22.9
     - 26.4
     - 28.1
   * - Integrated, 10 Hz to 100 kHz (uV rms)
     - 8.72
     - 8.31
     - 9.40
     - 9.90
   * - Density at 10 kHz, ideal reference (nV/√Hz)
     - 26.2
     - 25.2
     - 28.0
     - 29.8
   * - Integrated, 10 Hz to 100 kHz, ideal reference (uV rms)
     - 7.71
     - 7.38
     - 8.28
     - 8.85

Short circuit
-------------

The core has no current limit. With VOUT shorted to VSS for 10 us, from 4 mA,
through 1 Ohm and a wide switch (1.03 to 1.06 Ohm in all), the follower
carries the short current below, far beyond the operating load and the
drawn power path (run SC, short bench on the extracted core; ff_cold is ff,
1.95 V, -10 C with the passives low, a corner of a scratch configuration).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - ff_hot
     - ff_cold
   * - Current into the short (mA)
     - 139.9
     - 159.5
   * - Current from VDD (mA)
     - 142.1
     - 162.3
   * - Resistance of the short, switch included (Ohm)
     - 1.055
     - 1.032
   * - Rail's peak after the short ends (V)
     - 1.859
     - 1.788

About a quarter of a watt then falls in the pass device, and the rail rises
close to the supply when the short ends, because Cc has pulled the gate up
while the loop tried to hold the rail. A chip that can short its rail must
end the short itself. A current limit is not built yet.

Typical curves
--------------

.. figure:: img/psrr.png

   Supply rejection at 4 mA against frequency, four corners, extracted core
   (run S), solid, and the model fitted at each corner in the same run, dashed
   (run M).

.. figure:: img/loop.png

   Loop gain and phase at tt, no load and 4 mA, each with no and 200 pF of
   domain capacitance, extracted core (run S).

.. figure:: img/step.png

   Rail under the 0.5 to 4 mA load step at 2 us and its release at 12 us,
   no domain capacitance, four corners, extracted core (run S).

.. figure:: img/startup.png

   Rail after a 10 us supply ramp from 0 V, no load, no domain capacitance,
   four corners, extracted core (run S).

.. figure:: img/ramp.png

   Rail against supply on a 10 ms supply ramp, no load, no domain
   capacitance, four corners, extracted core (run R).

.. figure:: img/bursts.png

   Rail under 25 MHz bursts of 145 pC (left) and 76 pC (right) with the
   domain clocked at 5 MHz and a 4 mA mean load, from the first burst at
   0.1 us, four corners, extracted core (run S). The dotted line is the
   0.82 V limit of burst_rail.

``make plots`` draws every picture but ramp.png from a whole sign-off run,
and the command of run R draws ramp.png. The pictures here were drawn from
run S.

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
1.70 mV of 1.00 V, its lowest point is 0.828 V, at ff_hot_high under the
first 145 pC burst after idle, and the domain counts without error at every
corner under both bursts (run S).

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
VDD. The tone on the rail is 224.2 uV (46.97 dB), and the domain counts
without error (run S). Other corners of that figure come from the model.

Model
-----

A Verilog-A macromodel of the regulator (model/khoquietrail.va) is delivered
for system simulation. ``make model`` compiles it with OpenVAF into
build/model/khoquietrail.osdi, which ngspice loads with ``pre_osdi``. Its
ports are those of the core (VDD, VSS, VREF, FB, VOUT), and the regulator as
placed ties FB to VOUT. The bypass array is inside it as cr. Each corner's
fitted parameters are one ``.model khoquietrail_fit khoquietrail`` line in
build/signoff/khoquietrail/spec/model/CORNER/model.spice after run S, and an
instance reads, for example, ``Nregulator vdd 0 vref vout vout
khoquietrail_fit``.

The model bench fits every parameter from the terminals of the extracted core
at the corner, with the loop opened at FB (README, Model), and compares the
model with the transistors on supply rejection. Every deck that it writes
runs at the corner's temperature, since the model takes its thermal voltage
from the simulator. The figures of run M follow.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure, 4 mA
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high
   * - Supply rejection at 10 kHz, transistors and model (dB)
     - 47.79, 47.80
     - 46.77, 46.82
     - 48.64, 48.62
     - 47.97, 47.94
   * - Supply rejection at 100 kHz, transistors and model (dB)
     - 37.54, 37.79
     - 36.13, 36.36
     - 38.85, 39.19
     - 35.50, 35.75
   * - Supply rejection at 1 MHz, transistors and model (dB)
     - 21.09, 22.57
     - 20.93, 22.22
     - 21.38, 23.06
     - 20.44, 21.89
   * - Supply rejection at 10 kHz under the clocked domain, model (dB)
     - 46.20
     - 45.01
     - 47.03
     - 46.18

The model is valid around the operating point and for load steps within 0 to
4 mA. Its follower is fitted up to 8 mA, and its gate is not clipped at the
supply, so dropout, start-up and loads beyond 8 mA are outside it. At 1 MHz it
is 1.3 to 1.7 dB more optimistic than the transistors. The stretch row
model_psrr_1m, at least 30 dB at 1 MHz, is not met at any corner (Design
failures, Supply rejection at 1 MHz). The model's rejection against frequency
under the clocked domain and its load steps at every corner are in Model
sweeps.

Crossings
---------

Each block's shortest bench was run once at the crossings of process, supply,
temperature and passives that the specification's ranges allow, on the
schematic (run X). Every row that those benches measure held at every
crossing. The lowest figures are 47.0 dB of rejection at 10 kHz
(sf_cold_1v7), 36.0 dB at 100 kHz (ff_hot_1v7) and 57.5 degrees of phase
margin (ff_hot_1v7 and fs_hot_1v7). The largest undershoot is 117.8 mV
(fs_hot_1v7), and the follower pole falls to 1.43 MHz with 200 pF of domain
capacitance at ff_hot_high, where the margin is still 58.5 degrees. The
figures and commands are in Crossings.

Layout
------

.. figure:: img/core_layout.png

   The core as drawn by layout/core.py.

The core is 304.1 um by 174 um inside its boundary (235/4), 52,918 um²
(0.053 mm²). Every well, tap, diffusion and MIM plate lies at least 2 um
inside the boundary, so standard cells or the bypass array can abut it on any
side. Cc is a 4 by 5 array of 30 um MIM units on the left, 19 on GATE and one
dummy on VSS. The OTA input pair is common-centroid (ABBA over BAAB) with
dummies at both ends, and the mirror is interdigitated. The sinks on VBN share
one diffusion of 23 fingers (two dummies on VSS, 16 bleeder, two tail, the
generator's diode and two dummies on VBN), so the diode has the same
neighbours as the sinks that copy it. The resistor of the beta multiplier has
a dummy stripe on each side. The native pass device is ten fingers of 50 um in
its own substrate ring, which is tied to VSS, and VOUT's pin and track lie over
its sources with vias along each source strip. The core has no errors in the
kit's KLayout DRC deck and in Magic's full rules, and LVS matches its
schematic (76 devices, 5 ports), in run C.

``make layout`` writes build/gds/core.gds, which is not kept in the
repository.

Metals over the core
~~~~~~~~~~~~~~~~~~~~

The core uses li and met1 to met4 over its whole area, so these layers are
blocked to routing across it. Cc's top plates on met4 are GATE, the
follower's gate, whose every coupled millivolt reaches the rail, so met5 may
cross the core only as a quiet supply or ground (VSS or a quiet VDD), never
as a clock or a signal that switches. The pins on met3 at the top edge are
reached from above the core's boundary.

Power path
~~~~~~~~~~

The resistance from each pin to the follower's fingers is computed from the
drawing by ``make resistance`` (layout/resistance.py, run RES). It solves the
drawn metal of the net on a 0.05 um mesh, with the sheet and via resistances
of the kit's sky130_fd_sc_hd technology LEF and 185 Ohm for each diffusion
contact from the kit's Magic technology file, and checks the result on a
0.1 um mesh. The extracted netlist carries capacitance only, so this
resistance is in no simulation. The loop regulates at CR through FB, so
the DC drop of the VOUT path (0.64 mV at 4 mA) is corrected. Under fast load
bursts the VOUT path adds 0.16 Ohm to the 0.2 Ohm rail strap of the
regulator's netlist, before the loop acts.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Path
     - Metal and vias
     - mcon and li
     - Diffusion contacts
     - Total
   * - VDD pin to the follower's drains
     - 0.636 Ohm
     - 0.011 Ohm
     - 0.100 Ohm (2646)
     - 0.747 Ohm
   * - VOUT pin to the follower's sources
     - 0.064 Ohm
     - 0.009 Ohm
     - 0.086 Ohm (2205)
     - 0.160 Ohm

Bypass array
~~~~~~~~~~~~

CR is delivered as a netlist (ip/bypass.spice, 110 units of cap_mim_m3_1 of
30 by 30 um, 200 pF) and must be drawn by the chip team beside the domain, on
the rail strap. At the 34 um pitch of the core's own Cc array, 110 units take
0.127 mm² (for example 10 by 11 units, 340 by 374 um), 2.4 times the core.
The units' bottom plates are on VSS and their top plates on met4 are the
rail. The strap from the core's VOUT pin to the array should stay within the
0.2 Ohm and 0.3 pF of the regulator's netlist, and FB must be taken at the
array.
