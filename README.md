# Orcavel

Orcavel is a second-order, 3-bit switched-capacitor delta-sigma modulator in IHP SG13G2 for the
digital diagnostics monitor of an optical-transceiver chip. It converts slow signals (temperature,
supply, laser bias, optical power) in a 5 kHz band at a 256 kHz clock from 1.2 V. Data weighted
averaging (DWA) on chip rotates the seven feedback DAC units, so their mismatch is shaped to first
order instead of entering at the input.

## Block diagram

```
 VINP/VINN -1k-> [sc1: 7+7 units, Ci1] -> [ota + cmfb] -- V1 --> [sc2 + ota + cmfb] -- V2 --+
                   ^ selp/seln[6:0]                               ^                         |
                   |                                              |                         v
                 (p2d gating) <------- sel ----- [DWA logic, d_cosim] <-- thp/thn[6:0] -- [quantizer:
                                                   | pointer, DOUT[2:0]                  ladder + 7 comparators]
 CLK -> [clockgen] -> p1 p1d p2 p2d lat and complements to every switch, latch and the logic
 IBIAS -> [bias] -> OTA currents, VCMO, VCMI, VCML, vbcm
```

The loop is a cascade of delaying integrators with distributed feedback, NTF = (1 - z^-1)^2.
Each integrator samples on its own seven units per side, which also carry the DAC charge. Full
scale is +-0.4 V differential and one LSB is 0.8/7 V, so the ideal mean code is 3.5 + vin/LSB.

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

Every figure below comes from the schematic; no block is drawn yet. "Sign-off run" is
`signoff run signoff/orcavel.toml` in a clean clone on 2026-12-23; "bench runs" are plain ngspice
runs of the same benches at each corner's model sections, supply and temperature on the same day.
`signoff/pending` lists every row that is not met or not built, with its reason.

| row | limit | value | corner | source | run |
|---|---|---|---|---|---|
| dc_tracking_tt | within +-0.25 LSB | -0.008, 0.000 and +0.060 LSB at -0.25, 0 and +0.25 V | tt | schematic | sign-off run |
| dc_tracking | within +-0.25 LSB | within 0.0001 LSB at all three inputs | ss_hot | schematic | sign-off run |
| dc_tracking | within +-0.25 LSB | +0.0001 LSB at -0.25 V; missed, +0.50 LSB at 0 V; no value at +0.25 V (solver stop) | ss_cold | schematic | sign-off run |
| dc_tracking | within +-0.25 LSB | +0.130 and -0.023 LSB at -0.25 and +0.25 V; no value at 0 V (solver stop) | ff_hot | schematic | sign-off run |
| power | at most 450 uW | 60.9 uW | tt | schematic | sign-off run |
| ota1_gain | at least 60 dB | 76.4 dB worst | ss_hot | schematic | sign-off run, all corners |
| ota1_pm | at least 60 deg | 82.3 deg worst | ff_hot | schematic | sign-off run, all corners |
| ota1_cm_pm | at least 45 deg | 83.3 deg worst | ss_cold | schematic | sign-off run, all corners |
| int1_settling | at most 1.5 us | 0.64 us worst | ss_hot | schematic | sign-off run, all corners |
| ota2_pm, ota2_cm_pm | 60 deg, 45 deg | no value with the real quantizer load | | schematic | see `signoff/pending` |
| quantizer_offset | at most 30 mV | 11.8 mV at tt, one nominal sample; the 40 samples at ss_cold are not run | tt | schematic | bench run with rshunt=1e14 added |
| model_sndr, model_agreement | 64 dB, +-0.1 LSB | not built | | model | |
| logic rows | 0 failures and violations, slack of 0 or more | not built | | | |

| project row | budget | value | corner | run |
|---|---|---|---|---|
| switch_ron_c | at most 5 ns | 2.93 ns | ss_cold | sign-off run |
| clock_nonoverlap | at least 1 ns | 1.51 ns worst | ff_hot | sign-off run, all corners |
| ota1_flicker_noise | at most 14.1 uV | 13.0 uV worst | ss_hot | sign-off run, all corners |
| ota1_thermal_noise | at most 12.6 uV | 22.1 uV worst, missed | ff_hot | sign-off run, all corners |
| dwa_order | 0 clocks | see `signoff/pending` | | sign-off run |

The code rms of the 96 DC-tracking codes is 0.50 to 0.71 at tt. The reference span at the pins
is 0.3998 V. One DC-tracking run (116 clocks, about 1030 MOS) takes about 19 minutes of CPU at tt in the
sign-off run, almost four times the 5 minutes that the plan allowed, so the 12 runs fill about
45 minutes of the sign-off run on 8 cores.

## Tools

You need the kit under `PDK_ROOT` (ihp-sg13g2), ngspice 45 with XSPICE and OSDI, Verilator,
Tcl, Python 3 with pytest, and `signoff`, the project's sign-off command. `signoff` judges the
benches against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the DWA logic for ngspice's d_cosim (`build/dwa_cosim.so`) |
| `make sim` | runs the DC-tracking bench at the typical corner and prints the mean codes |
| `make test` | runs `signoff run signoff/orcavel.toml`, the tests, and prints the open items |
| `signoff sim signoff/orcavel.toml BENCH --corner tt` | runs one bench while you design |

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one cell a file; leaves `ota cmfb sc1 sc2 comparator ladder clockgen bias`, parents `integ1 integ2 quantizer sdm` |
| `bench/` | ngspice benches |
| `rtl/` | DWA logic and its d_cosim wrapper |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the project's own measurements, planted faults |
| `doc/` | design review, notes on design failures |
