Comparator strobe timing
========================

Three timings of the set-reset comparator were tried in the whole modulator.

- Strobing the latch only between the rise of ``lat`` and the rise of p2 (a second tail device on
  p2b) also strobed it in the gap after p2 fell, with the top plates just reset and no input. The
  balanced latch then regenerated from nothing every clock, and the modulator stopped with
  "timestep too small" at that gap. The second tail device was removed.
- Precharging the latch while p1d or p2d is high (tail devices on p1db and p2db) met the decision
  bench at tt, ss_cold, ss_hot and ff_hot (margins of 1.81, 3.36, 3.25 and 1.11 ns), because the
  top plates are then always reset and released with the latch precharged. In the modulator it
  also makes one decision on no input between the fall of p2d and the rise of p1d, and the runs
  at ss_cold +0.25 V and ss_hot -0.25 V stopped with "timestep too small" about 4.5 ns after a
  clock edge, at the 7th and 24th clock. It is not used.
- The latch kept in evaluation from the rise of ``lat`` until p1 rises, with the decision held
  through p2, met the decision bench at tt, ss_cold and ss_hot and missed at ff_hot (below).

The miss at ff_hot
------------------

At ff_hot no single comparator fails: the threshold search ends at its range at comparators 1,
2, 5, 6 and 7, and comparator 4 flips every clock. The precharge at the start of p1 lifts the
floating top plates by 0.55 V, to 1.54 V, above VDDA (1.32 V), and the 0.5/0.5 um reset PMOS then
leaks through its channel (4.3 nA early in p1). At comparator 7, 32 mV below its threshold, the
difference of the top plates decayed from -19.6 to -2.1 mV before the strobe, less than the
latch's memory of its last decision. Two changes were tried in schematic runs before the fix below.

.. list-table::
   :header-rows: 1

   * - Change
     - Decision margin, tt, ss_cold, ss_hot, ff_hot (ns)
     - quantizer_offset, ss_cold
     - Modulator at tt, 0 V, before the step guard
   * - Strobe devices above the input pair, buffered latch outputs, ratioed set-reset stage
       (32 MOS)
     - 2.01, 3.89, 3.70, 1.09
     - no search finished in the first two samples
     - ran 116 clocks, 227 points a clock
   * - Top-plate reset PMOS of 0.15/4 um, leaking 0.17 nA instead of 2.2 nA
     - 2.49, 4.61, 4.51, 1.48
     - 16.5 to 37.5 mV, 3 of 40 samples over 30 mV
     - stopped at clock 44.5, about 3 ns after a fall of the clock

Fix
---

Three changes together make the comparator decide at every corner.

- ``lat`` is high only while p1, p2 and the clock are all low, that is in the gap after p1
  falls (an OR3 and an inverter in ``spice/clockgen.spice``). The latch precharges as p2 rises,
  while the top plates are being reset, so the precharge no longer lifts floating top plates
  above VDDA in p1. The clock input keeps ``lat`` low in the gap after p2 falls.
- The bottom plates stay on the input whenever p2d is low, so no switch edge falls inside the
  decision. Their switches are 0.15/1 um NMOS and 0.3/1 um PMOS.
- A 37 fF capacitor from each bottom plate to VSS holds the plates against the strobe's kick,
  and the sampling capacitors shrink to 54 fF so that OTA2 still sees less than 100 fF a side.
  Before it, the kick pulled the bottom plates down by 0.25 to 0.43 V into switches whose hold
  differs with level, and the thresholds moved by up to 32 mV.

The top-plate reset switches are 0.15/4 um PMOS. The figures below come from the decision
bench (``signoff sim signoff/orcavel.toml comparator_decision``) on the schematic, without
mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision margin (ns)
     - Worst threshold error (mV)
   * - tt
     - 2.33
     - 2.3
   * - ss_cold
     - 4.35
     - 1.1
   * - ss_hot
     - 4.24
     - 1.3
   * - ff_hot
     - 1.42
     - 2.5
