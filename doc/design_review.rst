Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the
specification and the plan, and each finding below is a concrete case that
breaks the plan, worked by hand. A second reading of the plan added the cases
B1 to B3. The landed schematic was then reviewed in turn, with its benches run
at six crossings, which gave the cases D1 to D5. Every case names the test,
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
     - start-up fault against bias_start (not built yet, listed)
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
     - open
     - The load fixture's clock buffer was shorted by a node name that
       differs only in case, and was mended. With it in circuit the domain
       needs at least 1.02 V at ss_cold, above what a rail held at 1.00 V
       gives. Three attempts in the regulator are recorded, and the row stays
       open with its best figure (Design failures, Domain miscounts at
       ss_cold).
     - row main_domain, listed in signoff/pending; tests/test_netlist.py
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
     - To be stated in the datasheet, which is not written yet.
     - listed in signoff/pending (datasheet)
