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

That comparator is replaced. The new one ends in a set-reset stage, so thp and thn are always
complementary and every unit is on one reference, its switches run on the phases, and the logic
captures its decision as p2 rises. The DC-tracking runs check the rails and the DWA order clock by
clock (``dwa_rail_errors``, ``dwa_order_errors``).
