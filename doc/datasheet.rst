khoquietrail datasheet
======================

khoquietrail is a linear regulator for SKY130 that supplies a 1.0 V rail to a
clocked logic domain on the same die from the 1.8 V chip supply. While the
domain switches, a 10 kHz tone on the supply reaches the rail 46.96 dB lower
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
measured from the lower left corner of the cell in build/gds/core.gds.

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
     - 230.7 um, 4 um
     - Chip supply. It carries the load current through the follower drain.
   * - VSS
     - ground
     - 0 V
     - 217.4 um, 3 um
     - Substrate, and the bottom plates of Cc and CR.
   * - VREF
     - input
     - 1.00 V
     - 210.6 um, 0.6 um
     - Quiet reference through at most 10 kOhm. It drives a gate of the OTA
       input pair and draws no DC current.
   * - VOUT
     - output
     - 1.00 V
     - 225.9 um, 4 um
     - Follower source, strapped to the bypass array and the domain.
   * - FB
     - input
     - 1.00 V
     - 212.0 um, 0.6 um
     - Rail sense, taken from the bypass array. It carries no current.

GATE and VBN carry text labels on met3 inside the core, so that a testbench
can probe them on the extracted netlist. They are not pins.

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
   * - External load current on VOUT, mean
     - 0
     - 4 mA
     - in addition to the domain's own current
   * - Domain capacitance on VOUT
     - 0
     - 200 pF
     - beside CR
   * - Charge drawn above the mean in one clock edge, 25 MHz clock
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
junction areas and without wire loads. Runs with an out folder under
build/datasheet were made for this datasheet and are reproduced by the
command shown, from the project's root.

.. list-table::
   :header-rows: 1
   :widths: 6 54 16 24

   * - Run
     - Command
     - Source
     - Figures
   * - S
     - ``make test``, which runs ``signoff run signoff/khoquietrail.toml``
       and ``signoff run signoff/core.toml``
     - extracted core, model
     - every row at every corner, the model bench included
   * - H
     - ``signoff run --only spec`` on a copy of signoff/khoquietrail.toml
       without the core's layout key
     - schematic
     - worst corner of each row
   * - C
     - ``signoff run signoff/core.toml``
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
   * - P
     - ``signoff sim signoff/khoquietrail.toml step --corner tt,ss_cold,ff_hot,ff_hot_high --at steady=0 --at added=400u --out build/datasheet/step_0_4ma``
     - extracted core
     - 0 to 4 mA load step
   * - R
     - ``signoff sim signoff/khoquietrail.toml startup --corner tt,ss_cold,ff_hot,ff_hot_high --at ramp=10m --out build/datasheet/ramp``,
       then ``python3 doc/plots.py --ramp build/datasheet/ramp``
     - extracted core
     - 10 ms supply ramp
   * - X
     - the crossings (Crossings, Method)
     - schematic
     - crossings of process, supply, temperature and passives
   * - M
     - the model bench of run S, at every corner (build/signoff/khoquietrail/spec/model)
     - model fitted from the extracted core
     - model rows and the dashed curves

Run S is the whole sign-off run that .ci/run made in a clean clone of the
project with an empty HOME. Its switching_10k bench took 19 min 16 s beside
the other benches.

