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

Sources: "extracted" means that ota, cmfb and sc1 are simulated from the extracted layout of the
first integrator and every other block from its schematic; "model" means the real-number loop
model, fed by block runs at the same corner. Runs:

- A: ``signoff run`` of a configuration holding the DC-tracking and recovery benches of
  ``signoff/orcavel.toml``, on the released sources.
- B: ``signoff run`` of a configuration holding the OTA, noise and settling benches of
  ``signoff/orcavel.toml``, and ``signoff run signoff/integ1.toml``, on the released first OTA.
- C: the sign-off run of the previous release, for blocks that have not changed since.
- D: ``signoff sim`` of ``model_sndr`` at tt and ff_hot, and of ``model_agreement`` at tt and
  +0.25 V, on the released sources.
- E: ``tclsh flow/run.tcl`` and ``tclsh bench/logic_bench.tcl``, on the released logic.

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
     - +0.025 LSB worst; -0.0001 to +0.0034 LSB at tt
     - ff_hot, 0 V
     - extracted
     - A
   * - power
     - at most 450 uW
     - 84.4 uW
     - tt
     - extracted
     - A
   * - ota1_gain
     - at least 60 dB
     - 77.6 dB
     - ss_hot
     - extracted
     - B
   * - ota1_pm
     - at least 60 deg
     - 86.2 deg
     - ff_hot
     - extracted
     - B
   * - ota1_cm_pm
     - at least 45 deg
     - 82.1 deg
     - ss_cold
     - extracted
     - B
   * - ota2_pm
     - at least 60 deg
     - 88.6 deg
     - tt
     - extracted OTA, schematic sc2
     - B
   * - ota2_cm_pm
     - at least 45 deg
     - 71.6 deg
     - ss_cold
     - extracted OTA, schematic sc2
     - B
   * - int1_settling
     - at most 1.5 us
     - 1.15 us
     - ss_hot
     - extracted
     - B
   * - ota1_thermal_noise, ota1_flicker_noise
     - 12.6 uV, 14.1 uV
     - 11.6 uV, 12.7 uV (estimates from .noise)
     - ff_hot, ss_hot
     - extracted
     - B
   * - quantizer_offset
     - at most 30 mV
     - 37.5 mV worst over 40 samples, 3 samples over the limit (open)
     - ss_cold
     - schematic
     - C
   * - comparator_decision
     - at least 0 ns
     - met at tt, ss_cold and ss_hot, no figure at ff_hot (open)
     -
     - schematic
     - C
   * - model_sndr
     - at least 64 dB
     - 69.5 dB, worst of three noise seeds; no figure at ff_hot, where the quantizer's threshold
       search does not finish (open)
     - tt
     - model
     - D
   * - dwa_gain (stretch)
     - at least 15 dB
     - 31.7 dB
     - tt
     - model
     - D
   * - model_agreement
     - within +-0.1 LSB
     - -0.031 LSB at +0.25 V
     - tt
     - model against extracted
     - D
   * - logic_bench, logic_reset
     - 0
     - 0 failed checks, 0 unknown outputs
     -
     - RTL
     - E
   * - logic_route, logic_setup, logic_hold
     - 0, at least 0 ns, at least 0 ns
     - 0 violations, 0.111 ns, 0.217 ns
     - fast (worst of slow and fast)
     - routed logic
     - E
   * - reset_recovery, overload_recovery
     - at most 32 clocks
     - no figure: the ss_cold run stops with "timestep too small" in the overload (open)
     - ss_cold
     - extracted
     - A
   * - points_per_clock
     - at most 150
     - 308 to 333 (open, three recorded attempts)
     - all
     - extracted
     - A

The DWA logic delays selp and seln by up to 1.6 ns after the rise of p2 at the slow corner, so the
co-simulation gives it 2 ns. With DWA_EN = 0 the circuit keeps fixed thermometer selection: one
hand run of 52 clocks at tt and +0.25 V (first OTA before its noise change) showed no clock
whose selection differed from units 0 to count - 1, no DOUT error, and a mean code within
0.009 LSB of ideal over 32 clocks.

Plots
-----

.. figure:: spectrum.png

   Output spectrum of the model at -6 dBFS and 500 Hz, with DWA and with fixed selection, from
   the same unit errors (run D, ``python3 doc/plots.py``).

.. figure:: dc_tracking.png

   Mean-code error of the transistor runs at the three DC inputs and four corners (run A).

.. figure:: integ1_layout.png

   Layout of the first integrator: OTA with its output capacitors, CMFB and the common-centroid
   array of 21 units a side (7 sampling and 14 integrating) with its dummy ring (``tclsh layout/build.tcl png``).

The OTA1 loop gain is not plotted: the ``ota1_ac`` bench prints its gain and margins but does
not write its curves.
