Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the
specification and the plan, and each finding below is a concrete case that
breaks the plan, worked by hand. A second reading of the plan added the cases
B1 to B3. The landed schematic was then reviewed in turn, with its benches run
at six crossings, which gave the cases D1 to D5. The complete regulator, with
the core drawn and extracted, the model and the datasheet, was reviewed last,
with cases run on the extracted core outside CI, which gave E1 to E14. The
regulator with its layout repairs was read and run again, which gave F1, and
the plan of the macro was worked by hand against the kit's files and the
installed flow's grid, which gave M1 to M5. Every case names the test,
bench or sign-off row that covers it in the project. Rows are those of ``signoff/khoquietrail.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Supply ripple enters the gate node through gds1 + gds4 of the OTA, so
       rejection at 10 kHz is capped by the OTA's own gain, not by loop gain.
       A 46 dB OTA at ss_cold, 1.7 V, with the mirror near triode gives
       39.7 dB.
     - high
     - Long L on both the pair (8 um) and the mirror (8 um), and an lvt mirror
       that leaves at least 0.25 V across M4 at ss_cold. The loop gain at
       100 Hz is 46.0 to 48.1 dB over the three corners, short of the 50 dB
       budget (see the failure notes), and the rejection rows still hold.
     - rows psrr_10k and psrr_100k at three corners; the loop bench prints the
       low-frequency loop gain
   * - R2
     - A model that injects ripple through gds4 alone is 3.4 dB off the
       transistors at 100 kHz.
     - high
     - The model has an injection conductance gin from VDD to the gate beside
       the OTA's output conductance, and the model bench fits every parameter
       from the core's terminals with the loop opened at FB. The fit puts
       nearly all of the gate's conductance on gin (go within 0.16 uS of
       zero), because gds1 injects about what gds2 loads.
     - row model_agreement at four corners, with the 10 kHz error printed
       beside it; tests/test_model_fit.py (a synthetic core recovered)
   * - R3
     - No model row could catch a mirror at minimum length.
     - high
     - Row model_rejection_10k, from the model under the clocked domain.
     - row model_rejection_10k at four corners and the mirror fault, which
       takes the row from 46.2 to 22.2 dB at tt
   * - R4
     - A settle time or an error that is negative fails a maximum.
     - high
     - Start-up is timed from the start of the ramp, bias settling is zero
       when already within 5 % at the end of the ramp, and errors are
       magnitudes.
     - rows startup, bias_start, main_rail; tests/test_settle.py (a signal
       that settles before its start gives zero)
   * - R5
     - A bleeder mirrored from the beta multiplier falls to about 75 uA at
       ss_cold, and the follower pole with it.
     - high
     - Bleeder of 16 unit sinks, M5 of 500 um. The bleeder is near 190 uA
       at tt and 175 uA at ss_cold, above the review's 130 uA, so that the
       follower pole keeps 55 degrees of margin with 200 pF of domain
       capacitance and no load (scratch op of the generator into 16 unit
       copies at 1.0 V).
     - row phase_margin at three corners; the loop bench prints the follower
       pole at each load
   * - R6
     - Undershoot is worst at ff_hot.
     - medium
     - M5 of 500 um.
     - row undershoot at three corners
   * - R7
     - A 10 kHz tone under switching sits below the default tolerance, and
       one tone period holds no whole window.
     - medium
     - Clock at 5 MHz with a pattern of ten cycles, 10 us of settling and two
       whole tone periods, mean removed, reltol = 1e-5, and a recorded run at
       half the tolerance.
     - row main_rejection_10k; the convergence record in the README
   * - R8
     - An unloaded bias bench judges start-up on half the real capacitance.
     - medium
     - Tail and bleeder replicas on VBN in the bias bench.
     - row bias_start at three corners
   * - R9
     - The domain at 1.0 V is slow, and the kit's cell netlists carry no
       junction areas.
     - medium
     - Clock at most 25 MHz, kit cells at parasitics = "c".
     - row main_domain at three corners
   * - R10
     - Without start-up the generator regrows in under 1 us at ff_hot but in
       milliseconds at ss_cold.
     - note
     - None needed, since a fault reruns its row at every corner.
     - start-up fault against bias_start
   * - B1
     - A 4 mA domain draws its charge in bursts at the clock edge, while the
       switching rows drew it steadily.
     - high
     - The sink's switch follows the domain clock, so the load comes in
       bursts, and the switching bench prints the lowest rail voltage. It
       runs bursts of 145 pC and of 76 pC a clock edge, and the port table
       states the largest charge that works at the three corners. The 145 pC
       case miscounts at ss_cold and is listed as open.
     - rows main_rail and main_domain; figure switching.rail_min_v
   * - B2
     - The domain's capacitance had no limit, and 500 pF with no load leaves
       about 44 degrees of margin.
     - high
     - A largest domain capacitance of 200 pF is stated in the port table,
       and the loop, step and start-up benches run with none and with it.
     - rows phase_margin, undershoot, recovery, startup (each printed for
       both cases)
   * - B3
     - A generator that never starts can meet the start-up rows when the final
       value is the end of the run.
     - high
     - Final values come from a separate operating point, which must be live
       (rail within 25 mV of VREF, idle supply current in its window), and a
       run whose end is not live fails.
     - benches startup, bias and iq; tests/test_live.py
   * - D1
     - The start-up sensed VBN's voltage and stayed on while the generator
       ran at ff, 1.95 V, 85 C with the passives high, feeding a third of the
       unit current into the PMOS gate. VBN then followed VDD at -11 dB, and
       no locked row saw it.
     - high
     - The start-up compares a quarter-unit copy of the running current with
       a constant pull-up, and is held off by its whole gate drive once the
       generator runs (Design failures, Start-up left on at fast, hot
       corners).
     - row startup_off at every corner; corner ff_hot_high in both
       configurations; the bias generator's crossings
   * - D2
     - The bias bench keyed its current windows to corner names and stopped
       at any other corner.
     - medium
     - One window from the generator's own equation over the specified
       range, 4.2 to 29 uA (measure/beta_multiplier.py).
     - tests/test_beta_multiplier.py; the bias bench at the crossings
   * - D3
     - Under 145 pC bursts the domain miscounted at ss_cold.
     - high
     - The load fixture's clock buffer was shorted by a node name that
       differs only in case, and was mended. The remaining miscount was the
       kit's cells at ss and -10 C, not the rail, and is closed by E1.
     - row main_domain at every corner; tests/test_netlist.py
   * - D4
     - A dead generator stopped the bias bench's script instead of failing a
       row with a figure.
     - medium
     - A run that never comes within 5 % prints the whole time after the
       ramp as its settle time.
     - start-up fault against bias_start; tests/test_liveop.py with the case
       tests/cases/bias_dead
   * - D5
     - The datasheet must state a 0 to 4 mA step, the quiescent current at
       every corner and slow supply ramps.
     - note
     - Stated in the datasheet. The step bench runs the 0 to 4 mA step
       beside the specification's step.
     - the step bench's no-load rails; the datasheet's runs Q, Q17 and R
   * - E1
     - main_domain at ss_cold judged the kit cells' speed, not the
       regulator. At ss and -10 C the flip-flops' internal clock pulls up
       through pfet_01v8_hvt at threshold (near 0.99 V), so the cells do not
       count at 25 MHz on any rail within 25 mV of 1.00 V (70 of 142 errors
       on a stiff rail at 0.975 and 1.000 V).
     - high
     - The domain is clocked at 5 MHz with its rising edge on every fifth
       sink burst, the sink unchanged at 25 MHz, and Q is strobed 4 ns
       before the next domain edge. The failure note is corrected.
     - row main_domain at every corner; ``make domain`` (the domain alone on
       a stiff rail); tests/test_pattern.py
   * - E2
     - The model's transient decks ran at 27 C at every corner, while the
       card was fitted at the corner's temperature, so model_rejection_10k
       was off by up to 0.73 dB and the model's undershoot at ff_hot by
       24 mV.
     - high
     - Every deck that the model bench and ``make sweeps`` write carries the
       corner's temperature, and a deck without one fails.
     - model rows at every corner; tests/test_model_fit.py (synthetic core
       at -10 and 85 C); tests/test_sweeps.py
   * - E3
     - model_agreement compares a figure that the fit minimises, since
       (1 - L)/S from the fit's own records gives it within 0.17 dB.
     - high
     - No record of the fit holds a point from 30 to 300 kHz, so the 100
       kHz rejection is a prediction. The model bench also compares the
       0.5 to 4 mA undershoot and the phase margin with no load and 1 nF,
       which no record of the fit holds.
     - model_agreement; rows model_undershoot (at most 10 mV) and
       model_margin (at most 3 deg), the project's own, at every corner;
       tests/test_model_fit.py
   * - E4
     - The fit leaves one scale free, so n5, gm1, gin, go, cgd5 and itail
       rest on start values (n5 from 1.06 to 1.41 at under 0.8 % of cost).
     - medium
     - GATE is probed in every record, and a current injected into it
       measures its admittance in siemens, so cc, czero and rz are fitted
       and the convention cc = 34.5 pF is gone.
     - tests/test_model_fit.py (a synthetic core at 1.3 and 1 / 1.3 times
       the start values, and records with GATE missing or dead)
   * - E5
     - The model has no OTA mirror pole, so its loop phase is optimistic
       (80.6 against 71.6 deg at unity gain, tt, no load).
     - medium
     - The OTA's output reaches GATE through a second pole fm, fitted above
       1 MHz (3.3 to 4.2 MHz).
     - row model_margin at every corner
   * - E6
     - The loop held 50 deg only up to about 0.4 nF of domain capacitance
       at ff_hot, while a real 4 mA domain carries 0.3 to 1.5 nF (1 nF, no
       load: 36.5 to 44.8 deg).
     - high
     - Cc is split: eight units stay on GATE, and eleven sit behind Rz
       (11.7 kOhm of res_high_po), which puts a zero near 0.7 MHz. The tail
       is one unit sink and the bleeder eighteen. A zero in series with the
       whole of Cc was not kept, because it let GATE follow VDD through the
       follower's Cgd above 2 MHz. The supported domain capacitance is 0 to
       1 nF, and the margin with 2 nF is held as well.
     - row phase_margin with 1 nF among its cases; rows phase_margin_2n and
       psrr_hf (the project's own); the crossings; ``make sweeps`` (margin
       against domain capacitance to 20 nF)
   * - E7
     - Release was not judged. The release from 4 mA to no load lifts the
       rail by 125 to 148 mV, which no bench printed.
     - medium
     - The step bench also runs the 0 to 4 mA step, and prints the overshoot
       and the settling to within 10 mV after the release to 0.5 mA and to
       no load, with no domain capacitance, 200 pF and 1 nF, the largest
       that the datasheet supports. With 2 nF the settling after the
       release to no load takes up to 3.6 us, which is why the supported
       range stops at 1 nF (Design failures, Release with 2 nF of domain
       capacitance).
     - row release_settle (the project's own, at most 3 us) at every
       corner; tests/test_load_benches.py; ``make sweeps``; the datasheet
   * - E8
     - No current limit. VOUT shorted through 1 Ohm draws 142 mA at ff_hot
       and 162 mA at ff, 1.95 V, -10 C, and the rail peaks at 1.94 V when the
       short ends.
     - high
     - A current limit in the core (ip/limit.spice): a 5 um replica of the
       follower fed from nine unit sources pulls the gate down once the
       follower passes 14 to 21 mA, and a ten-to-one pair adds up to 35 uA to
       the gate while FB lies 0.1 V below VREF, so the rail returns within
       3 us. A short through 1 Ohm draws 13.6 to 20.7 mA, and the rail peaks
       at 1.003 V after it. The power path is drawn for 25 mA by the kit's
       electromigration figures. The limit lies outside the model.
     - rows overload_rail, short_current, overload_peak and overload_settle
       (the project's own, overload bench) at every corner; the fault
       tests/faults/limit_sense.patch, caught by short_current;
       tests/test_layout.py (power path against 25 mA); the crossings
   * - E9
     - The follower's substrate ring reached no port, which LVS cannot see
       because Magic merges the substrate into VSS.
     - high
     - The ring is tied to VSS, and every tap and well of the drawing is
       checked for a path to a port.
     - tests/test_layout.py, with the planted case
       tests/cases/ring_untied.patch
   * - E10
     - The core had no boundary, and wells and plates touched its edges, so
       abutted standard cells could merge their n-well with the core's.
     - high
     - A boundary on 235/4 with every well, tap, diffusion and MIM plate at
       least 2 um inside it. The datasheet states the metals blocked over
       the core.
     - tests/test_layout.py, with the planted case
       tests/cases/margin_narrow.patch; the datasheet
   * - E11
     - The VBN diode was drawn alone on a minimum island, so stress runs its
       copies 7 to 13 % high. No extracted netlist carries it.
     - medium
     - The diode is an inner finger of the shared sink row, with the same
       neighbours as the sinks. The kit's ngspice models moved a unit sink's
       current by less than 1e-5 with sa and sb set, so no run here
       measures the stress, and the fix rests on the drawing.
     - the layout; row iq
   * - E12
     - The core's own metal between the VOUT pin and the follower (0.92 Ohm)
       is in no netlist.
     - medium
     - VOUT's track and pin lie over the follower, with vias along each
       source strip. The datasheet gives the power path's resistance from
       the drawing.
     - row burst_rail; the datasheet
   * - E13
     - The load limit read as 4 mA beside the domain's own current.
     - low
     - At most 4 mA mean out of VOUT, the domain's own current included.
     - the datasheet and README
   * - E14
     - signoff's table.md and values.csv say "on the schematic" for every
       row of a models configuration.
     - note
     - Documents that cite those files say which netlist each run used,
       from each run's cells.spice.
     - README and the datasheet
   * - F1
     - The OTA's gain stays under its 50 dB budget (loop gain at 100 Hz,
       no load, 45.4 dB at ff_hot_high on the extracted core).
     - note
     - None: the rows hold, and the pair's gain is set by DIBL in weak
       inversion. A native cascode (Design failures, Supply rejection at
       1 MHz) is the next change to the gain path.
     - row psrr_10k at every corner
   * - M1
     - A stock grid has one voltage domain, and supply pins confined to an
       edge are missed by met5 straps.
     - high
     - Every supply pin a met4 stripe over the part it serves (VOUT and VSS
       over the array, VDD over the core's channel with a plate beside it and
       a met5 lane to the right edge), LEF uses and directions set, and a
       two-domain grid fragment in the datasheet with a 48 um strap pitch.
       The VDD stripe stops above the current limit's met4 runs, 121.7 um of
       the core's 174 um.
     - tests/test_grid.py (three offsets, a VDD stub and an unguarded core
       planted); tests/test_macro_lef.py; the LEF check of
       signoff/macro.toml
   * - M2
     - With capacitance-only extraction the strap and the sense line merge
       the core's VOUT, the array and FB into one net.
     - high
     - Strap and sense piece drawn as the kit's met4 resistor, with the same
       devices in ip/khoquietrail.spice; the loop bench opens the loop on the
       macro by a current injected into FB across the sense resistor.
     - LVS of signoff/macro.toml and its fault tests/faults/macro_sense.patch
   * - M3
     - met5 open over the whole macro lets a router couple signals into GATE
       and the rail.
     - medium
     - met5 OBS over Cc, GATE, CZ and the tracks of VBN, VREF and FB, open
       over the array, the VDD pin and its lane.
     - tests/test_macro_lef.py (met5 OBS over every GATE shape);
       tests/test_grid.py (no route over the OBS)
   * - M4
     - The power-path budget stopped at via2 and met4.
     - medium
     - via3, via4 and met5 in the budget; the strap and the VDD stripe drawn
       for 25 mA; at least 11 via4 a net at the stated pitch.
     - tests/test_macro_layout.py (widths and via3 against 25 mA);
       tests/test_grid.py (via4 per net)
   * - M5
     - Side by side the macro exceeds 0.20 mm², and 110 units leave 0.2 pF
       over 200 pF.
     - medium
     - The array on the core's pin edge, nine units by thirteen, every site a
       unit. The macro is 0.2123 mm², still over the budget, because the core
       with the current limit is 339.9 um wide against the 304 um planned
       (signoff/pending).
     - row bypass_capacitance of signoff/bypass.toml; tests/test_macro_layout.py
       (area, a listed miss)
   * - G1
     - The datasheet's wake and crossing sentences held only where bursts
       start on a domain edge and the ff crossings at 1.7 V hold typical
       passives.
     - note
     - Both state their conditions, with run P17.
     - the datasheet and README
