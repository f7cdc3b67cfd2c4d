Orcavel datasheet
=================

Orcavel is a second-order, 3-bit switched-capacitor delta-sigma modulator in IHP SG13G2 for the
diagnostics monitor of an optical transceiver. It converts slow signals in a 5 kHz band at a
256 kHz clock from 1.2 V. Two parasitic-insensitive integrators with folded-cascode OTAs feed a
flash quantizer of seven sampled StrongARM comparators. On-chip data weighted averaging (DWA)
rotates the seven feedback DAC units of each integrator, so their mismatch is shaped to first
order. The noise transfer function is (1 - z^-1)^2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - VINP, VINN
     - in
     - 0.6 V common mode
     - differential input, full scale +-0.4 V, one LSB 0.8/7 V
   * - VREFP, VREFN
     - in
     - 0.8 V, 0.4 V
     - reference, from a low-impedance source
   * - IBIAS
     - in
     - 5 uA into the pin
     - bias current
   * - CLK
     - in
     - VDDD
     - 256 kHz clock, high in phase 1
   * - RST
     - in
     - VDDD
     - reset, high for 4 clocks or more at start-up
   * - DWA_EN
     - in
     - VDDD
     - 1: DWA, 0: fixed thermometer selection
   * - DOUT0 to DOUT2
     - out
     - VDDD
     - output code 0 to 7, new after each fall of p2d; the ideal mean code is 3.5 + vin/LSB
   * - VDDA, VDDD, VSS
     - supply
     - 1.08 to 1.32 V
     - analog and digital supplies, ground

Operating conditions
--------------------

The supply runs from 1.08 to 1.32 V and the temperature from -40 to 85 C. The sign-off corners are
tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with
resistors and capacitors at their slow or fast extreme along with the transistors. The input
arrives through 1 kOhm per side, the reference through 10 ohm and 100 nF per pin, and CLK, RST
and DWA_EN through 1 kOhm with 0.5 ns edges. Hold RST high for at least four clocks after the
supplies are up.

Results
-------

