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
  through p2, is the design in ``spice/comparator.spice``. Its decision bench misses at ff_hot
  and ss_cold (see ``signoff/pending``), so the next change is a latch whose strobe ends before
  the top plates are reset and that never regenerates from a balanced start.
