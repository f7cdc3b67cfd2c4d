Operating point of the whole modulator
======================================

The first run of ``dc_tracking`` found no operating point. Gmin and source stepping failed, and
the transient fallback stopped with NaN on most nodes. The cause is the circuit itself: the
comparator latches, the clock generator's gated phases and the floating top plates have no unique
DC state, and the kit's PSP models do not converge from an all-zero guess.

The benches of the whole modulator and of the first integrator now start as the part powers up.
Both supplies ramp from 0 V in 50 ns with RST high, and the transient starts from zero with
``uic``. The four reset clocks then settle the references, the bias and both integrators before
the loop is released, so the measured clocks do not depend on the start.
