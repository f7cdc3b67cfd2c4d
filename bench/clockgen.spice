* Clock generator testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/clockgen.spice

.param vdd=1.2
.param period=3.906u
.option method=gear reltol=1e-4

* Ramp the supply, because the kit's models find no operating point for the delay loop at ss_cold
Vddd vddd 0 pwl(0 0 50n {vdd})

* Feed the clock through the pin resistance
Vclk clksource 0 pulse(0 {vdd} 0.2u 2n 2n {period/2-2n} {period})
Rclk clksource clk 1k

Xdut clk p1 p1b p1d p1db p2 p2b p2d p2db lat vddd 0 clockgen

* Load each phase with its switch gates
XCL_p1 p1 0 cparasitic c=0.2p
XCL_p1b p1b 0 cparasitic c=0.2p
XCL_p1d p1d 0 cparasitic c=0.5p
XCL_p1db p1db 0 cparasitic c=0.5p
XCL_p2 p2 0 cparasitic c=0.2p
XCL_p2b p2b 0 cparasitic c=0.2p
XCL_p2d p2d 0 cparasitic c=0.4p
XCL_p2db p2db 0 cparasitic c=0.4p
XCL_lat lat 0 cparasitic c=0.1p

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
meas tran t_p1_fall when v(p1)=half fall=1 td=1u
meas tran t_p1d_fall when v(p1d)=half fall=1 td=1u
meas tran t_p2_rise when v(p2)=half rise=1 td=1u

* Time the rising clock edge at 4.106 us
meas tran t_p2_fall when v(p2)=half fall=1 td=3u
meas tran t_p2d_fall when v(p2d)=half fall=1 td=3u
meas tran t_p1_rise when v(p1)=half rise=1 td=3u

* Compute the gaps
let gap_12 = t_p2_rise - t_p1d_fall
let gap_21 = t_p1_rise - t_p2d_fall
let gap = gap_21 + (gap_12 - gap_21)*(gap_12 lt gap_21)
let nonoverlap_ns = 1e9*gap
let p1_p1d_ns = 1e9*(t_p1d_fall - t_p1_fall)
let p2_p2d_ns = 1e9*(t_p2d_fall - t_p2_fall)

* Time the strobe against p1
meas tran t_lat_rise when v(lat)=half rise=1 td=1u
meas tran t_lat_fall when v(lat)=half fall=1 td=3u
let lat_rise_ns = 1e9*(t_lat_rise - t_p1_fall)
let lat_fall_ns = 1e9*(t_lat_fall - t_p1_rise)
echo "clockgen: gaps measured"

* Find the slowest output edge from 10 to 90 percent
let edge = 0
foreach node p1 p1b p1d p1db p2 p2b p2d p2db lat
  meas tran edge_up trig v($node) val=low rise=1 td=1u targ v($node) val=high rise=1 td=1u
  meas tran edge_down trig v($node) val=high fall=1 td=1u targ v($node) val=low fall=1 td=1u
  let edge = edge + (edge_up - edge)*(edge_up gt edge)
  let edge = edge + (edge_down - edge)*(edge_down gt edge)
end
let edge_ns = 1e9*edge

* Find the worst skew between each phase and its complement
let skew = 0
foreach node p1 p1d p2 p2d
  meas tran t_true_rise when v($node)=half rise=1 td=1u
  meas tran t_true_fall when v($node)=half fall=1 td=1u
  meas tran t_comp_rise when v({$node}b)=half rise=1 td=1u
  meas tran t_comp_fall when v({$node}b)=half fall=1 td=1u
  let skew_rise = abs(t_true_rise - t_comp_fall)
  let skew_fall = abs(t_true_fall - t_comp_rise)
  let skew = skew + (skew_rise - skew)*(skew_rise gt skew)
  let skew = skew + (skew_fall - skew)*(skew_fall gt skew)
end
let skew_ns = 1e9*skew

* Average the supply power over one period
let supply_power = -v(vddd)*i(vddd)
meas tran power_avg avg supply_power from=0.2u to=4.106u
let power_uw = 1e6*power_avg

print nonoverlap_ns p1_p1d_ns p2_p2d_ns edge_ns skew_ns lat_rise_ns lat_fall_ns power_uw
.endc

.end
