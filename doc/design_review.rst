Design review
=============

The plan was reviewed before any circuit was drawn, by reading it and recomputing its budgets and
an ideal model of its loop. No circuit was simulated in the review. A second reading of the plan
added cases C1 and C2. The table gives each fault, its fix and the test or run that covers it.
The status column says what the latest sign-off run shows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The 40 kOhm ladder on reference pins fed through 1 kOhm shrinks the span to 0.381 V, so
       the mean code at +0.25 V is 0.1 LSB off and the outer thresholds move 13 mV.
     - high
     - The reference comes from 10 ohm and 100 nF per pin. VCMO, VCMI and VCML come from VDDA
       dividers in ``bias``. The benches print the span at the pins.
     - ``dc_tracking`` (``span_v``), ``quantizer_offset``
     - done; span at the pins 0.3998 V at tt
   * - R2
     - Decision gaps built from delay cells make the full-modulator run several times longer than
       the CI budget allows.
     - high
     - Comparator outputs return to zero and each unit is gated with p2d, so the clock needs only
       a few gate delays of non-overlap.
     - ``clockgen`` (``nonoverlap_ns``) at every corner; CPU time of one ``dc_tracking`` run
     - done; non-overlap 1.86 ns at tt; one run is far over 5 min, see the README
   * - R3
     - An 8 mV comparator offset sigma gives a 5% chance of one threshold beyond 30 mV in
       280 draws.
     - medium
     - Offset sigma of at most 6 mV at ss_cold.
     - ``quantizer_offset``, 40 samples at ss_cold
     - bench built; 40-sample result in the sign-off run
   * - R4
     - The noise budget referred the whole OTA output noise to the input and left out flicker
       noise.
     - medium
     - No added output load. Input devices of at least 40 um\ :sup:`2` each. Thermal and flicker
       noise budgets of 0.16e-9 and 0.2e-9 V\ :sup:`2`.
     - ``ota1_noise`` down to 4 Hz
     - bench built; flicker 11.5 uV met, thermal 19.7 uV over budget (open)
   * - R5
     - No figure depends on g1 or g2, so a wrong integrating capacitor passes every DC row.
     - high
     - The model takes g1, g2, thresholds, span, gains and settling errors from transistor runs.
       ``dc_tracking`` prints the rms of its codes.
     - ``dc_tracking`` (``code_rms``); planted fault on Ci2 with the model
     - code rms printed; model and fault not built (open)
   * - R6
     - Phase margin checked only in the integration state; in the sampling state the feedback
       factor rises and the margin falls by about 15 degrees.
     - medium
     - The OTA benches measure both switch states and report the smaller margin.
     - ``ota1_ac``, ``ota2_ac`` at every corner
     - done; both states measured
   * - R7
     - Short-channel transmission gates at ss_cold and 1.08 V have no overdrive between 0.45 and
       0.6 V.
     - medium
     - Sampling switches use L = 0.5 um, where the thresholds are lower.
     - ``switch_ron`` at ss_cold; planted fault with minimum-length switches
     - done; 2.93 ns at ss_cold; fault planted
   * - R8
     - The SC common-mode control node has no DC path in a frozen switch state, so AC and noise
       runs have no operating point.
     - high
     - The CMFB is its own cell driving the OTA's ``cmc`` port. AC and noise benches bias ``cmc``
       through a large resistor at the value the transient settles to.
     - ``ota1_ac``, ``ota2_ac`` print both values
     - done; cmc 0.2816 V in .op and in the transient at tt
   * - R9
     - Reset as a switch across each Ci turns each OTA into a follower at 0.6 V input, which
       starves the PMOS pair at ss_cold.
     - medium
     - Reset shorts the outputs together and ties the summing nodes to VCMI, for 4 clocks or more.
     - ``dc_tracking`` at ss_cold; ``recovery``
     - reset built as planned; recovery bench in the sign-off run
   * - C1
     - At p2 the comparator top plates are reset while a slow latch may still be deciding, so a
       5 mV input can be lost and the thresholds in the modulator differ from the bench's.
     - medium
     - Each comparator enables its own top-plate reset and tap switches only after its thp or
       thn has risen. The quantizer bench runs from the transistor clock generator.
     - ``quantizer_offset``
     - partly: reset waits for the decision until p2d only (open); quantizer bench runs from clockgen
   * - C2
     - With t1 nearest VREFP the thermometer fills from bit 6, so DWA reuses units while the
       count stays right and every DC row passes.
     - medium
     - t1 is the tap nearest VREFN, so thp[0] has the lowest threshold. The DC-tracking bench
       checks that each selection starts at the unit after the previous one.
     - ``dc_tracking`` (``dwa_order_errors``)
     - fixed; check finds misses from undecided comparators (open)
