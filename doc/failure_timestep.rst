Timestep too small at clock edges
=================================

Runs of the whole modulator stopped with "timestep too small" about 0.6 ns after a clock edge,
when the first clock inverter switches and p1 or p2 falls. The node named was ``vinp``, an inner
node of a delay cell, or none ("cause unrecorded") once the logic bridges were in the deck. A
bench with only ``sc1`` and ``clockgen`` stopped at the same place in two seconds, so it served to
sort the causes:

- With ideal clock phases, or with the clock pin driven by edges of 0.5 ns or of 10 ns, the bench
  ran through. With 2 ns edges through 1 kOhm it stopped.
- Trapezoidal integration at reltol 1e-3 and 2e-4, and Gear at 1e-3 with 2 ns edges, stopped
  somewhere in the first 60 clocks of the modulator. Gmin, rshunt, KLU and a looser vntol did not
  help.
- The comparator outputs pass through the adc_bridge models into the logic. With one threshold at
  half the supply, a slow edge can cross it back and forth during the Newton iterations.

The fix is in three parts. The benches drive CLK and RST through 1 kOhm with 0.5 ns edges, still
real edges for an on-chip clock. The input bridges of the logic have hysteresis (0.3 and 0.7 of
the supply), and d_cosim keeps an input's last level while it lies between them. The sign-off
configuration runs the benches with Gear integration at reltol 1e-3, and ``xtrtol=7`` keeps trtol at 7, because ngspice
otherwise drops it to 1 when a deck holds XSPICE bridges.

The revised modulator (set-reset comparators, shared DAC drivers, the leaner clock generator)
was run once more with 2 ns edges on CLK. At +0.25 V it stopped at the 10th clock edge at tt,
ss_cold and ff_hot alike, and without the logic bridges it stopped at "vinp" at the same edge.
With 0.5 ns edges the same run at tt finished its 116 clocks, so the benches keep 0.5 ns.

Failed steps across the clock generator's snap
----------------------------------------------

With every block in place, 9 of the 12 DC-tracking runs still stopped, always between 1.5 and
2.5 ns after a fall of the clock, and always at the same state of the clock generator: the
gap inverter's input ramping slowly on its capacitor, and the sharpening inverter, the p1 drivers
and ``lat`` (seven latches regenerating) about to snap. Runs saved from 20 ns before the stop
showed why:

- ngspice grows the step on the slow ramp (0.36, 0.59, 0.64 ns) and then tries one step across
  the snap. Newton fails, as it should.
- Every retry then fails too, down to 1e-18 s, with "cause unrecorded" or "trouble with node
  vinp". The accepted point itself is sound: a breakpoint placed 0.04 ns after it let the same
  run continue. The PSP devices are compiled Verilog-A, which ngspice evaluates from the last
  Newton iterate with no prediction from the accepted points, so every retry starts from the
  failed iterate.
- More Newton iterations (3 to 500), KLU, a tighter pivot tolerance, a series resistance of 0
  or 55 mOhm in cap_cmim and 20 fF to 2 pF on the input pins did not cure it; 2 pF on the
  input pins only moved the stop.

The benches now place breakpoints every 0.2 ns from 1.0 to 4.8 ns after each fall of the clock
(``bench/sdm_fixture.spice``), so no step spans the snap. A spacing of 0.5 ns from 1.9 ns still
stopped the ff_hot run at +0.25 V, whose snap comes at 1.6 ns. With the guard, every DC-tracking
run of the sign-off configuration finished. The guard costs accepted time points (see
``doc/failure_points_per_clock.rst``).

The recovery runs also stopped, 0.4 us after a fall of the clock and outside the guard's window,
at the end of an OTA slew. That stop has its own cure, described in ``doc/failure_recovery.rst``.

Guard removed
-------------

The step guard is gone from every bench. The clock generator now makes its delays with delay
cells whose internal nodes all switch within 0.4 ns (``doc/failure_clock_ramps.rst``), so no gate
waits on a slow ramp and the step never grows across a snap. Every modulator run counts the
set-reset output changes outside the decision window (``latch_flips``), which would show a step
that jumps a latch. The recovery bench's 20 ns largest step is gone too, and its runs share the
DC-tracking bench's quarter-clock largest step.
