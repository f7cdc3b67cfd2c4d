* DC tracking of the whole modulator

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/sdm.spice

.param vdd=1.2 vin=0
* Take the clock period as 1/256 kHz rounded to a whole number of 2^-40 s. The pulse source then
* puts the end of each period and the start of the next on the same breakpoint; with 3.90625 us
* they differ by a rounding error of 1e-20 s at some clocks, and ngspice stops there with
* "timestep too small".
.param tclk={4294967/1099511627776}

* DC input, and reset for four clocks, released in the middle of p1
VIP vinp_source 0 {0.6+vin/2}
VIN vinn_source 0 {0.6-vin/2}
VRST rst_source 0 pwl(0 {vdd} {4.25*tclk} {vdd} {4.25*tclk+2n} 0)
VVIN vin_value 0 {vin}
.include sdm_fixture.spice

* Reference span for the averages
BSPAN span 0 v=v(vrefp)-v(vrefn)

.save v(vdda) v(code) v(span) v(vin_value) i(VDDA) i(VDDD) v(xdut.lat) v(xdut.p2)
+ v(xdut.thp0) v(xdut.thp1) v(xdut.thp2) v(xdut.thp3) v(xdut.thp4) v(xdut.thp5) v(xdut.thp6)
+ v(xdut.selp0) v(xdut.selp1) v(xdut.selp2) v(xdut.selp3) v(xdut.selp4) v(xdut.selp5) v(xdut.selp6)
+ v(xdut.seln0) v(xdut.seln1) v(xdut.seln2) v(xdut.seln3) v(xdut.seln4) v(xdut.seln5) v(xdut.seln6)
+ v(xdut.onpb0) v(xdut.onpb1) v(xdut.onpb2) v(xdut.onpb3) v(xdut.onpb4) v(xdut.onpb5) v(xdut.onpb6)
.tran 20n {116.25*tclk} 0 {tclk/4} uic

.control
* Power up at reltol 1e-3, then run the loop at 3e-3
* Three clocks cover the supply ramp and the settling of the bias and both common-mode loops, whose
* long smooth ramps end in bends where a looser tolerance takes one step too many and stops. The
* note on solver tolerance compares the loop at 3e-3 with runs at reltol 1e-4.
stop when time > 11.7u
run
delete all
option reltol=3e-3
resume
rusage all

* Check the run clock by clock, from the first fall of p2d after reset
let tclk = 4294967/1099511627776
let first_clock = 4
let last_clock = 115
.include sdm_checks.spice

* Take the 96 codes after reset and 16 settling clocks, each after the fall of p2d in its clock
let t_start = 20.25*tclk
let t_stop = 116.25*tclk
let vin = v(vin_value)[0]
let total = 0
let square = 0
let count = 0
let k = 20
while (k le last_clock) and (checks_ok eq 1)
  let t_code = (k + 1.2)*tclk
  let level = missing
  meas tran level find v(code) at=$&t_code
  if level eq missing
    let checks_ok = 0
  else
    let value = floor(level + 0.5)
    let total = total + value
    let square = square + value*value
    let count = count + 1
  end
  let k = k + 1
end

* Average the reference span and the supply currents over the same clocks
let span_v = missing
let vdda_current = missing
let vddd_current = missing
if t_end ge t_stop - 1e-9
  meas tran span_v avg v(span) from=$&t_start to=$&t_stop
  meas tran vdda_current avg i(VDDA) from=$&t_start to=$&t_stop
  meas tran vddd_current avg i(VDDD) from=$&t_start to=$&t_stop
end
let supply = v(vdda)[length(time)-1]

* Print the figures only when every measure worked and the checks ran
let measured = (count eq 96) and (span_v ne missing)
let measured = measured and (vdda_current ne missing) and (vddd_current ne missing)
if measured and (checks_ok eq 1)
  let mean_code = total/count
  let err_lsb = mean_code - 3.5 - vin*7/0.8
  let code_rms = sqrt(abs(square/count - mean_code*mean_code))
  let power_uw = -(vdda_current + vddd_current)*supply*1e6
  echo "mean_code = $&mean_code"
  echo "err_lsb = $&err_lsb"
  echo "code_rms = $&code_rms"
  echo "span_v = $&span_v"
  echo "power_uw = $&power_uw"
else
  echo "dc_tracking: a measure or check failed, so the bench prints no figure"
end

* Stop here, because batch mode would otherwise run the netlist's transient again
quit
.endc

.end
