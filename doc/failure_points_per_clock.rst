Points per clock
================

The plan allows 150 accepted time points and 900 Newton iterations a clock in every run of the
whole modulator, with no step guard. The released circuit before this change took 303 to 339
points a clock in its sign-off run, 60 to 90 of them spent by the step guard of
``doc/failure_timestep.rst``.

Where the points fall
---------------------

Hand runs of 14 clocks at tt and 0 V were analysed from the saved time vector, counting the
accepted points in windows after each clock edge from clock 5 on. With the first delay-cell
clock generator at reltol 1e-3, 113 points fell within 20 ns of each edge and only about 45 in the
rest of the clock. Each edge set off one sequence: the delay chain of the phase that turns off
(2 ns with four delay cells), its driver and lag cell, the gap chain of the other phase, its
driver and lag, then the sampling and DAC switches and the latches. The step stayed near 50 ps
through the whole sequence, about one accepted point for each inverter that switched.

What cut them
-------------

.. list-table::
   :header-rows: 1

   * - Change
     - Points and iterations a clock (tt, 14 clocks)
   * - Clock generator of inverters into capacitors, with the step guard, reltol 1e-3
     - 314 and 1551
   * - Delay cells, both edges of each phase through the chain, no guard
     - 273 and 1608
   * - Each phase turns off at once and on after the chain (a NAND of the start gate and the
       chain's end)
     - 235 and 1362
   * - The same with the loop at reltol 3e-3 (``doc/failure_solver_tolerance.rst``)
     - 135 and 810

With the fast turn-off, the phase that ends switches about 0.3 ns after the clock edge, and the
chain that it leaves behind switches in the same window as the other side's gap chain rather
than before it. No set-reset output changed outside the decision window in any of these runs.

At ss_cold the same circuit took 145 to 149.5 points and 960 to 964 iterations a clock in the
DC-tracking runs of the sign-off run, with the loop at 3e-3. The gates are slower there, so the events of each edge spread over 6 to 10 ns and fewer
of them share a step. The iterations row stays open at ss_cold and ff_hot (up to 902).
