* Orcavel modulator top level

.include clockgen.spice
.include bias.spice
.include ota.spice
.include cmfb.spice
.include sc1.spice
.include sc2.spice
.include dac_driver.spice
.include integ1.spice
.include integ2.spice
.include ladder.spice
.include comparator.spice
.include quantizer.spice

.subckt sdm VINP VINN VREFP VREFN IBIAS CLK RST DWA_EN DOUT0 DOUT1 DOUT2 VDDA VDDD VSS

* Clock phases
XCLK CLK p1 p1b p1d p1db p2 p2b p2d p2db lat VDDD VSS clockgen

* Reset drivers for the switches and the logic
* Name them apart from the pins, because ngspice ignores case and would join reset to RST.
XRSTB resetb RST VDDD VSS sg13g2_inv_2 ; drives four reset switch gates
XRST reset resetb VDDD VSS sg13g2_inv_2
XCW_reset reset VSS cparasitic c=20f
XCW_resetb resetb VSS cparasitic c=20f

* Bias currents and common-mode levels
XBIAS IBIAS ib1 ib2 vcmo vcmi vcml vbcm VDDA VSS bias

* DAC switch drivers, shared by both arrays
XDAC selp0 selp1 selp2 selp3 selp4 selp5 selp6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 p2d
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ VDDD VSS dac_driver

* Integrators
XINT1 VINP VINN VREFP VREFN vcmi vcmo vbcm ib1 v1p v1n
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ p1 p1b p1d p1db p2 p2b reset resetb VDDA VSS integ1
XINT2 v1p v1n VREFP VREFN vcmi vcmo vbcm ib2 v2p v2n
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ p1 p1b p1d p1db p2 p2b reset resetb VDDA VSS integ2

* Flash quantizer
XQ v2p v2n VREFP VREFN thp0 thp1 thp2 thp3 thp4 thp5 thp6 thn0 thn1 thn2 thn3 thn4 thn5 thn6
+ lat p2b p2d p2db vcml VDDA VSS quantizer

* Logic inputs buffered with cells, so that the pins see real gates
XEN enable DWA_EN VDDD VSS sg13g2_buf_1
XCW_enable enable VSS cparasitic c=10f

* DWA logic through bridges
AIN [ thp0 thp1 thp2 thp3 thp4 thp5 thp6 thn0 thn1 thn2 thn3 thn4 thn5 thn6 p2 p2d reset enable ]
+ [ thp0_d thp1_d thp2_d thp3_d thp4_d thp5_d thp6_d thn0_d thn1_d thn2_d thn3_d thn4_d thn5_d thn6_d p2_d p2d_d reset_d enable_d ]
+ to_digital
.model to_digital adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=0.1n fall_delay=0.1n)

* Give the logic a delay of 2 ns
* The routed logic takes up to 1.6 ns from the rise of p2 to selp and seln at the slow corner
* (flow/run.tcl), so the co-simulation selects the units that late and a unit may first follow p2d
* to its old reference and then move once.
ADWA [ thp0_d thp1_d thp2_d thp3_d thp4_d thp5_d thp6_d thn0_d thn1_d thn2_d thn3_d thn4_d thn5_d thn6_d p2_d p2d_d reset_d enable_d ]
+ [ selp0_d selp1_d selp2_d selp3_d selp4_d selp5_d selp6_d seln0_d seln1_d seln2_d seln3_d seln4_d seln5_d seln6_d dout0_d dout1_d dout2_d ]
+ null dwa_logic
.model dwa_logic d_cosim(simulation="$ROOT/build/dwa_cosim.so" delay=2n)
AOUT [ selp0_d selp1_d selp2_d selp3_d selp4_d selp5_d selp6_d seln0_d seln1_d seln2_d seln3_d seln4_d seln5_d seln6_d dout0_d dout1_d dout2_d ]
+ [ selp0 selp1 selp2 selp3 selp4 selp5 selp6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 DOUT0 DOUT1 DOUT2 ]
+ to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

.ends sdm
