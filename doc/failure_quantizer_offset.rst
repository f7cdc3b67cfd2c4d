Quantizer thresholds at ss_cold
===============================

The quantizer's seven comparators take their thresholds from the ladder taps, which the bottom
plates sample in p2. The specification holds every untrimmed threshold within 30 mV of ideal over
40 mismatch samples at 1.08 V, slow and -40 C, and the plan allows an offset sigma of 6 mV at the
quantizer input. The figures below come from the schematic, in runs of the ``quantizer_offset``
and ``comparator_decision`` benches. The offset bench then found each threshold to 1 mV in 7 clocks, and
its 40 samples took 603 s on two cores. It now takes 6 decisions over +-32 mV
(``doc/failure_quantizer_bench_cost.rst``).

Result before the fix
---------------------

A ``signoff run`` of ``quantizer_offset`` with a variant of ``spice/comparator.spice`` whose
top-plate reset switches are 0.15/4 um (the latch otherwise as released) gave a worst error of
16.5 to 37.5 mV over the 40 samples. Samples 23, 24 and 34 exceed 30 mV (36.5, 37.5 and 34.5 mV), so the
row is not met. The released comparator gave 13.5 to 37.5 mV in the previous sign-off run, also with 3 samples
over 30 mV.

.. list-table:: Threshold errors over the 40 samples, ss_cold, schematic
   :header-rows: 1

   * - Comparator
     - Ideal threshold (mV)
     - Mean error (mV)
     - Sigma (mV)
     - Range (mV)
   * - 1
     - -300
     - -16.8
     - 9.0
     - -37.5 to -0.5
   * - 2
     - -200
     - -12.1
     - 6.8
     - -27.5 to 2.5
   * - 3
     - -100
     - -5.6
     - 7.8
     - -21.5 to 13.5
   * - 4
     - 0
     - 0.6
     - 7.1
     - -10.5 to 17.5
   * - 5
     - 100
     - 5.0
     - 7.2
     - -10.5 to 21.5
   * - 6
     - 200
     - 12.5
     - 7.0
     - -5.5 to 26.5
   * - 7
     - 300
     - 18.6
     - 5.6
     - 9.5 to 29.5

Two faults add up. The thresholds are spread about 6 % wider than ideal, 17 to 19 mV at the outer
comparators, and the random part has a sigma of 5.6 to 9.0 mV, above the 6 mV that the plan
allows. With no systematic error, a sigma of 7 mV would leave about one chance in 200 that one of
the 280 thresholds exceeds 30 mV.

Why the thresholds spread
-------------------------

The spread is an expansion, not a compression: without mismatch and with the 0.15/4 um reset
switch, the decision bench finds the thresholds at -15.3, -10.7, -5.3, -1.3, +5.3, +10.7 and +15.3 mV from ideal at ss_cold, in
proportion to the threshold. It comes from the input switches, which are still closed while the
latch decides. At ss_cold p1d falls 1.2 ns after ``lat`` and the latch needs 1.25 ns. As the
strobe discharges the tail and drain nodes, both top plates fall by about 0.4 V, and both bottom
plates follow through their transmission gates toward the source. The two gates sit at
different levels, 0.75 V and 0.45 V at the threshold of comparator 7, where the 0.5/1 um NMOS and
1/1 um PMOS gate has about 31 and 20 kOhm. The bottom plates therefore move apart: in one clock of
comparator 7 at 14 mV above its threshold, the positive bottom plate fell 0.29 V and the negative
0.165 V, the difference of the top plates turned from +11.9 mV to -73 mV, and the latch decided
below. The gates then open during the decision, and their channel charge, which differs between
the two sides by the threshold, lands on the bottom plates as well.

Both effects scale with the switches, and they move the thresholds the other way at the fast
corner. With the released input switches the thresholds are 2.8 % too narrow at tt, 1.6 % too wide at
ss_hot and 7.6 % too narrow at ff_hot. Other switch sizes were tried with the 0.15/4 um reset
switch, each without mismatch. An error is positive where the thresholds are spread wider than
ideal.

.. list-table:: Worst nominal threshold error against input switch size
   :header-rows: 1

   * - Input and tap switches (NMOS, PMOS, W/L in um)
     - ss_cold (mV)
     - ff_hot (mV)
   * - 0.5/1, 1/1 (in use)
     - +15.8
     - -22.8
   * - 0.5/1, 1.3/1
     - +10.7
     - beyond the 32 mV search range
   * - 0.5/1, 1.5/1
     - +5.3
     - beyond the search range
   * - 0.5/1, 2/1
     - -5.3
     - beyond the search range
   * - 0.5/0.5, 1/0.5
     - beyond the search range
     - +8.6
   * - 0.5/0.5, 1.5/0.5
     - +27.7
     - beyond the search range
   * - 0.15/0.13, 0.15/0.13
     - beyond the search range
     - beyond the search range

No size keeps both corners small. Minimum switches leave the bottom plates floating during the
decision, and the kick of the latch then reaches the top plates through no more than their own
parasitics. An input pair of half the area (4/0.5 um) left the error at ss_cold at 15.7 mV.

A variant whose strobe devices sit above the input pair, with buffered latch outputs and a
ratioed set-reset stage (32 MOS), so that its input pair never moves the top plates, found every nominal threshold within 1 mV at tt, ss_cold and ss_hot and
within 3.9 mV at ff_hot. It failed on mismatch, because its strobe and cross-coupled devices
steer the decision more than its input pair does.

Fix
---

The comparator now keeps its bottom plates on the input through the decision and holds them with
a 37 fF capacitor each, and its latch precharges from the rise of p2 (see the note on comparator
strobe timing). Without mismatch every threshold is within 2.5 mV of ideal at tt, ss_cold, ss_hot
and ff_hot. A run of the 40 samples at ss_cold (``signoff sim signoff/orcavel.toml
quantizer_offset --corner ss_cold --samples 40``, schematic) gave a worst error of 4.5 to 13.5 mV
a sample, so the row is met. The sigma of one threshold is 4.5 to 5.6 mV, inside the 6 mV of the
plan.
