First OTA thermal noise over budget
===================================

The ``ota1_noise`` bench freezes the first integrator in p2, with the second stage's units as its
load, and runs ``.noise`` on the differential voltage between the sampling capacitors' top
plates. Only the
noise of the OTA's own devices counts. The thermal part is integrated from 4 Hz to 1 GHz and one
OSR-th of it (OSR 25.6) falls in band, because the capacitors sample it at the end of p2. The
flicker part is integrated from 4 Hz to 5 kHz. Both are estimates from ``.noise``, input-referred
1:1, and the limits are 12.6 uV and 14.1 uV (0.16e-9 V^2 and 0.2e-9 V^2 in the OTA1 lines of the
architecture's noise and SNDR budget).

Measuring the extracted OTA
---------------------------

The bench used to add up each OTA device's noise by its schematic instance name. With the OTA
extracted, its devices are numbered (``X0``, ``X1``, ...) and the first name that was not found
stopped ngspice with "argument out of range for divide". ngspice cannot list the vectors of a
plot, so a deck cannot find the devices by itself. The deck therefore writes the noise totals of
two sweeps into its run folder, ``noise_wide.raw`` (4 Hz to 1 GHz) and ``noise_band.raw`` (4 Hz to
5 kHz, a linear sweep because a decade sweep ends at 4.49 kHz). ``bench/noise_post.tcl`` then
takes every device under the OTA's instance, whatever its name, and sums its noise sources: the
flicker sources apart, every other source as thermal. You must give the bench
``post = "tclsh bench/noise_post.tcl xa"`` in the sign-off configuration, where ``xa`` is the
OTA's instance in the deck.

The script sums the sources and not the devices' totals, because ngspice integrates the totals
of the kit's OSDI devices wrongly. In the first extracted hand run at ss_hot, an input device's total
read 78.7 uV while its sources added up to 32.2 uV and its spectra agreed with the sources. The
sources of the whole circuit must add up to ngspice's total output noise within 1%, or the script
prints no figure. It also prints no figure when the log stops before the deck's last line, holds
an error, or a totals file is missing, cut short or not a number. The script's tests are in
``tests/test_noise_post.py``.

The script gives the old deck's figures on the schematic: 21.58 and 22.67 uV at ss_hot and ff_hot
against 21.61 and 22.70 uV from the old deck, in hand runs of both decks on the same netlist.

Cause
-----

With ota, cmfb and sc1 extracted, the thermal figure was 14.41 to 18.57 uV over the corners (16.6
at tt, 14.41 at ss_cold, 17.49 at ss_hot, 18.57 at ff_hot), and 17.73 to 22.67 uV with schematic
blocks. The extracted figure is lower, which the capacitance of the extracted wiring would
explain. That was not traced further.
The OTA's own share of the devices' thermal power, in the extracted runs:

==================================  ======  ======
devices                             ss_hot  ff_hot
==================================  ======  ======
input pair (XMIP, XMIN)             50.7%   50.8%
sinks (XMKP, XMKN)                  27.0%   27.4%
PMOS current sources (XMSP, XMSN)   15.4%   15.5%
cascode boosters                    5.4%    5.0%
cascodes (XMCP, XMCN, XMDP, XMDN)   1.4%    1.4%
tail, mirrors and cascode bias      0.1%    0.1%
==================================  ======  ======

The architecture's noise and SNDR budget estimates it as (4/3)(1+nf) kT beta/C_Leff/OSR. With the input pair's gm (70 uS at ss_hot
and 77 uS at ff_hot, schematic operating point), beta/C_Leff from the loop's crossover in the
integration state (2.42 and 2.95 MHz, extracted ``ota1_ac``) and nf = 0.97 from the table above,
it gives 10.5 and 11.0 uV. The runs give 17.5 and 18.6 uV, 2.8 times the power. The remaining
difference comes from two places:

- The input pair's channel noise is about twice (16/3)kT/gm. Its devices are long (2.5 um, for
  flicker) and run in moderate inversion, where the kit's PSP model gives more than the
  long-channel 2/3.