The step bench's parameters ``steady`` and ``added`` are the reference
currents of the sink before the step and added by it, a tenth of the load (50
uA and 350 uA give the specification's 0.5 to 4 mA). The startup bench's
parameter ``ramp`` is the ramp time of the supply (10 us by default), and its
time step and run length scale with it.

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
     - 0.9983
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
     - 0.57
     - 0.73
     - 0.88
     - MHz
     - \-
     - extracted core
     - S
   * - Follower pole
     - no load, 200 pF domain capacitance
     - 1.43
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
     - 46.96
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
     - 4 to 0.5 mA, 1 ns edges
     - 87.5
     - 94.9
     - 109.3
     - mV
     - \-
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
     - P
   * - Recovery to within 10 mV
     - same step
     - 0.45
     - 0.56
     - 0.78
     - us
     - \-
     - extracted core
     - P
   * - Overshoot on release to no load
     - 4 to 0 mA, 1 ns edges
     - 125.6
     - 134.5
     - 157.1
     - mV
     - \-
     - extracted core
     - P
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
     - 0.4
     - 5.6
     - 5.6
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
     - mean rail less 1.00 V, domain clocked at 25 MHz, 76 and 145 pC bursts
     - 0.67
     - 0.67
     - 1.73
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
     - 145 pC and 76 pC bursts
     - 0, 0
     - 0, 0
     - 6, 112
     - \-
     - 0
     - extracted core
     - S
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
     - 44.39
     - 46.20
     - 47.59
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

The figures of runs Q, P and R at each corner follow.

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
     - P
     - 145.6
     - 135.7
     - 160.9
     - 172.0
   * - Recovery to within 10 mV (us)
     - P
     - 0.56
     - 0.69
     - 0.45
     - 0.78
   * - Overshoot, 4 mA to no load (mV)
     - P
     - 134.5
     - 125.6
     - 148.5
     - 157.1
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
4 mA to no load lifts the rail by up to 157.1 mV.

On a 10 ms supply ramp the rail follows the supply up to about 0.9 V and
enters 20 mV of its final value between 1.03 V (ff_hot_high) and 1.19 V
(ss_cold) of supply. It rises above its final value by at most 5.6 uV, far
inside the simulator tolerance, so the slow ramp shows no overshoot. At
ss_cold the rail dips briefly near 0.76 V of supply, where the bias generator
starts. A run of the same bench with a ten times finer time step, at tt and
ss_cold, moved the supply figure by less than 1 mV.

The worst corner of each row on the extracted core and on the schematic
follows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Extracted core (S)
     - Schematic (H)
     - Unit
   * - vout_low, vout_high
     - 0.9983, 1.0027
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
   * - startup
     - 9.7
     - 9.4
     - us
   * - iq, tt
     - 230.1
     - 230.1
     - uA
   * - main_rejection_10k, tt
     - 46.96
     - 47.03
     - dB
   * - main_rail
     - 1.73
     - 1.62
     - mV
   * - burst_rail
     - 0.828
     - 0.828
     - V
   * - startup_off
     - 8.1e-5
     - 8.1e-5
     - %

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
   domain capacitance none, four corners, extracted core (run S).

.. figure:: img/startup.png

   Rail after a 10 us supply ramp from 0 V, no load, no domain capacitance,
   four corners, extracted core (run S).

.. figure:: img/ramp.png

   Rail against supply on a 10 ms supply ramp, no load, no domain
   capacitance, four corners, extracted core (run R).

.. figure:: img/bursts.png

   Rail under the domain clocked at 25 MHz with bursts of 145 pC (left) and
   76 pC (right) and a 4 mA mean load, from the first clock edge at 0.1 us,
   four corners, extracted core (run S). The dotted line is the
   0.82 V limit of burst_rail.

``make plots`` draws every picture but ramp.png from a whole sign-off run,
and the command of run R draws ramp.png. The pictures here were drawn from a
run of ``make signoff`` on the same design, made before run S, whose
transistor figures equal run S's and whose model differs from run S's only in
the fitted tail and bias currents, by at most 0.2 %.

Main function
-------------

The switching bench clocks a counter of kit cells (sky130_fd_sc_hd, extracted
capacitance) on the rail at 25 MHz, beside a transistor sink that draws its
current in bursts with the clock. Two regulators run under the same clock,
one with 0.5 mA steady and 7 mA while the clock is high (145 pC a clock edge
above the mean), and one with 2.25 mA steady and 3.5 mA while the clock is
high (76 pC). The mean load is 4.14 to 4.21 mA at every corner. The mean
rail stays within 1.73 mV of 1.00 V, and its lowest point is 0.828 V, at
ff_hot_high under the first 145 pC burst after idle.

The domain counts without error at tt, ff_hot and ff_hot_high under both
bursts. At ss_cold it miscounts (6 pattern errors with 145 pC bursts and 112
with 76 pC), because the kit's cells at ss and -10 C need at least 1.02 V on a
stiff rail to count at 25 MHz, while the rail is held at 1.00 V. On a stiff
1.00 V rail at ss_cold the same counter does not count at all, so the miscount
is the cells' and not the regulator's. Three attempts in the regulator did not
close it, and the row main_domain stays open at ss_cold (Design failures,
Domain miscounts at ss_cold).

main_rejection_10k is measured at tt only, from a 210 us transient of the
whole regulator under the domain clocked at 5 MHz with a 50 mV, 10 kHz tone on
VDD. The tone on the rail is 224.3 uV (46.96 dB), and the domain counts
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
model with the transistors on supply rejection. The figures of run M follow.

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
     - 47.97, 47.93
   * - Supply rejection at 100 kHz, transistors and model (dB)
     - 37.54, 37.79
     - 36.13, 36.36
     - 38.85, 39.19
     - 35.50, 35.74
   * - Supply rejection at 1 MHz, transistors and model (dB)
     - 21.09, 22.57
     - 20.93, 22.22
     - 21.38, 23.06
     - 20.44, 21.89
   * - Supply rejection at 10 kHz under the clocked domain, model (dB)
     - 46.20
     - 44.39
     - 47.59
     - 46.87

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

The core is 300.5 um by 170 um, 51,089 um² (0.051 mm²). Cc is a 4 by 5 array
of 30 um MIM units on the left, 19 on GATE and one dummy on VSS. The OTA input
pair is common-centroid (ABBA over BAAB) with dummies at both ends, the mirror
is interdigitated, and the sinks on VBN (tail, bleeder and the diode of the
generator) share one row with dummies. The resistor of the beta multiplier has
a dummy stripe on each side. The native pass device is ten fingers of 50 um in
its own substrate ring. The core has no errors in the kit's KLayout DRC deck
and in Magic's full rules, and LVS matches its schematic (76 devices, 5
ports), in run C. In the same run the extracted core alone meets core_psrr_10k
with 47.8, 46.8, 48.6 and 48.0 dB at tt, ss_cold, ff_hot and ff_hot_high.

``make layout`` writes build/gds/core.gds, which is not kept in the
repository.
