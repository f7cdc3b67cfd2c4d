# Orcavel

Orcavel is a second-order, 3-bit switched-capacitor delta-sigma modulator in IHP SG13G2 for the
digital diagnostics monitor of an optical-transceiver chip. It converts slow signals (temperature,
supply, laser bias, optical power) in a 5 kHz band at a 256 kHz clock from 1.2 V. Data weighted
averaging (DWA) on chip rotates the seven feedback DAC units, so their mismatch is shaped to first
order instead of entering at the input.

## Block diagram

```
 VINP/VINN -1k-> [sc1: 7+7 units, Ci1] -> [ota + cmfb] -- V1 --> [sc2 + ota + cmfb] -- V2 --+
                   ^ 28 switch gates                                ^ the same 28 gates     |
                   +------------- [dac_driver: sel AND p2d] --------+                       v
                                          ^ selp/seln[6:0]                           [quantizer:
                          [DWA logic, d_cosim] <------------ thp/thn[6:0] ------ ladder + 7 comparators]
                           captures thp/thn as p2 rises; pointer, DOUT[2:0]
 CLK -> [clockgen] -> p1 p1d p2 p2d lat and complements to every switch, latch and the logic
 IBIAS -> [bias] -> OTA currents, VCMO, VCMI, VCML, vbcm
```

The loop is a cascade of delaying integrators with distributed feedback, NTF = (1 - z^-1)^2.
Each integrator samples on its own seven units per side, which also carry the DAC charge. Full
scale is +-0.4 V differential and one LSB is 0.8/7 V, so the ideal mean code is 3.5 + vin/LSB.
Each comparator ends in a set-reset stage, so thp and thn are always complementary. The logic
captures them as p2 rises, rotates them by the pointer, and one set of standard-cell drivers
(`dac_driver`) gates the selection with p2d for both arrays.

## Ports of `sdm`

| port | direction | level | use |
|---|---|---|---|
| VINP, VINN | in | 0.6 V common mode | differential input, +-0.4 V full scale |
| VREFP, VREFN | in | 0.8 V, 0.4 V | reference, from a low-impedance source |
| IBIAS | in | 5 uA into the pin | bias current |
| CLK | in | VDDD | 256 kHz clock, high in phase 1 |
| RST | in | VDDD | reset, high for 4 clocks or more at start-up |
| DWA_EN | in | VDDD | 1: DWA, 0: fixed selection |
| DOUT0..DOUT2 | out | VDDD | output code 0 to 7, new after each falling edge of p2d |
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V | analog and digital supplies, ground |

## Results

"Sign-off run" is `bash .ci/run` in a clean clone of the sources on 2026-12-23, which ran
`signoff run` on both configurations in 45 minutes on 8 cores. ota, cmfb and sc1 are simulated
from their extracted layout in every bench; the other blocks from the schematic. "Hand run" is one
`signoff sim` run of the same bench with every block from the schematic. `signoff/pending` lists
every row that is not met or not built, with its reason.

| row | limit | value | corner | source | run |
|---|---|---|---|---|---|
| dc_tracking_tt | within +-0.25 LSB | no value: the three runs stop with "timestep too small"; -0.0004 and -0.0002 LSB at 0 and +0.25 V | tt | schematic | sign-off run; hand runs |
| dc_tracking | within +-0.25 LSB | -0.0002 LSB at ss_hot 0 V; +0.0001 and +0.017 LSB at ff_hot -0.25 and +0.25 V; the other runs stop | all | extracted integ1 | sign-off run |
| power | at most 450 uW | 61.2 uW | tt | schematic | hand run at 0 V |
| ota1_gain | at least 60 dB | 77.0 dB worst | ss_hot | extracted integ1 | sign-off run, all corners |
| ota1_pm | at least 60 deg | 83.6 deg worst | ff_hot | extracted integ1 | sign-off run, all corners |
| ota1_cm_pm | at least 45 deg | 84.3 deg worst | ss_cold | extracted integ1 | sign-off run, all corners |
| ota2_pm | at least 60 deg | 85.5 deg worst | ff_hot | extracted OTA, schematic sc2 | sign-off run, all corners |
| ota2_cm_pm | at least 45 deg | 75.8 deg worst | ss_cold | extracted OTA, schematic sc2 | sign-off run, all corners |
| int1_settling | at most 1.5 us | 0.74 us worst | ss_hot | extracted integ1 | sign-off run, both configurations |
| quantizer_offset | at most 30 mV | 13.5 to 37.5 mV over 40 samples, 3 over the limit | ss_cold | schematic | sign-off run |
| model_sndr, model_agreement | 64 dB, +-0.1 LSB | not built | | model | |
| logic rows | 0 failures and violations, slack of 0 or more | not built | | | |

