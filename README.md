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

`doc/datasheet.rst` holds the results table with each figure's limit, corner, source and run,
and the plots. In short, on the released sources:

| row | limit | value | source |
|---|---|---|---|
| dc_tracking_tt, dc_tracking | within +-0.25 LSB | +0.0075 LSB worst (ss_hot), all 12 runs | transistors, first integrator extracted |
| power | at most 450 uW | 84.3 uW at tt | transistors |
| ota1_gain, ota1_pm, int1_settling | 60 dB, 60 deg, 1.5 us | 77.6 dB, 86.2 deg, 1.13 us worst | extracted |
| ota1 thermal and flicker noise | 12.6 uV, 14.1 uV | 11.6 uV, 12.7 uV worst | extracted, estimates from .noise |
| quantizer_offset | at most 30 mV | 13.5 mV worst of 40 samples | schematic |
| comparator_decision | at least 0 ns | 1.42 ns worst (ff_hot) | schematic |
| model_sndr | at least 64 dB | 68.7 dB worst (tt) | model |
| model_agreement | within +-0.1 LSB | 0.031 LSB worst | model against transistors |
| reset_recovery, overload_recovery | at most 32 clocks | 0 and 13 clocks at tt and ss_cold | transistors |
| logic rows | 0 failures and violations, no negative slack | met, 0.111 ns setup slack | RTL and routed logic |
| points_per_clock, iterations_per_clock | at most 150, at most 900 | 134.5 to 149.5, 830 to 964 (open) | transistors |

Every modulator run prints its cost beside its figures: accepted time points and Newton
iterations a clock, set-reset changes outside the decision window, and the CPU seconds of its
analysis. No bench uses a step guard. In the clean-clone sign-off run of this release (2449 s wall
on 8 cores) the DC-tracking runs took 134.5 to 149.5 points and 830 to 964 iterations a clock and
727 to 1089 CPU-seconds each under load. One run (tt, +0.25 V) and the recovery run at ss_cold
stopped with "timestep too small", and one run at ss_cold had 8 latch flips; `signoff/pending`
lists every row that this leaves open. `tclsh doc/cost.tcl` prints the CPU of each bench from a
sign-off run folder.

![integ1 layout](doc/integ1_layout.png)

## Tools

You need the kit under `PDK_ROOT` (ihp-sg13g2), ngspice 45 with XSPICE and OSDI, Verilator,
Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME` with Yosys and OpenROAD, Magic, netgen,
KLayout, Tcl, Python 3 with numpy and pytest (matplotlib for `doc/plots.py`), and `signoff`, the
project's sign-off command. `signoff` judges the
benches against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the DWA logic for ngspice's d_cosim (`build/dwa_cosim.so`) |
| `make model` | builds the real-number loop model for Icarus (`build/loop_model.vvp`), which the model benches also build for themselves |
| `make layout` | draws ota, cmfb, sc1 and integ1 with Magic (`build/layout/*.gds`) |
| `make sim` | builds both, then runs the DC-tracking bench at the typical corner |
| `make test` | runs `signoff run` on `signoff/orcavel.toml` and `signoff/integ1.toml`, the tests, and prints the open items |
| `make logic_bench`, `make logic_flow` | run the logic's testbench and reset test in Icarus, and the stock OpenROAD flow on it |
| `python3 doc/plots.py` | draws the datasheet's plots from a sign-off run folder |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes `doc/crossings.rst` |
| `signoff sim signoff/orcavel.toml BENCH --corner tt` | runs one bench while you design |

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one cell a file; leaves `ota cmfb sc1 sc2 dac_driver comparator ladder clockgen bias`, parents `integ1 integ2 quantizer sdm` |
| `bench/` | ngspice benches, the modulator's clock-by-clock checks (`sdm_checks.spice`) and run-log script (`sdm_post.tcl`), the crossing runs |
| `rtl/` | DWA logic, its d_cosim wrapper and the real-number loop model |
| `model/` | the model benches' block runs (Tcl) and the SNDR measurement (Python) |
| `flow/` | the logic's OpenROAD flow script, configuration and constraints |
| `layout/` | Magic script that draws the first integrator, and its driver |
| `signoff/` | sign-off configurations (`orcavel.toml` of kind models, `integ1.toml` of kind analog), the locked limits and the open items |
| `tests/` | tests of the project's own measurements, planted faults |
| `doc/` | design review, crossing runs, layout picture, notes on design failures |
