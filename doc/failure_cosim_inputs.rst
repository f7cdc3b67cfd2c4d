Selections that did not follow the comparators
==============================================

With the first set-reset comparator the modulator ran, but in 15 of 20 checked clocks at tt the
units put on VREFP did not match DOUT, and the selection lines were not a rotation of the
thermometer (``dout_errors`` and ``dwa_order_errors`` of ``bench/sdm_checks.spice``). ngspice
printed no desync message.

The thermometer bits themselves were right. While a latch regenerates, both of its outputs dip,
so the set-reset stage that follows makes a short pulse on thp and thn before it settles. Each
pulse is two input events for d_cosim within a fraction of a nanosecond. d_cosim cannot undo a
time step: when the logic answers the first event and the step has to be cut, the events that
were queued after it are dropped, and the logic keeps the pulse's level. The combinational path
from thp to the selection made every pulse an answer.

The logic now captures thp and thn on the rising edge of p2, when every comparator has committed
(the ``comparator_decision`` row), and rotates the captured bits. Pulses before p2 reach no
output, so d_cosim has nothing to answer and no step to cut. The selection arrives about 0.6 ns
after p2 rises, near the rise of p2d. A unit that moves after p2d moves once, and its charge
settles within p2.

The logic's delay in d_cosim is 0.5 ns. Runs with 0.1 ns and 1 ns stopped at the 10th and
13th clock edge, but those stops came from the clock source's breakpoints (see the breakpoint
note), so they say nothing about the delay.