Every figure below comes from one ``signoff run signoff/orcavel.toml`` of the released sources
(run A), except where the run column says otherwise. "Extracted" means that ota, cmfb and sc1 are
simulated from the extracted layout of the first integrator and every other block from its
schematic. "Model" means the real-number loop model, fed by block runs at the same corner. Run B
is ``signoff run signoff/integ1.toml``. Run C is ``signoff sim signoff/orcavel.toml recovery`` at
tt and ss_cold with the released recovery bench, whose windows and step limit changed after run A.
Run D is ``signoff sim signoff/orcavel.toml clockgen`` at the four corners with the released
bench, whose stand-in loads for the comparators grew after run A.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Corner
     - Source
     - Run
   * - dc_tracking_tt, dc_tracking
     - within +-0.25 LSB
     - +0.0075 LSB worst of 12 runs; -0.0003 to +0.0036 LSB at tt
     - ss_hot, 0 V
     - extracted
     - A
   * - power
     - at most 450 uW
     - 84.3 uW
     - tt
     - extracted
     - A
   * - dout_errors, cosim_desyncs, dwa_order
     - 0
     - 0 in all 12 DC-tracking runs, 112 clocks compared in each
     - all
     - extracted
     - A
   * - mos_count
     - at most 700
     - 624
     - all
     - extracted
     - A
   * - ota1_gain
     - at least 60 dB
     - 77.6 dB
     - ss_hot
     - extracted
     - A
   * - ota1_pm
     - at least 60 deg
     - 86.2 deg
     - ff_hot
     - extracted
     - A
   * - ota1_cm_pm
     - at least 45 deg
     - 82.1 deg
     - ss_cold
     - extracted
     - A
   * - ota2_pm
     - at least 60 deg
     - 88.7 deg
     - tt
     - extracted OTA, schematic sc2
     - A
   * - ota2_cm_pm
     - at least 45 deg
     - 71.5 deg
     - ss_cold
     - extracted OTA, schematic sc2
     - A
   * - int1_settling
     - at most 1.5 us
     - 1.13 us
     - ss_hot
     - extracted
     - A
   * - ota1_thermal_noise, ota1_flicker_noise
     - 12.6 uV, 14.1 uV
     - 11.6 uV, 12.7 uV (estimates from .noise)
     - ff_hot, ss_hot
     - extracted
     - A
   * - quantizer_offset
     - at most 30 mV
     - 13.5 mV worst over 40 samples, 4.5 to 5.6 mV sigma a threshold
     - ss_cold
     - schematic
     - A
   * - comparator_decision
     - at least 0 ns
     - 1.42 ns
     - ff_hot
     - schematic
     - A
   * - clock_nonoverlap, clock_lag, clock_edge
     - at least 1 ns, at least 0.2 ns, at most 2 ns
     - 1.64 ns, 0.31 ns, 0.75 ns
     - ff_hot, ff_hot, ss_hot
     - schematic
     - D
   * - switch_ron_c, dac_edge
     - at most 5 ns, at most 2 ns
     - 3.18 ns, 0.68 ns
     - ss_cold
     - schematic
     - A
   * - model_sndr
     - at least 64 dB (stretch 67 dB)
     - 68.7 dB, worst of three noise seeds
     - tt
     - model
     - A
   * - dwa_gain (stretch)
     - at least 15 dB
     - 32.5 dB
     - tt
     - model
     - A
   * - model_agreement
     - within +-0.1 LSB
     - 0.031 LSB worst
     - tt, -0.25 V
     - model against extracted
     - A
   * - logic_bench, logic_reset
     - 0
     - 0 failed checks, 0 unknown outputs
     -
     - RTL
     - A
   * - logic_route, logic_setup, logic_hold
     - 0, at least 0 ns, at least 0 ns
     - 0 violations, 0.111 ns, 0.217 ns
     - worst of slow and fast
     - routed logic
     - A
   * - reset_recovery, overload_recovery
     - at most 32 clocks
     - 0 clocks, 13 clocks
     - tt and ss_cold
     - extracted
     - C
   * - recovery_dout_errors, recovery_cosim_desyncs
     - 0
     - 0, with 77 clocks compared
     - tt and ss_cold
     - extracted
     - C
   * - points_per_clock
     - at most 150
     - 303 to 339 (open, three recorded attempts)
     - all
     - extracted
     - A
   * - int1_settling on the drawn integ1 alone
     - at most 1.5 us
     - 1.15 us; DRC, LVS and extraction passed
     - ss_hot
     - extracted
     - B

One DC-tracking run of 116 clocks takes about 13 CPU-minutes at tt in run A. The DWA logic delays selp and
seln by up to 1.6 ns after the rise of p2 at the slow corner, so the co-simulation gives it 2 ns.
With DWA_EN = 0 the circuit keeps fixed thermometer selection. A hand run of the model_agreement
transistor deck with DWA_EN = 0, at tt and +0.25 V on the released circuit, found no unit off the
order 0 to count - 1 and no DOUT error in the 48 clocks it compared, and a mean code of 5.719
against the ideal 5.6875 over 32 clocks (+0.031 LSB).

Plots
-----

.. figure:: spectrum.png

   Output spectrum of the model at -6 dBFS and 500 Hz, with DWA and with fixed selection, from
   the same unit errors (run A, ``python3 doc/plots.py``).

.. figure:: dc_tracking.png

   Mean-code error of the transistor runs at the three DC inputs and four corners (run A).

.. figure:: integ1_layout.png

   Layout of the first integrator: OTA with its output capacitors, CMFB and the common-centroid
   array of 21 units a side (7 sampling and 14 integrating) with its dummy ring (``tclsh layout/build.tcl png``).

The OTA1 loop gain is not plotted: the ``ota1_ac`` bench prints its gain and margins but does
not write its curves.
