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

* Code square and reference span for the averages
BCODE2 code2 0 v=v(code)*v(code)
BSPAN span 0 v=v(vrefp)-v(vrefn)

.save v(vdda) v(code) v(code2) v(span) v(vin_value) i(VDDA) i(VDDD)
+ v(xdut.selp0) v(xdut.selp1) v(xdut.selp2) v(xdut.selp3) v(xdut.selp4) v(xdut.selp5) v(xdut.selp6)
+ v(xdut.seln0) v(xdut.seln1) v(xdut.seln2) v(xdut.seln3) v(xdut.seln4) v(xdut.seln5) v(xdut.seln6)
+ v(xdut.onpb0) v(xdut.onpb1) v(xdut.onpb2) v(xdut.onpb3) v(xdut.onpb4) v(xdut.onpb5) v(xdut.onpb6)
.tran 20n {116.25*tclk} 0 {tclk/4} uic

.control
run
rusage time

* Check the run clock by clock, from the first fall of p2d after reset
let tclk = 4294967/1099511627776
let first_clock = 4
let last_clock = 115
.include sdm_checks.spice

* Average the code over 96 clocks after reset and 16 settling clocks
let t_start = 20.25*tclk
let t_stop = 116.25*tclk
let vin = v(vin_value)[0]
let mean_code = missing
let mean_square = missing
let span_v = missing
let vdda_current = missing
let vddd_current = missing
if t_end ge t_stop - 1e-9
  meas tran mean_code avg v(code) from=$&t_start to=$&t_stop
  meas tran mean_square avg v(code2) from=$&t_start to=$&t_stop
  meas tran span_v avg v(span) from=$&t_start to=$&t_stop

  * Supply power, reference and bias current excluded
  meas tran vdda_current avg i(VDDA) from=$&t_start to=$&t_stop
  meas tran vddd_current avg i(VDDD) from=$&t_start to=$&t_stop
end
let supply = v(vdda)[length(time)-1]

* Print the figures only when every measure worked and the checks ran
let measured = (mean_code ne missing) and (mean_square ne missing) and (span_v ne missing)
let measured = measured and (vdda_current ne missing) and (vddd_current ne missing)
if measured and (checks_ok eq 1)
  let err_lsb = mean_code - 3.5 - vin*7/0.8
  let code_rms = sqrt(abs(mean_square - mean_code*mean_code))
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
