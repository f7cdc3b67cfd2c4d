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
0.5 um, so every node in it switches in well under 1 ns and no gate input ramps slowly. Each early
phase is driven from a NAND of its start gate and the end of its chain, so a phase turns off as
soon as the clock edge reaches it and only its turn-on waits on the chain. The delayed phases
follow p1b and p2b through the lag cell, and ``lat`` is one NAND3 of p1b, p2b and clkb and an
inv_4, so the strobe keeps its function (high only from the fall of p1 to the rise of p2).

The clockgen bench prints ``internal_edge_ns``, the slowest 10-90 percent edge over every net
between cells and the inner nodes of the delay cells and buffers. The figures below are from the
schematic (clockgen, with the drawn ota, cmfb and sc1 extracted in the load), one ``signoff sim``
run a corner. The decision margin is the comparator bench's ``decision_margin_ns`` with this
generator, in the deck at reltol 1e-4 before that bench moved to 1e-3. ``ff_cold_bcs`` is the
crossing at ff, 1.32 V, -40 C with fast passives of ``bench/crossings.toml``.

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
     - 1.800
     - 0.622
     - 0.457
     - 0.271
     - 1.01
     - not run
   * - ss_cold
     - 2.379
     - 0.847
     - 0.708
     - 0.341
     - 0.78
     - 1.82
   * - ss_hot
     - 2.742
     - 0.943
     - 0.759
     - 0.380
     - 0.81
     - not run
   * - ff_hot
     - 1.494
     - 0.498
     - 0.304
     - 0.291
     - 1.94
     - 1.37
   * - ff_cold_bcs
     - 1.218
     - 0.418
     - 0.271
     - 0.251
     - 1.30
     - 1.08

The narrowest gap is at ``ff_cold_bcs``, 1.218 ns against the 1 ns limit. With one cell fewer a
side it would be about 0.98 ns, because a cell takes about 0.24 ns there. The sign-off run's
figures of the four corners are in the README.

In the same eight-clock run at tt as above, with the chains driving the phases directly, the
largest change of any node in one accepted step was 0.90 V in a step of 72 ps (``gap1b``). The
fast nodes cost time points in that run of the generator alone, 279 accepted points a clock
against 213 for the capacitor design. In the whole modulator without the step guard the fast
turn-off more than made up for it (``doc/failure_points_per_clock.rst``).

In both runs one clock edge of the eight was not resolved at all. The pin edge at 15.825 us lies
on the grid of the quarter-clock largest step, and ngspice crossed it in one step of 8.8 ns
(capacitor design) and 8.6 ns (delay cells), with p2 falling and p1 rising inside that step. The
modulator benches also use a quarter clock as the largest step, and they check DOUT, the DAC
selection and the latches clock by clock, so an edge skipped there shows in their figures.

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
