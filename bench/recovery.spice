* Recovery from reset and from overload

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/sdm.spice

.param vdd=1.2
* Take the clock period as 1/256 kHz rounded to a whole number of 2^-40 s. The pulse source then
* puts the end of each period and the start of the next on the same breakpoint; with 3.90625 us
* they differ by a rounding error of 1e-20 s at some clocks, and ngspice stops there with
* "timestep too small".
.param tclk={4294967/1099511627776}

* Reset for four clocks at 0 V, then 0.5 V overload from clock 24 to 36, then 0.25 V
.param t_over={24*tclk+tclk/4} t_back={36*tclk+tclk/4}
VIP vinp_source 0 pwl(0 0.6 {t_over} 0.6 {t_over+2n} 0.85 {t_back} 0.85 {t_back+2n} 0.725)
VIN vinn_source 0 pwl(0 0.6 {t_over} 0.6 {t_over+2n} 0.35 {t_back} 0.35 {t_back+2n} 0.475)
VRST rst_source 0 pwl(0 {vdd} {4.25*tclk} {vdd} {4.25*tclk+2n} 0)
.include sdm_fixture.spice

.save v(vdda) v(code) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(xdut.selp0) v(xdut.selp1) v(xdut.selp2) v(xdut.selp3) v(xdut.selp4) v(xdut.selp5) v(xdut.selp6)
+ v(xdut.seln0) v(xdut.seln1) v(xdut.seln2) v(xdut.seln3) v(xdut.seln4) v(xdut.seln5) v(xdut.seln6)
+ v(xdut.onpb0) v(xdut.onpb1) v(xdut.onpb2) v(xdut.onpb3) v(xdut.onpb4) v(xdut.onpb5) v(xdut.onpb6)
.tran 20n {72*tclk} 0 {tclk/4} uic

.control
run
rusage time

* Check the run clock by clock, from the first fall of p2d after reset
let tclk = 4294967/1099511627776
let first_clock = 4
let last_clock = 70
.include sdm_checks.spice

* Take the integrator states at the end of each sampling phase, against the ideal loop's peaks
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
let v1_limit = 0.41
let v2_limit = 0.48

* Find the last clock outside the envelope after reset release, and after the input's return
let last_reset = 5
let last_overload = 36
let k = 5
while (k lt 71) and (checks_ok eq 1)
  let t = (k + 0.5)*tclk - 30e-9
  let state1 = missing
  let state2 = missing
  meas tran state1 find v1 at=$&t
  meas tran state2 find v2 at=$&t
  if (state1 eq missing) or (state2 eq missing)
    let checks_ok = 0
  end
  if (abs(state1) gt v1_limit) or (abs(state2) gt v2_limit)
    if k lt 24
      let last_reset = k + 1
    end
    if k ge 36
      let last_overload = k + 1
    end
  end
  let k = k + 1
end

* Print the figures only when every measure worked
if checks_ok eq 1
  let reset_clocks = last_reset - 5
  let overload_clocks = last_overload - 36
  echo "reset_clocks = $&reset_clocks"
  echo "overload_clocks = $&overload_clocks"
else
  echo "recovery: a measure or check failed, so the bench prints no figure"
end

* Stop here, because batch mode would otherwise run the netlist's transient again
quit
.endc

.end
