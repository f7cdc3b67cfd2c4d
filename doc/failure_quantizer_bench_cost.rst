Cost of the quantizer benches
=============================

The quantizer's offset bench and the comparator's decision bench run the seven comparators,
the ladder and the bias from the transistor clock generator, at reltol 1e-4. Each decision takes
one clock, and a clock has two edges. The budgets are 40 CPU-seconds for one mismatch sample of
``quantizer_offset`` (all seven thresholds to 1 mV, at most 16 clocks) and 60 CPU-seconds for
``comparator_decision``, ``switch_ron`` and ``dac_driver`` at any corner.

What went wrong
---------------

With the delay-cell clock generator, nearly all of the time points fall in the 8 ns after each
clock edge. There the ten delay cells of the edge switch one after the other, and ngspice keeps
its step near 30 ps all the way through. One edge costs about 370 accepted points, or 2000
Newton iterations, and every point evaluates the comparators as well as the clock generator.
The generator alone, with the phase loads of the bench, took 750 accepted points a clock at
ss_cold. One clock of the offset bench therefore costs about 10 CPU-seconds at ss_cold, and the
released decks needed 7.6 clocks (offset) and 13 clocks (decision).

``dac_driver`` gave no step limit, so ngspice took its tstep of 0.5 ns as the largest step, at
least 16600 points for its 8.3 us.

What was cut
------------

No tolerance was changed. Every deck still runs Gear at reltol 1e-4.

- Both comparator benches start in p2, so the first strobe already decides. The offset bench
  searches +-32 mV in six decisions instead of +-64 mV in seven, for the same 1 mV. A threshold
  beyond the range leaves the bench without figures.
- The decision bench searches +-8 mV in six decisions, then decides 1 mV inside each end of the
  final 0.25 mV interval, so that each test input lies 0.75 to 1 mV from its threshold and never
  further. The order of the two tests follows the last search decision, so that both change the
  output, and the clock at 10 mV below is gone. It now simulates 8 decisions instead of 13.
- Both comparator benches drive the clock pin with 1 ns edges and allow steps of up to 100 ns
  between edges.
- ``dac_driver`` starts in p1, so its two p2d pulses take four clock edges, allows steps of up
  to 100 ns, and drives the selection from sources, which change only while p2d is low.

Results
-------

CPU time is the user time of one ngspice run (``/usr/bin/time``, or the run's own count in the
model), on this 8-core machine while other simulations shared it (load 3 to 8). The load alone
moves a figure by up to 1.6 times, so the Newton iterations are given where they were counted.
The revised decks ran on the delay-cell clock generator with the NAND-gated early phases.

.. list-table:: CPU-seconds a run, reltol 1e-4
   :header-rows: 1

   * - Bench
     - Corner
     - Released deck
     - Revised deck
     - Budget
   * - quantizer_offset, one sample
     - ss_cold
     - 65 alone on the capacitor clock generator (25800 iterations)
     - 74 to 94 at load 8 (22400 iterations)
     - 40
   * - comparator_decision
     - ss_cold
     - 198
     - 87
     - 60
   * - comparator_decision
     - tt, ss_hot, ff_hot
     - not run
     - 101, 100, 82
     - 60
   * - dac_driver
     - ss_cold
     - 190 to 234
     - 57
     - 60
   * - dac_driver
     - tt, ss_hot, ff_hot
     - not run
     - 40, 42, 39
     - 60
   * - switch_ron
     - every corner
     - 6 to 8, unchanged
     - 6 to 8
     - 60

The figures stay where they were. Four offset samples at ss_cold gave a worst error of 5.5, 5.5,
4.5 and 5.5 mV. The decision margin is 1.82, 1.51, 2.24 and 1.37 ns at ss_cold, tt, ss_hot and
ff_hot, against 1.80 ns at ss_cold with the released deck, and every nominal threshold lies within
2.7 mV of ideal. The slowest DAC edge at ss_cold is 0.674 ns against 0.675 ns with the released
deck.

Model parameter set
-------------------

The model takes the seven thresholds without mismatch from the offset bench with its search cut
to +-8 mV in three decisions (``blocks::thresholds``), so each threshold is known to 1 mV. A
threshold beyond the range leaves that run without figures and fails the model. One parameter set
(``model_sndr``, with noise) took the following CPU-seconds at load 7:

.. list-table:: Parameter set, CPU-seconds a block run
   :header-rows: 1

   * - Corner
     - ota1_ac
     - ota2_ac
     - int1_settle
     - thresholds
     - reference
     - ota1_noise
     - total
   * - tt
     - 4.4
     - 18.0
     - 27.3
     - 40.9
     - 0.4
     - 1.8
     - 92.9
   * - ss_cold
     - 30.8
     - 34.9
     - 29.1
     - 37.2
     - 0.4
     - 9.4
     - 141.7

With four decisions the thresholds took 56.8 s at tt. The set is over its 60 s at both corners,
and the thresholds alone take more than half of it.

What is still over
------------------

At reltol 1e-4 the offset sample is about 1.4 times its budget even without load (about 55 s)
and the decision bench about 1.4 to 1.7 times, because the cost is in the clock edges and a
decision needs two of them. The same decks at reltol 1e-3 ran as follows, side by side with the
1e-4 runs:

.. list-table:: Revised decks at reltol 1e-3 against 1e-4
   :header-rows: 1

   * - Run
     - CPU-seconds, 1e-3
     - CPU-seconds, 1e-4
     - Figures, 1e-3 against 1e-4
   * - quantizer_offset, ss_cold, samples 1 and 2
     - 42, 43 (9900 iterations)
     - 91, 87 (22300 iterations)
     - max_err_mv equal (5.5, 5.5); two thresholds of sample 2 one 1 mV step apart
   * - comparator_decision, ss_cold
     - 57.5
     - 132.3
     - margin 1.93 against 1.77 ns, thresholds equal
   * - comparator_decision, ff_hot
     - 51.8
     - 92.0
     - margin 1.37 against 1.36 ns, thresholds equal

The decision runs of this table used the clock generator before its early phases were gated, so
their 1e-4 times are higher than in the first table. Note that the decision margin at ss_cold
moves by 0.16 ns between the two tolerances, so a looser tolerance there is not free. The run
folders are ``build/signoff/quantizer_work.sim.BENCH`` and the hand copies in
``build/signoff/quantizer_work.hand``, all on the schematic.
