* Clock generator testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/clockgen.spice
.include ../spice/sc1.spice
.include ../spice/sc2.spice
.include ../spice/cmfb.spice
.include ../spice/dac_driver.spice

.param vdd=1.2
.param period=3.906u
.option method=gear reltol=1e-4

* Ramp the supply, because the kit's models find no operating point for the delay loop at ss_cold
Vddd vddd 0 pwl(0 0 50n {vdd})

* Feed the clock through the pin resistance
Vclk clksource 0 pulse(0 {vdd} 0.2u 2n 2n {period/2-2n} {period})
Rclk clksource clk 1k

Xdut clk p1 p1b p1d p1db p2 p2b p2d p2db lat vddd 0 clockgen

* Power the loads on their own supply, so that vddd carries the clock generator alone
Vload vload 0 pwl(0 0 50n {vdd})
Vin vin 0 0.6
Vrefp vrefp 0 0.8
Vrefn vrefn 0 0.4
Vcmi vcmi 0 {vdd/4}
Vcmo vcmo 0 {vdd/2}
Vbcm vbcm 0 0.3
Vcmc cmc 0 0.3
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* Select units 0 to 3 on VREFP and 4 to 6 on VREFN, as at mid-scale
Vhigh high 0 {vdd}
Vlow low 0 0

* Load the phases with both arrays, both CMFBs and the DAC drivers
XS1 vin vin vrefp vrefn vcmi vcmi vcmi vcmo vcmo
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ p1 p1d p1db p2 rst rstb vload 0 sc1
XS2 vin vin vrefp vrefn vcmi vcmi vcmi vcmo vcmo
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ p1 p1d p1db p2 rst rstb vload 0 sc2
XF1 vcmo vcmo cmc vcmo vbcm p1 p1b p2 p2b vload 0 cmfb
XF2 vcmo vcmo cmc vcmo vbcm p1 p1b p2 p2b vload 0 cmfb
XD high high high high low low low low low low low high high high p2d
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ vload 0 dac_driver

* Stand in for the seven comparators and the quantizer wiring
* Each phase gets about twice the gate and wire capacitance that the seven comparators put on it.
XCQ_p2b p2b 0 cparasitic c=230f
XCQ_p2d p2d 0 cparasitic c=200f
XCQ_p2db p2db 0 cparasitic c=200f
XCQ_lat lat 0 cparasitic c=150f

.save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(lat) v(vddd) i(vddd)

.control
tran 0.5n 4.5u

echo "clockgen: simulated one settled clock period"

* Take the thresholds from the supply
meas tran supply avg v(vddd) from=1u to=4u
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* Time the falling clock edge at 2.153 us
meas tran f_p1 when v(p1)=half fall=1 td=1u
meas tran f_p1b when v(p1b)=half rise=1 td=1u
meas tran f_p1d when v(p1d)=half fall=1 td=1u
meas tran f_p1db when v(p1db)=half rise=1 td=1u
meas tran f_p2 when v(p2)=half rise=1 td=1u
meas tran f_p2b when v(p2b)=half fall=1 td=1u
meas tran f_p2d when v(p2d)=half rise=1 td=1u
meas tran f_p2db when v(p2db)=half fall=1 td=1u

* Time the rising clock edge at 4.106 us
meas tran r_p2 when v(p2)=half fall=1 td=3u
meas tran r_p2b when v(p2b)=half rise=1 td=3u
meas tran r_p2d when v(p2d)=half fall=1 td=3u
meas tran r_p2db when v(p2db)=half rise=1 td=3u
meas tran r_p1 when v(p1)=half rise=1 td=3u
meas tran r_p1b when v(p1b)=half fall=1 td=3u
meas tran r_p1d when v(p1d)=half rise=1 td=3u
meas tran r_p1db when v(p1db)=half fall=1 td=3u

* Count a phase as on while either its true or its complement line is past half supply
define later(a, b) a + (b - a)*(b gt a)
define earlier(a, b) a + (b - a)*(b lt a)
let p1_off = later(later(f_p1, f_p1b), later(f_p1d, f_p1db))
let p2_on = earlier(earlier(f_p2, f_p2b), earlier(f_p2d, f_p2db))
let p2_off = later(later(r_p2, r_p2b), later(r_p2d, r_p2db))
let p1_on = earlier(earlier(r_p1, r_p1b), earlier(r_p1d, r_p1db))
let nonoverlap_ns = 1e9*earlier(p2_on - p1_off, p1_on - p2_off)

