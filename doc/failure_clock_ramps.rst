Slow ramps in the clock generator
=================================

The first clock generator made its non-overlap gap and its p1-to-p1d lag with inv_1 stages
driving 0.29 pF and 0.12 pF of cap_cmim. The capacitor nodes ramped slowly, and the inverter after
each one switched in a few tens of picoseconds once its input crossed the threshold. ngspice grows
the time step along a smooth ramp and then takes one long step across the snap that follows.

What went wrong
---------------

A hand run of the clock generator alone (schematic, deck not kept in the project) shows the
pattern. It drives the comparator bench's lumped
phase loads, with 0.5 ns edges on the pin through 1 kOhm, Gear at reltol 1e-3 with ``xtrtol=7``
(the sign-off options) and a largest step of a quarter clock, for eight clocks at tt. The
capacitor nodes ``m1``, ``m2``, ``k1`` and ``k2`` took 1.8 to 2.0 ns from 10 to 90 percent, and
the sharpened node ``a2`` moved 1.0 V in a single step of 208 ps (``e2`` 0.58 V in one step of
438 ps). At ss_cold the ramps take 2.1 to 3.0 ns.

In the whole modulator, with the step guard of ``doc/failure_timestep.rst`` removed, such a step
lets set-reset comparator outputs flip while ``lat`` is low: the design review records 20 flips in
clocks 4 to 7 of a 14-clock run at tt, then "timestep too small" at clock 8. The guard's
breakpoints hide the snap but cost half the time points of a modulator run.

The fix
-------

The gap and the lag are now made of the kit's delay cells (``sg13g2_dlygate4sd3_1``), four a side
for the gap and one a side for the lag. Each cell is four inverters, the inner two with L =
0.5 um, so every node in it switches in well under 1 ns and no gate input ramps slowly. The
delayed phases are taken from the early phase through the lag cell, and ``lat`` is one NAND3 of
p1b, p2b and clkb and an inv_4, so the strobe keeps its function (high only from the fall of p1
to the rise of p2). The generator has 124 MOS.

The clockgen bench prints ``internal_edge_ns``, the slowest 10-90 percent edge over every net
between cells and the inner nodes of the delay cells and buffers. The figures below are from the
schematic (clockgen, with the drawn ota, cmfb and sc1 extracted in the load), one run a corner
in ``build/signoff/clock_work.sim.clockgen.CORNER``. The decision margin is the comparator
bench's ``decision_margin_ns`` with this generator
(``build/signoff/clock_work.sim.comparator_decision*``). The last three rows are the crossings of
``bench/crossings.toml``.

.. list-table:: Clock generator with delay cells
   :header-rows: 1

   * - Corner
     - Gap (ns)
     - Lag (ns)
     - Phase edge (ns)
     - Internal edge (ns)
     - Power (uW)
     - Decision margin (ns)
   * - tt
     - 1.678
     - 0.590
     - 0.462
     - 0.273
     - 0.99
     - 1.51
   * - ss_cold
     - 2.223
     - 0.818
     - 0.714
     - 0.342
     - 0.77
     - 1.77
   * - ss_hot
     - 2.579
     - 0.904
     - 0.765
     - 0.384
     - 0.79
     - 2.24
   * - ff_hot
     - 1.399
     - 0.491
     - 0.311
     - 0.292
     - 1.89
     - 1.36
   * - ss_cold_bcs
     - 2.177
     - 0.831
     - 0.607
     - 0.342
     - 0.70
     - 1.75
   * - ff_hot_wcs
     - 1.860
     - 0.649
     - 0.479
     - 0.295
     - 1.23
     - 1.68
   * - ff_cold_bcs
     - 1.127
     - 0.408
     - 0.276
     - 0.250
     - 1.28
     - 1.06

The narrowest gap is at ff, 1.32 V, -40 C with fast passives (``ff_cold_bcs``), 1.127 ns against
the 1 ns limit. With one cell fewer a side it would be about 0.9 ns, because a cell takes about
0.24 ns there.

In the same eight-clock run at tt as above, the largest change of any node in one accepted step
is now 0.90 V in a step of 72 ps (``gap1b``). Note that the fast nodes cost time points: the
generator alone took 279 accepted points a clock against 213 for the capacitor design. Whether
the modulator gains overall without its step guard has not been measured here.

In both runs one clock edge of the eight was not resolved at all. The pin edge at 15.825 us lies
on the grid of the quarter-clock largest step, and ngspice crossed it in one step of 8.8 ns
(capacitor design) and 8.6 ns (delay cells), with p2 falling and p1 rising inside that step. The
modulator benches also use a quarter clock as the largest step.

Slow clock edges at the pin
---------------------------

A fast chain behind the pin brings its own hazard. On a slow pin edge ngspice doubles the step
(0.39, 0.77, then about 1.6 ns on a 5 ns edge) and tries to cross the first inverter's switching
in one step. Within so long a step the small node capacitances hardly count, so Newton must solve
the whole chain, with the cross-coupled start gates and, in the comparator bench, the seven
latches, almost as a DC problem. It failed, and every retry from the failed iterate failed too. The comparator bench
(5 ns clock edges) stopped at ff_hot with "timestep too small" at the 8th clock edge with an
inv_1 on the pin, at the 13th with an inv_4 and at the 17th with an inv_8 (hand runs of the
bench's deck). The capacitors of the first design stopped the chain within a few gates, so the
same step converged there.

The pin now drives one inv_16 (about 40 fF, 40 ps behind the 1 kOhm). Its gate charge changes
as its channels form, which bends the pin's edge early enough that the step control keeps the
steps at 0.18 to 0.38 ns through the switching (the generator alone at ff_hot, 5 ns edges). The
comparator bench then runs through at every corner and crossing. Copies of that bench with
0.5 ns and 2 ns clock edges also ran through at ff_hot, with the same margin of 1.36 ns.
