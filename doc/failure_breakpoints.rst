Clock breakpoints a rounding error apart
========================================

After the set-reset comparators went in, most 116-clock runs of ``dc_tracking`` stopped with
"timestep too small" at exactly the 10th rising clock edge (39.0625 us), at every corner and
input, and others at the 13th or 15th. Reltol 1e-4, backward Euler, KLU, a stricter pivot
threshold, ``minbreak`` and a smaller maximum step each moved the stop or delayed it but did not
remove it. Shifting the clock by 1.234 ns moved the stop by exactly as much, so it was tied to the
clock source's breakpoint, not to the circuit.

The pulse source puts a breakpoint at the end of each period and one at the start of the next.
With a period of 3.90625 us, which has no exact binary value, the two are computed by different
sums and differ by a rounding error of about 7e-21 s at some clocks (the 10th, 14th, 19th and
others). ngspice then needs a step shorter than its minimum to pass from one to the other.

The modulator benches now take the period as 4294967 x 2^-40 s, 0.07 ppm from 1/256 kHz, which
is exact in binary, so both sums give the same breakpoint. The same run at tt and 0 V that
stopped at 39 us went on past 350 us. A rarer stop remains, about 4 ns after a falling clock
edge, where the comparators decide: one run at ss_cold and +0.25 V stopped at the 95th clock.
