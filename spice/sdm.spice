* Orcavel modulator top level

.include clockgen.spice
.include bias.spice
.include ota.spice
.include cmfb.spice
.include sc1.spice
.include sc2.spice
.include integ1.spice
.include integ2.spice
.include ladder.spice
.include comparator.spice
.include quantizer.spice

.subckt sdm VINP VINN VREFP VREFN IBIAS CLK RST DWA_EN DOUT0 DOUT1 DOUT2 VDDA VDDD VSS

* clock phases
XCLK CLK p1 p1b p1d p1db p2 p2b p2d p2db lat VDDD VSS clockgen

* reset drivers for the switches and the logic
XRSTB rstb RST VDDD VSS sg13g2_inv_2 ; drives four reset switch gates
XRST rst rstb VDDD VSS sg13g2_inv_2
XCW_rst rst VSS cparasitic c=20f
XCW_rstb rstb VSS cparasitic c=20f

* bias currents and common-mode levels
XBIAS IBIAS ib1 ib2 vcmo vcmi vcml vbcm VDDA VSS bias

* integrators
XINT1 VINP VINN VREFP VREFN vcmi vcmo vbcm ib1 v1p v1n
+ selp0 selp1 selp2 selp3 selp4 selp5 selp6 seln0 seln1 seln2 seln3 seln4 seln5 seln6
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb VDDA VDDD VSS integ1
XINT2 v1p v1n VREFP VREFN vcmi vcmo vbcm ib2 v2p v2n
+ selp0 selp1 selp2 selp3 selp4 selp5 selp6 seln0 seln1 seln2 seln3 seln4 seln5 seln6
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb VDDA VDDD VSS integ2

* flash quantizer
XQ v2p v2n VREFP VREFN thp0 thp1 thp2 thp3 thp4 thp5 thp6 thn0 thn1 thn2 thn3 thn4 thn5 thn6
+ lat p1d p2 p2d vcml VDDA VSS quantizer

* logic inputs buffered with cells, so that the pins see real gates
XEN dwa_en DWA_EN VDDD VSS sg13g2_buf_1
XCW_dwa_en dwa_en VSS cparasitic c=10f

* DWA logic through bridges
* Give the input bridges hysteresis: d_cosim keeps an input's last level while the bridge calls it
* unknown, so a slow comparator edge makes one event instead of a train that stalls the solver.
AIN [ thp0 thp1 thp2 thp3 thp4 thp5 thp6 thn0 thn1 thn2 thn3 thn4 thn5 thn6 p2d rst dwa_en ]
+ [ thp0_d thp1_d thp2_d thp3_d thp4_d thp5_d thp6_d thn0_d thn1_d thn2_d thn3_d thn4_d thn5_d thn6_d p2d_d rst_d dwa_en_d ]
+ to_digital
.model to_digital adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=0.1n fall_delay=0.1n)
ADWA [ thp0_d thp1_d thp2_d thp3_d thp4_d thp5_d thp6_d thn0_d thn1_d thn2_d thn3_d thn4_d thn5_d thn6_d p2d_d rst_d dwa_en_d ]
+ [ selp0_d selp1_d selp2_d selp3_d selp4_d selp5_d selp6_d seln0_d seln1_d seln2_d seln3_d seln4_d seln5_d seln6_d dout0_d dout1_d dout2_d ]
+ null dwa_logic
.model dwa_logic d_cosim(simulation="$ROOT/build/dwa_cosim.so" delay=0.3n)
AOUT [ selp0_d selp1_d selp2_d selp3_d selp4_d selp5_d selp6_d seln0_d seln1_d seln2_d seln3_d seln4_d seln5_d seln6_d dout0_d dout1_d dout2_d ]
+ [ selp0 selp1 selp2 selp3 selp4 selp5 selp6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 DOUT0 DOUT1 DOUT2 ]
+ to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

.ends sdm
