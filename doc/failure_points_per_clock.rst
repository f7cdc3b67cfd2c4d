Points per clock over the budget
================================

The plan allows 150 accepted time points a clock in ``dc_tracking``, so that one 116-clock run
costs about 5 CPU-minutes. It is not met. About 85% of the points fall within 10 ns of the two
clock edges, where the clock generator, seven latches, the logic's bridges and 28 DAC switches
each restart the step control.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Points per clock
     - Run
   * - 1
     - Shared DAC drivers, set-reset comparators and a clock generator of inverters into
       capacitors in place of delay cells (review rows L3 and L10)
     - 330 before, 219 to 245 after, but 9 of 12 runs stopped
     - sign-off run of the previous release
   * - 2
     - Clock and reset edges of 0.5 ns, one breakpoint for the end and start of each period
     - 219 to 245, same runs
     - sign-off run of the previous release
   * - 3
     - Step guard placed after the falls of the clock only, instead of after both edges
     - 351 to 371 with both edges, 309 to 332 with the falls only
     - DC-tracking runs of the scratch configuration, 2 ns logic delay

The guard of ``doc/failure_timestep.rst`` is what lets every run finish, and it costs 60 to 90
points a clock. The row stays open with 303 points a clock as its best figure, in the sign-off
run of the circuit with the comparator strobed only in the gap after p1. Fewer points need fewer separate events per edge, for example a clock generator
whose phases switch together with the latches, which is a change of the clock generator and the
comparator timing together.
