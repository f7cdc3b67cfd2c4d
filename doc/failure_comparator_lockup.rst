Comparator locked undecided
===========================

In the first runs of the whole modulator at tt and 0 V input, the output code stayed at 3 in every
clock. At ss_cold and 0 V it stayed at 4, and at tt and +-0.25 V some clocks left a unit on neither
reference. The DC-tracking bench showed it as ``dwa_rail_errors``, clocks in which a unit's two
select rails were equal.

The cause is the decision gating in ``comparator``. Its top-plate reset and tap switches wait for
thp or thn, and its input switches stay closed until the latch decides. Comparator 4 compares V2
against the same tap on both sides, and V2 sits at 0 V at the start and in the idle pattern. A
latch that does not decide in one clock gets no reset and no taps, so it samples the same zero
difference again and stays undecided. Floating top plates can also drift until the latch stops
working.

The top-plate reset now also closes at p2d when the latch is still undecided, so the top plates
are refreshed in every clock. The input and tap switches still follow the decision, and the
lock-up at ss_cold and 0 V remains in the latest sign-off run. The DC-tracking row at that point
and the DWA order row stay on the list of open items until the gating has a bounded fallback for
the input and tap switches too.