- The noise bandwidth is 4.9 MHz at ss_hot, 1.3 times beta gm/(4 C_Leff). Above 40 MHz a floor of
  1 to 3 nV/sqrt(Hz) is left at the top plates, mostly the input devices' induced gate noise,
  and it holds 18% of the power.

In a folded cascode at 1.08 V the sinks carry the input current and the branch current, and
neither they nor the current sources have headroom for degeneration or for a lower gm/I, so nf
stays near 1. The summing-node noise does not depend on gm either. Hand runs at ss_hot on copies of
the schematic run folders showed it: doubling the tail current to 16 uA gave 20.89 uV against
21.58 uV, halving the branch current gave 20.39 uV, while 1, 2 and 4 pF from each output to ground
gave 15.82, 13.34 and 10.74 uV. The load capacitance is therefore what moves the figure, and
settling is what limits it. In hand runs with 3 pF added to each output of the extracted OTA and
nothing else, ``int1_settle`` took 1.38 us at ss_hot, and with 4 pF 1.57 us, over the 1.5 us limit.

Fix
---

The OTA now has 1.5 pF across its outputs (two 0.75 pF cap_cmim, one each way, so both outputs
see the same plates), which loads the differential mode like 3 pF on each output and leaves the
common-mode loop as it was. Its tail current is doubled to 16 uA (XMT 128/4 um, eight fingers),
which restores the settling time. The sinks now carry 10 uA, and the tail keeps 0.24 V at ss_cold
(0.3 V before). The same cell serves both integrators, so OTA2 gets both changes too. The layout
draws the two capacitors in a row above the OTA's devices, and the common-mode loop's block moves
right to clear the OTA's wider row. The first integrator grows from 99,724 to 111,430 um^2.

One attempt was made. Figures with ota, cmfb and sc1 extracted come from a spec-only run of
``ota1_noise``, ``ota1_ac``, ``ota2_ac`` and ``int1_settle`` with the sign-off configuration's
cells, the schematic thermal figures from ``signoff sim`` of ``ota1_noise`` with ``--schematic``.
``int1_settling`` (integ1, extracted) comes from ``signoff run signoff/integ1.toml``, which
ended in SIGNOFF PASS with DRC clean and LVS matched:

=====================================  ===========  ===========  ===========  ===========
figure                                 tt           ss_cold      ss_hot       ff_hot
=====================================  ===========  ===========  ===========  ===========
thermal_uv, extracted (max 12.6)       10.25        8.88         10.63        11.56
thermal_uv, schematic                  11.06        9.64         11.44        12.53
flicker_uv, extracted (max 14.1)       11.21        10.37        12.68        11.80
ota1_gain, dB (min 60)                 80.93        79.63        77.62        81.52
ota1_pm, deg (min 60)                  86.52        86.87        86.85        86.21
ota1_cm_pm, deg (min 45)               85.12        82.11        84.12        86.17
ota2_pm, deg (min 60)                  88.56        88.66        88.65        88.70
ota2_cm_pm, deg (min 45)               76.19        71.60        74.33        77.49
int1_settling, integ1 extracted, us    0.954        1.040        1.148        0.868
OTA power from ``ota1_ac``, uW         36.1         29.5         30.6         42.6
=====================================  ===========  ===========  ===========  ===========

Before the change the same runs gave 24.6 uW of OTA power at tt, 0.74 us of settling at ss_hot
and 76.96 dB of gain at ss_hot. The schematic figure at ff_hot meets the limit by 0.6% only.

The loop's crossover in the integration state falls from 2.4 to 3.2 MHz to 1.7 to 2.2 MHz over
the corners. OTA2's falls from 3.0 to 3.8 MHz to 0.83 to 1.05 MHz (``ota2_ac`` hand runs with the
earlier extracted OTA put back), so OTA2 now settles about 3.5 times more slowly. No bench holds
OTA2's settling to a limit. One ``dc_tracking`` run at tt and 0 V with every block from the
schematic ran its 116 clocks with the new OTA: -0.0007 LSB, no DOUT error or desync, 241 points
a clock, and 84.3 uW for the whole modulator (61.2 uW before, limit 450 uW).