* Take the lag from the last early line to the first delayed line
let lag_1 = earlier(f_p1d, f_p1db) - later(f_p1, f_p1b)
let lag_2 = earlier(r_p2d, r_p2db) - later(r_p2, r_p2b)
let lag_ns = 1e9*earlier(lag_1, lag_2)

* Time the strobe against the fall of p1 and the rise of p2
meas tran t_lat_rise when v(lat)=half rise=1 td=1u
meas tran t_lat_fall when v(lat)=half fall=1 td=1u
let lat_rise_ns = 1e9*(t_lat_rise - f_p1)
let lat_fall_ns = 1e9*(t_lat_fall - f_p2)
echo "clockgen: gaps measured"

* Time every 10 to 90 percent edge of the phases and the strobe
meas tran up_p1 trig v(p1) val=low rise=1 td=1u targ v(p1) val=high rise=1 td=1u
meas tran dn_p1 trig v(p1) val=high fall=1 td=1u targ v(p1) val=low fall=1 td=1u
meas tran up_p1b trig v(p1b) val=low rise=1 td=1u targ v(p1b) val=high rise=1 td=1u
meas tran dn_p1b trig v(p1b) val=high fall=1 td=1u targ v(p1b) val=low fall=1 td=1u
meas tran up_p1d trig v(p1d) val=low rise=1 td=1u targ v(p1d) val=high rise=1 td=1u
meas tran dn_p1d trig v(p1d) val=high fall=1 td=1u targ v(p1d) val=low fall=1 td=1u
meas tran up_p1db trig v(p1db) val=low rise=1 td=1u targ v(p1db) val=high rise=1 td=1u
meas tran dn_p1db trig v(p1db) val=high fall=1 td=1u targ v(p1db) val=low fall=1 td=1u
meas tran up_p2 trig v(p2) val=low rise=1 td=1u targ v(p2) val=high rise=1 td=1u
meas tran dn_p2 trig v(p2) val=high fall=1 td=1u targ v(p2) val=low fall=1 td=1u
meas tran up_p2b trig v(p2b) val=low rise=1 td=1u targ v(p2b) val=high rise=1 td=1u
meas tran dn_p2b trig v(p2b) val=high fall=1 td=1u targ v(p2b) val=low fall=1 td=1u
meas tran up_p2d trig v(p2d) val=low rise=1 td=1u targ v(p2d) val=high rise=1 td=1u
meas tran dn_p2d trig v(p2d) val=high fall=1 td=1u targ v(p2d) val=low fall=1 td=1u
meas tran up_p2db trig v(p2db) val=low rise=1 td=1u targ v(p2db) val=high rise=1 td=1u
meas tran dn_p2db trig v(p2db) val=high fall=1 td=1u targ v(p2db) val=low fall=1 td=1u
meas tran up_lat trig v(lat) val=low rise=1 td=1u targ v(lat) val=high rise=1 td=1u
meas tran dn_lat trig v(lat) val=high fall=1 td=1u targ v(lat) val=low fall=1 td=1u
let edge_p1 = later(later(up_p1, dn_p1), later(up_p1b, dn_p1b))
let edge_p1d = later(later(up_p1d, dn_p1d), later(up_p1db, dn_p1db))
let edge_p2 = later(later(up_p2, dn_p2), later(up_p2b, dn_p2b))
let edge_p2d = later(later(up_p2d, dn_p2d), later(up_p2db, dn_p2db))
let edge = later(later(later(edge_p1, edge_p1d), later(edge_p2, edge_p2d)), later(up_lat, dn_lat))
let edge_ns = 1e9*edge

* Average the clock generator's supply power over one clock period
meas tran t_clk_first when v(clk)=half rise=1
meas tran t_clk_second when v(clk)=half rise=2
let supply_power = -v(vddd)*i(vddd)
meas tran power_avg avg supply_power from=$&t_clk_first to=$&t_clk_second
let power_uw = 1e6*power_avg

print nonoverlap_ns
print lag_ns
print edge_ns
print lat_rise_ns lat_fall_ns
print power_uw
.endc

.end