| project row | budget | value | corner | run |
|---|---|---|---|---|
| dout_errors, dwa_order, cosim_desyncs | 0 | 0 in every run that finished | ss_hot, ff_hot | sign-off run |
| points_per_clock | at most 150 | 219 to 240 | ss_hot, ff_hot | sign-off run |
| mos_count | at most 700 | 608 (OTA, CMFB and sc1 extracted) | | `bench/sdm_post.tcl` on a sign-off run folder |
| comparator_decision | at least 0 ns | met at tt, ss_cold and ss_hot; no value at ff_hot | | sign-off run |
| switch_ron_c | at most 5 ns | 3.18 ns (sc1 extracted) | ss_cold | sign-off run |
| clock_nonoverlap, clock_lag, clock_edge | 1 ns, 0.2 ns, 2 ns | 1.64 ns, 0.32 ns, 0.47 ns worst | ff_hot, ff_hot, ss_hot | sign-off run, all corners |
| dac_edge | at most 2 ns | 0.68 ns | ss_cold | sign-off run |
| ota1 thermal and flicker noise | 12.6 uV, 14.1 uV | no value with the OTA extracted; 22.1 uV thermal with schematic blocks | | see `signoff/pending` |
| recovery | 32 clocks | no value: both runs stop | tt, ss_cold | sign-off run |

The layout of the first integrator is clean in DRC and matches in LVS (`signoff run
signoff/integ1.toml`: SIGNOFF PASS); it is 99,724 um^2 with 122 MOS and 2.8 pF of extracted
wiring. One finished DC-tracking run (116 clocks, 608 MOS) took 743 s of analysis time at ss_hot
in the sign-off run, with eight runs sharing the machine, and 493 s at tt alone in a hand run.

![integ1 layout](doc/integ1_layout.png)

## Tools

You need the kit under `PDK_ROOT` (ihp-sg13g2), ngspice 45 with XSPICE and OSDI, Verilator,
Magic, netgen, KLayout, Tcl, Python 3 with pytest, and `signoff`, the project's sign-off command. `signoff` judges the
benches against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the DWA logic for ngspice's d_cosim (`build/dwa_cosim.so`) |
| `make layout` | draws ota, cmfb, sc1 and integ1 with Magic (`build/layout/*.gds`) |
| `make sim` | builds both, then runs the DC-tracking bench at the typical corner |
| `make test` | runs `signoff run` on `signoff/orcavel.toml` and `signoff/integ1.toml`, the tests, and prints the open items |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes `doc/crossings.rst` |
| `signoff sim signoff/orcavel.toml BENCH --corner tt` | runs one bench while you design |

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one cell a file; leaves `ota cmfb sc1 sc2 dac_driver comparator ladder clockgen bias`, parents `integ1 integ2 quantizer sdm` |
| `bench/` | ngspice benches, the modulator's clock-by-clock checks (`sdm_checks.spice`) and run-log script (`sdm_post.tcl`), the crossing runs |
| `rtl/` | DWA logic and its d_cosim wrapper |
| `layout/` | Magic script that draws the first integrator, and its driver |
| `signoff/` | sign-off configurations (`orcavel.toml` of kind models, `integ1.toml` of kind analog), the locked limits and the open items |
| `tests/` | tests of the project's own measurements, planted faults |
| `doc/` | design review, crossing runs, layout picture, notes on design failures |
