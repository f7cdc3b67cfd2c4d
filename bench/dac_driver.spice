* DAC switch driver testbench

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include sg13g2_stdcell.spice
.include ../spice/clockgen.spice
.include ../spice/dac_driver.spice
.include ../spice/sc1.spice
.include ../spice/sc2.spice

.param vdd=1.08
.param period=3.906u
.option method=gear reltol=1e-4

* Ramp the supply, as the clock generator bench does
Vddd vddd 0 pwl(0 0 50n {vdd})

* Feed the clock through the pin resistance, starting in p1
* The first fall of the clock gives the first p2d pulse, so two pulses take four clock edges.
Vclk clksource 0 pulse({vdd} 0 0.2u 2n 2n {period/2-2n} {period})
Rclk clksource clk 1k
Xclock clk p1 p1b p1d p1db p2 p2b p2d p2db lat vddd 0 clockgen

* Load the phases that no array here takes, with the comparators' and CMFBs' share
XCL_p1b p1b 0 cparasitic c=60f
XCL_p2b p2b 0 cparasitic c=170f
XCL_p2d p2d 0 cparasitic c=140f
XCL_p2db p2db 0 cparasitic c=170f
XCL_lat lat 0 cparasitic c=150f

* Switch the selection in the p1 between the two pulses, from code 4 on units 0 to 3 to code 3 on units 4 to 6
* Sources drive the selection directly. It changes only while p2d is low, so no measured edge
* depends on how it is driven, and buffers would add 56 MOS to every time point. The high ones
* ramp with the supply.
Vselp0 selp0 0 pwl(0 0 50n {vdd} 3.1u {vdd} 3.102u 0)
Vselp1 selp1 0 pwl(0 0 50n {vdd} 3.1u {vdd} 3.102u 0)
Vselp2 selp2 0 pwl(0 0 50n {vdd} 3.1u {vdd} 3.102u 0)
Vselp3 selp3 0 pwl(0 0 50n {vdd} 3.1u {vdd} 3.102u 0)
Vselp4 selp4 0 pwl(0 0 3.1u 0 3.102u {vdd})
Vselp5 selp5 0 pwl(0 0 3.1u 0 3.102u {vdd})
Vselp6 selp6 0 pwl(0 0 3.1u 0 3.102u {vdd})
Vseln0 seln0 0 pwl(0 0 3.1u 0 3.102u {vdd})
Vseln1 seln1 0 pwl(0 0 3.1u 0 3.102u {vdd})
Vseln2 seln2 0 pwl(0 0 3.1u 0 3.102u {vdd})
Vseln3 seln3 0 pwl(0 0 3.1u 0 3.102u {vdd})
Vseln4 seln4 0 pwl(0 0 50n {vdd} 3.1u {vdd} 3.102u 0)
Vseln5 seln5 0 pwl(0 0 50n {vdd} 3.1u {vdd} 3.102u 0)
Vseln6 seln6 0 pwl(0 0 50n {vdd} 3.1u {vdd} 3.102u 0)

Xdut selp0 selp1 selp2 selp3 selp4 selp5 selp6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 p2d
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ vddd 0 dac_driver

* Load the drivers with both arrays
Vin vin 0 0.6
Vrefp vrefp 0 0.8
Vrefn vrefn 0 0.4
Vcmi vcmi 0 {vdd/4}
Vcmo vcmo 0 {vdd/2}
Vrst rst 0 0
Vrstb rstb 0 {vdd}
XS1 vin vin vrefp vrefn vcmi vcmi vcmi vcmo vcmo
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ p1 p1d p1db p2 rst rstb vddd 0 sc1
XS2 vin vin vrefp vrefn vcmi vcmi vcmi vcmo vcmo
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ p1 p1d p1db p2 rst rstb vddd 0 sc2

.save v(vddd) v(p2d) v(onp0) v(onp1) v(onp2) v(onp3) v(onp4) v(onp5) v(onp6) v(onpb0) v(onpb1) v(onpb2) v(onpb3) v(onpb4) v(onpb5) v(onpb6) v(onn0) v(onn1) v(onn2) v(onn3) v(onn4) v(onn5) v(onn6) v(onnb0) v(onnb1) v(onnb2) v(onnb3) v(onnb4) v(onnb5) v(onnb6)

.control
tran 0.5n 6.3u 0 100n
echo "dac_driver: simulated two p2d pulses"

* Take the thresholds from the supply
meas tran supply avg v(vddd) from=0.5u to=6u
let low = 0.1*supply
let high = 0.9*supply

* Time both edges of every output, after the supply ramp
* Every output moves in exactly one of the two pulses. A measure that fails leaves its name
* undefined, so the count below stays short and no figure is printed.
define later(a, b) a + (b - a)*(b gt a)
let edge = 0
let found = 0
foreach node onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6 onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
  meas tran up_$node trig v($node) val=low rise=1 td=0.15u targ v($node) val=high rise=1 td=0.15u
  meas tran dn_$node trig v($node) val=high fall=1 td=0.15u targ v($node) val=low fall=1 td=0.15u
  let found = found + 1 + 0*up_$node
  let found = found + 1 + 0*dn_$node
  let edge = later(edge, later(up_$node, dn_$node))
end
echo "dac_driver: edges measured"

if found = 56
  let edge_ns = 1e9*edge
  print edge_ns
else
  echo "dac_driver: only $&found of 56 edges measured, no figure"
end
.endc

.end
