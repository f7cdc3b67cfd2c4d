Design review
=============

The plan was reviewed before any circuit was drawn, by reading it and recomputing its budgets and
an ideal model of its loop. No circuit was simulated in the review. A second reading of the plan
added cases C1 and C2. The first landed circuit was then reviewed from its netlists, benches,
logs and waveforms, which added rows L1 to L12 and changed the comparator, the DAC switch drivers,
the clock generator and the simulation budget. A review of the released specification, its sign-off
run and a trial of the clock generator with delay cells added rows L13 to L28. The table gives each
fault, its fix and the test or run that covers it. The status column says what the latest runs show; ``signoff/pending`` holds
every row that is still open.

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
     - Each unit is gated with p2d in ``dac_driver``, so the clock needs only a few gate delays of
       non-overlap, made by inverters into cap_cmim.
     - ``clockgen`` (``nonoverlap_ns``) at every corner; CPU time of one ``dc_tracking`` run
     - replaced by L13: delay cells, whose cost in time points the fast turn-off of each phase
       more than recovers
   * - R3
     - An 8 mV comparator offset sigma gives a 5% chance of one threshold beyond 30 mV in
       280 draws.
     - medium
     - Offset sigma of at most 6 mV at ss_cold.
     - ``quantizer_offset``, 40 samples at ss_cold
     - met; sigma 4.5 to 5.6 mV a threshold and at worst 13.5 mV over the 40 samples, after the
       comparator change in the comparator timing note
   * - R4
     - The noise budget referred the whole OTA output noise to the input and left out flicker
       noise.
     - medium
     - No added output load. Input devices of at least 40 um\ :sup:`2` each. Thermal and flicker
       noise budgets of 0.16e-9 and 0.2e-9 V\ :sup:`2`.
     - ``ota1_noise`` down to 4 Hz
     - met on the extracted OTA after 1.5 pF was placed across its outputs, which reverses the
       fix's "no added output load" (``doc/failure_ota1_noise.rst``)
   * - R5
     - No figure depends on g1 or g2, so a wrong integrating capacitor passes every DC row.
     - high
     - The model takes g1, g2, thresholds, span, gains and settling errors from transistor runs.
       ``dc_tracking`` prints the rms of its codes.
     - ``dc_tracking`` (``code_rms``); planted fault on Ci2 with the model
     - done; the model's ``model_sndr`` catches Ci2 drawn with two units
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
     - ``ota1_ac``, ``ota2_ac`` print ``cmc_op_v`` and ``outcm_op_v``
     - done; ``cmc`` is set from the settled CMFB's own relation, and the output common mode
       agreed with the old clocked run within 0.6 mV at tt, ss_cold and ss_hot and 1.65 mV at
       ff_hot (``doc/failure_ota_bench_cost.rst``)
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
     - replaced by L1: switches run on the phases, the logic captures the decision as p2 rises,
       and ``comparator_decision`` measures the margin before p2
   * - C2
     - With t1 nearest VREFP the thermometer fills from bit 6, so DWA reuses units while the
       count stays right and every DC row passes.
     - medium
     - t1 is the tap nearest VREFN, so thp[0] has the lowest threshold. The DC-tracking bench
       checks that each selection starts at the unit after the previous one.
     - ``dc_tracking`` (``dwa_order_errors``)
     - fixed; no order error in the 116-clock runs at tt
   * - L1
     - Comparators that have not decided leave a unit on neither reference; at ss_cold and 0 V
       comparator 4 never decides.
     - high
     - StrongARM latch with a set-reset stage, so thp and thn are always complementary; switches
       run on the phases; the logic captures the decision as p2 rises.
     - ``comparator_decision`` at every corner; ``dc_tracking`` (``dwa_rail_errors``,
       ``dwa_order_errors``)
     - met; decision margins 1.42 ns (ff_hot) to 4.35 ns (ss_cold) in the decision bench, after
       the latch was strobed only in the gap after p1 (comparator timing note)
   * - L2
     - d_cosim cannot undo a time step, so logic inputs are lost and DOUT reads 0 in clocks whose
       comparators said 3 or 4.
     - high
     - The logic captures thp and thn on the rise of p2, so comparator glitches reach no output;
       its delay is 0.5 ns. Every modulator run compares DOUT with the P-side units on VREFP and
       counts the desync messages.
     - ``dout_errors`` and ``cosim_desyncs`` in ``dc_tracking`` and ``recovery``
     - done; no DOUT error and no desync message in the DC-tracking and recovery runs at every
       corner they run at
   * - L3
     - About 1030 MOS and 330 time points a clock make one run cost 12 to 19 CPU-minutes.
     - high
     - One set of DAC switch drivers (``dac_driver``) for both arrays, a 29-MOS comparator and a
       62-MOS clock generator.
     - ``mos_count`` and ``points_per_clock`` rows; CPU time in the README
     - 624 MOS as simulated (first integrator extracted); about 13 CPU-minutes a run at tt
   * - L4
     - Start-up stops with "timestep too small" at ss_cold and ff_hot.
     - high
     - Supplies ramp with RST high from ``uic``; CLK keeps 0.5 ns edges (2 ns edges stop ngspice,
       see the timestep note).
     - ``dc_tracking`` at every corner
     - done; the stops after the clock falls are cured by the step guard of the timestep note,
       and every DC-tracking run finishes
   * - L5
     - The DWA order check printed 0 after its transient had stopped early.
     - medium
     - Every check of a modulator run prints no figure when the run ends early or a measure
       fails.
     - ``tests/test_sdm_checks.py`` (truncated run, logic that never drove)
     - done
   * - L6
     - One offset sample takes about 9 CPU-minutes, so the 40-sample row never gets a value.
     - medium
     - All seven thresholds found at once, each comparator from its own source.
     - ``quantizer_offset``, 40 samples at ss_cold
     - done; 8 clocks a sample, 27 to 34 s a sample in CI
   * - L7
     - ``ota2_ac`` has no operating point in the frozen states, because the comparator top plates
       float.
     - medium
     - The bench gives every node 1 TOhm to ground (``rshunt``).
     - ``ota2_ac`` at every corner
     - done; 85.4 deg and 78.0 deg at tt
   * - L8
     - OTA1 in-band thermal noise is 17 to 22 uV against the 12.6 uV budget.
     - low
     - A project row; the model's SNDR with this estimate decides.
     - ``ota1_noise``; ``model_sndr``
     - met; 11.6 uV at ff_hot on the extracted OTA, after the change in the first OTA noise note
   * - L9
     - A run whose logic library did not load prints figures as if measured.
     - medium
     - ``bench/sdm_post.tcl`` fails the run on the load messages; the checks print no figure when
       the logic drove no selection line; ``make sim`` builds the library first.
     - ``tests/test_sdm_post.py``, ``tests/test_sdm_checks.py``
     - done
   * - L10
     - The counts did not give the claimed CPU time; CI would exceed 100 minutes on 2 cores.
     - medium
     - At most 700 MOS and 150 time points a clock.
     - ``mos_count``, ``points_per_clock``; CI wall time in the README
     - replaced by L13, L14 and L23
   * - L11
     - A DOUT check from the start fails on a correct circuit, because RST holds DOUT at 0 while
       the DAC switches.
     - medium
     - The check starts at the first fall of p2d after RST falls and prints how many clocks it
       compared.
     - ``dout_errors`` with ``dout_clocks``; ``tests/test_sdm_checks.py``
     - done
   * - L12
     - A 70-MOS clock generator leaves about 0.7 ns of gap at fast and cold.
     - low
     - Delay stages of one inverter into a cap_cmim; rows on the gap and the p1-to-p1d lag.
     - ``clock_nonoverlap``, ``clock_lag`` at every corner; ``make crossings``
     - replaced by L13 and L27
   * - L13
     - The clock generator's delays were inverters into 0.29 pF and 0.12 pF. Without the step
       guard one long step across the snap after each ramp flipped set-reset outputs while
       ``lat`` was low, and the run stopped at clock 8.
     - high
     - Delay cells, four a side for the gap and one for the lag. Each phase turns off at once
       and on after the chain, so the edges wait on no delay cell. No step guard in any bench.
     - ``points_per_clock``, ``latch_flips`` in every modulator run; ``clock_nonoverlap``,
       ``clock_lag``, ``clock_internal_edge``, ``comparator_decision`` at every corner
     - open; no guard anywhere and no flip in 10 of the 11 DC runs that finished, but 8 flips at ss_cold and -0.25 V and one stop at tt with the loop at reltol 3e-3
   * - L14
     - One ``dc_tracking`` run took 1780 s in a loaded sign-off run and six were cut at
       30 minutes.
     - high
     - Budgets as counts of every modulator run: points and Newton iterations a clock, with the
       run's CPU printed beside them.
     - ``points_per_clock``, ``iterations_per_clock``, ``cpu_seconds``; ``.ci/run`` prints its
       wall and CPU time
     - open; every run prints its counts and CPU; 960 iterations a clock at ss_cold and 902 at ff_hot
   * - L15
     - Nothing showed which solver tolerance is accurate enough.
     - medium
     - A tolerance looser than 1e-3 only with a comparison against reltol 1e-4 at tt and
       ss_cold.
     - ``doc/failure_solver_tolerance.rst``; ``latch_flips``
     - open; mean codes agree exactly at tt and ss_cold, the 1 mV state limit is missed at ss_cold
   * - L16
     - The layout's general router made the two halves of ``integ1`` unlike (24.3 fF from sumn
       to outp against 0.5 fF on the other side).
     - medium
     - Placement and routes written net by net, P half the mirror of the N half, shields.
     - coupling figures of the layout build; half-gain row
     - open, part of the layout rewrite (``signoff/pending``)
   * - L17
     - The input pair has no dummies and one finger 1.44 um from the well edge.
     - medium
     - Dummy fingers and 3 um to the well edge; junction areas that follow the drawing.
     - LVS; OTA rows extracted
     - open, part of the layout rewrite
   * - L18
     - DAC element 6 has less wiring than elements 1 to 5, -0.087%.
     - low
     - The same stub on every end unit.
     - the model's extracted unit spread
     - open, part of the layout rewrite
   * - L19
     - The modulator benches never simulate the assembly wiring of ``integ1``.
     - low
     - As revised by L24.
     - ``int1_settle`` in both configurations
     - open, part of the layout rewrite
   * - L20
     - The model is compared with the transistors on mean code alone, which does not depend on
       g1 or g2.
     - medium
     - Parameters by name from block runs, flicker noise in the estimate, a sine comparison.
     - parameter reader tests; the sine comparison
     - open, part of the model's dynamics
   * - L21
     - No bench saw the OTA gain at the integrators' peak swing or at OTA2's real input common
       mode.
     - medium
     - Both OTA benches also find the gain at the peak differential output and the real input
       common mode.
     - ``ota1_gain_swing``, ``ota2_gain_swing`` at ss_cold and ff_hot
     - met; 65.1 dB worst (OTA2, ss_hot); the rows judge every corner
   * - L22
     - The quantizer benches never put all seven comparators on one source.
     - low
     - A shared-source run against the separate-source run; a second layout fault.
     - threshold shift row; second layout fault
     - open, part of the model's dynamics
   * - L23
     - The cost arithmetic was wrong by a factor of two, and the model's parameter sets took
       3.3 to 4.3 minutes each.
     - high
     - Budgets from measured counts; each parameter set and block bench at most 60 CPU-seconds;
       a cost table from the sign-off run.
     - the README's cost table (``doc/cost.tcl``)
     - open; every block bench within 60 CPU-seconds except the comparator benches near it, the model's parameter set 86 to 142 s
   * - L24
     - Flat parents as leaves would move the OTA rows to the schematic.
     - high
     - ``ota``, ``cmfb``, ``sc1`` and ``sc2`` stay the leaves; each flat parent has its own
       configuration.
     - OTA rows extracted; settling in the parents' configurations
     - open for ``sc2`` and ``integ2``, part of the layout rewrite
   * - L25
     - A half-gain row from the differential step cannot fail.
     - medium
     - Drive one half's units at a time.
     - half-gain row on both extracted integrators
     - open, part of the layout rewrite
   * - L26
     - A 2048-clock sine record cannot compare SNDR within 3 dB.
     - medium
     - The model's spread over about 100 perturbations, and octave bands above 5 kHz.
     - the recorded sine comparison
     - open, part of the model's dynamics
   * - L27
     - Three delay cells leave about 0.94 ns of gap at ff, 1.32 V, -40 C.
     - low
     - Four cells a side; the crossings add that condition with fast passives.
     - ``clockgen`` at ``ff_cold_bcs`` in ``make crossings``; ``clock_nonoverlap``
     - done; 1.218 ns of gap at ff, 1.32 V, -40 C with fast passives
   * - L28
     - ``model_agreement`` repeated a transistor record of its own at every input and corner,
       the largest share of the sign-off run.
     - high
     - The DC-tracking bench runs the block parameters and the model on its own record and
       prints ``model_diff_lsb``.
     - ``model_agreement`` from ``dc_tracking`` at every corner and input
     - done; within 0.0104 LSB in the 11 DC runs that finished
