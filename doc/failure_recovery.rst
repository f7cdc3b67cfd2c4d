Recovery runs stopped at the end of an OTA slew
===============================================

The recovery testbench holds RST for four clocks at 0 V, applies a 0.5 V differential overload
from clock 36 to clock 48 and then 0.25 V until clock 82. It reports how many clocks pass after
the release of reset and after the input's return before both integrator states stay within the
ideal loop's peaks (0.41 V and 0.48 V differential), and it checks DOUT clock by clock.

The stop
--------

With the previous comparator, the ss_cold run stopped with "timestep too small" at 25.6 clocks,
0.39 us after a fall of the clock. After the comparator and its strobe changed, the bench first
ran through at both corners. Once the overload had been moved to clock 36 (see the windows below),
the tt run stopped at 62.6 clocks, 0.40 us after a fall of the clock and 14 clocks after the
input's return. Both stops lie far outside the step guard described in "Timestep too small at
clock edges" (section "Failed steps across the clock generator's snap").

The cause
---------

Runs that saved every node from the clock fall before each stop show the same state in both. In
p2 the second OTA slews. Its input pair puts more current into one folding node than the 10 uA
sink of that node takes, so the node rises to about 0.75 V and the cascode booster drives the
cascode gate to 0 V. The rising output is then pulled up by its 2 uA PMOS branch alone, and the
slew lasts about 0.4 us. When the input pair returns to its linear range, the folding node falls
back to 0.15 V and the booster output leaves its rail. ngspice crossed the slew with steps of 50
to 120 ns, and the step attempted just after the exit began failed to converge. As at the clock
snap, every retry then failed down to 1e-18 s, because the PSP devices are evaluated from the
failed iterate. Raising the Newton iterations from 10 to 100 left the stop at the same point.

Breakpoints placed in the failing clock alone separate the step from the state. With breakpoints
every 20 ns or every 100 ns from 0.1 us after the fall, which keep the steps across the exit to at
most 9 and 46 ns, the run passed the exit. The booster output then rose from 0 to 0.42 V in about
80 ns without a sharp edge.

The cure
--------

The testbench limits the transient step to 20 ns, so that no step spans a slew exit, wherever
in p2 it falls. Every tolerance is unchanged. The limit raises the accepted time points from about
330 to about 490 a clock, and the ss_cold run's CPU time from 8.0 to 8.7 minutes. The same limit
let the previous comparator's ss_cold run, which had stopped at 25.6 clocks, finish with the
figures given below.

You would remove the cause in the circuit with folding-node sinks that carry more than the tail
current, so that the booster never rails. Both integrators use the same OTA, so that changes the
first OTA's noise, power and drawn layout as well, and it has not been done. Note that the same exit can occur in the other whole-modulator
benches, which keep the longer step.

The windows of the testbench
----------------------------

Before this change the overload started at clock 24, so the reset figure could not exceed 19
clocks against its limit of 32, and a loop that never settled would have passed. The reset
count also started one clock later than the overload count. Each window now starts in the
clock where reset falls (clock 4) or the input returns (clock 48) and spans 32 clocks. When the
states are still outside the envelope in the last clock of a window, the testbench prints no
figure for it, and the row fails.

Results
-------

The figures come from ``signoff sim signoff/orcavel.toml recovery --corner tt`` and
``--corner ss_cold`` with the 20 ns step limit. The first integrator's OTA, CMFB and switched
capacitors are simulated from the extracted layout, and every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - reset_clocks
     - overload_clocks
     - dout_errors
     - cosim_desyncs
     - points_per_clock
   * - tt
     - 0
     - 13
     - 0
     - 0
     - 479
   * - ss_cold
     - 0
     - 13
     - 0
     - 0
     - 496

Limits are 32 clocks for both recovery figures and 0 for both counts. Each run checked DOUT in
77 clocks. Without the step limit, the ss_cold run gave the same four figures at 331 points a
clock.
