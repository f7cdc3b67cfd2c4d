Cost of the amplifier and settling benches
==========================================

The loop model runs ``ota1_ac``, ``ota2_ac``, ``ota1_noise`` and ``int1_settle`` for every parameter
set, and each of them must stay within 60 CPU-seconds at every corner. On the extracted first
integrator (``ota``, ``cmfb`` and ``sc1`` drawn, the other cells schematic) the AC benches took 130
to 180 s and the settling bench 117 to 149 s. The noise bench took 7 to 11 s and was never over.

Amplifier benches
-----------------

``ota1_ac`` and ``ota2_ac`` first ran six clocks of a clocked copy of the integrator at reltol 1e-4
to find the settled ``cmc``, the output common mode and the power. That transient took 50 s of the
130 s of ``ota1_ac`` at tt. The clocked copy then stayed in the netlist, so the frozen integrator's
operating point was solved with twice its devices, and ngspice solves it again for every AC
analysis. Each of these ten operating points needed dynamic gmin stepping, about 1400 Newton
iterations each.

The benches now hold only the frozen integrator. ``cmc`` is servoed to the level that the clocked
CMFB settles to (see ``failure_ota_bench_servos.rst``), the operating point starts from nodesets
near the settled levels, and at tt and ff_hot it converges in about 45 iterations. The transients'
output common mode agreed with this level within 0.6 mV at tt, ss_cold and ss_hot. At ff_hot the
clocked CMFB settled 0.95 mV (``ota1_ac``) and 1.65 mV (``ota2_ac``) below it. Power is taken from
the operating point in p2, because the amplifier and the bias draw their supply current through
current sources and dividers. It agreed with the transients' average within 0.1 uW (0.3%).

``ota2_ac`` gave every node 1 TOhm to ground (``rshunt``), because the comparators' top plates float
in the frozen p1 state. With it, every operating point took about 750 iterations, against 90 without
it. The option is now set only before the p1 state, where it is needed.

Settling bench
--------------

``int1_settle`` took 894 accepted time points a clock at reltol 1e-4, and two thirds of them fell
within 20 ns of the two clock edges, where the clock generator's delay cells switch. The second
integrator's amplifier and CMFB, which V1 never reaches in p2, added a quarter of the cost.

Looser integration was tried and rejected. At reltol 1e-3 the run halved, but t_settle came out 0.4%
to 1.3% shorter than at 1e-4 at every corner (1.010 against 1.023 us at ss_cold), because the step
error at that tolerance is the size of the 0.4 mV settling band.

The bench now loads V1 with ``sc2`` alone, its summing nodes and outputs held, and drives the phases
from sources through 1 kOhm with the clock generator's typical timing. Against the former bench the
settling time moved by 0.11% at most at every corner, in both directions.

Results
-------

The table gives the CPU time of ngspice alone on each run's deck (``/usr/bin/time``), on this
machine while other simulations shared it. The runs were ``signoff sim`` of each bench at the four
corners on a copy of ``signoff/orcavel.toml`` and of ``signoff/integ1.toml``, and the former decks
were run on the same netlists.

=============================  ===========  ===========  ===========  ===========
bench, CPU s before / after    tt           ss_cold      ss_hot       ff_hot
=============================  ===========  ===========  ===========  ===========
``ota1_ac``                    130 / 3.7    179 / 42.7   162 / 26.7   159 / 5.8
``ota2_ac``                    232 / 24.3   259 / 41.1   235 / 28.3   232 / 5.1
``ota1_noise``                 7.4 / 1.5    9.9 / 7.9    9.4 / 3.9    10.8 / 1.9
``int1_settle``                117 / 35.4   133 / 38.2   137 / 37.0   149 / 35.2
``int1_settle``, flat integ1   127 / 33.0   155 / 41.4   119 / 36.5   112 / 35.6
=============================  ===========  ===========  ===========  ===========

At ss_cold and ss_hot every operating point of the amplifier benches still needs dynamic gmin
stepping, about 870 iterations each, and these take most of the time left. Nodesets did not cure it
reliably. Converged levels set as nodesets gave 63 iterations in one run and 867 in another that
differed by 2 mV. The older gmin stepping of ngspice (``gminsteps=5``) took 185 iterations, but it
failed with ``gminsteps=10``, so the benches keep the default.
