Solver tolerance of the modulator runs
======================================

The modulator benches (``dc_tracking`` and ``recovery``) power up at the sign-off's reltol of
1e-3 and run the loop at 3e-3 from the third clock on, before reset falls. The looser tolerance
roughly halves the time points and Newton iterations of a run. This note gives what it costs in
accuracy, against runs at reltol 1e-4.

Runs compared
-------------

Each pair is one 116-clock record at +0.25 V, the DC-tracking bench's input, run by hand from
the sign-off deck with the released circuit: the clock generator with delay cells and the reset
hold of the common-mode loop, ``ota``, ``cmfb`` and ``sc1`` extracted. Two details of the hand
decks differ from the released netlist: the pin's inverter was an inv_1 rather than an inv_16, and
the three reset switches of ``cmfb`` were placed in the parent deck beside the extracted cell.
Both runs of a pair use the same netlist. The differential states of both integrators are taken
3 ns before the end of each p2 and the code 1.2 clocks after the start of its clock.

.. list-table::
   :header-rows: 1

   * - Corner
     - First clock whose code differs
     - Largest state difference before it
     - Mean code of the 96 clocks, 1e-4 and 3e-3
     - Accepted points, 1e-4 and 3e-3
   * - tt
     - 5, the first decision after reset
     - V1 0.000 mV, V2 0.18 mV
     - 5.69792 and 5.69792
     - 72774 and 16567
   * - ss_cold
     - 49
     - V1 0.15 mV, V2 5.1 mV
     - 5.69792 and 5.69792
     - 74581 and 17248

The mean codes agree exactly at both corners, within the 0.02 LSB that the design review asks for.
The states do not meet its 1 mV limit at ss_cold. There the second integrator's state moves away
from the 1e-4 run by about 0.1 mV a clock while every code still agrees, and passes 1 mV at clock
24. The first integrator stays within 0.15 mV, so the difference is a small error in each charge
transfer of the second integrator that nothing corrects until a decision changes. The mean code
does not depend on it, which is why the DC rows are unaffected, but a record that depends on the
exact code sequence (a sine record for the model's dynamics) must not take this tolerance on
trust. The unmet state limit stays on ``signoff/pending``.

Tolerances that were tried
--------------------------

.. list-table::
   :header-rows: 1

   * - reltol of the loop
     - Result (hand runs of 14 clocks, delay-cell clock generator)
   * - 1e-3
     - 235 points and 1362 iterations a clock at tt, 226 and 1282 at ss_cold
   * - 2e-3
     - 166 points and 962 iterations a clock at tt
   * - 3e-3
     - 135 points and 810 iterations a clock at tt, 148 and 1044 at ss_cold
   * - 4e-3
     - stopped with "timestep too small" at the fall of the clock in clock 6 at tt

Power-up at 1e-3
----------------

With 3e-3 or 4e-3 from the start, six hand runs at ss_cold stopped in the first clock, with and
without the reset hold of the common-mode loop: during the supply ramp (28 ns), as the bias
settled (0.7 us) and as both OTAs' outputs reached the rail (1.05 to 1.13 us, see
``doc/failure_startup_rail.rst``). Each stop follows a run of long
steps on a smooth ramp that ends in a sharp bend. The benches therefore stop the transient after
three clocks (11.7 us), set reltol to 3e-3 and resume. With that, the 14-clock and the 116-clock runs at ss_cold went through.
