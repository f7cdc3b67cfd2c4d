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

* Reset for four clocks at 0 V, then 0.5 V overload from clock 36 to 48, then 0.25 V
* Start the overload 32 clocks after the release of reset and run 32 clocks past its end, so that
* either window can show a recovery as long as the limit.
.param t_over={36*tclk+tclk/4} t_back={48*tclk+tclk/4}
VIP vinp_source 0 pwl(0 0.6 {t_over} 0.6 {t_over+2n} 0.85 {t_back} 0.85 {t_back+2n} 0.725)
VIN vinn_source 0 pwl(0 0.6 {t_over} 0.6 {t_over+2n} 0.35 {t_back} 0.35 {t_back+2n} 0.475)
VRST rst_source 0 pwl(0 {vdd} {4.25*tclk} {vdd} {4.25*tclk+2n} 0)
.include sdm_fixture.spice

.save v(vdda) v(code) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.lat) v(xdut.p2)
+ v(xdut.thp0) v(xdut.thp1) v(xdut.thp2) v(xdut.thp3) v(xdut.thp4) v(xdut.thp5) v(xdut.thp6)
+ v(xdut.selp0) v(xdut.selp1) v(xdut.selp2) v(xdut.selp3) v(xdut.selp4) v(xdut.selp5) v(xdut.selp6)
+ v(xdut.seln0) v(xdut.seln1) v(xdut.seln2) v(xdut.seln3) v(xdut.seln4) v(xdut.seln5) v(xdut.seln6)
+ v(xdut.onpb0) v(xdut.onpb1) v(xdut.onpb2) v(xdut.onpb3) v(xdut.onpb4) v(xdut.onpb5) v(xdut.onpb6)

.tran 20n {82*tclk} 0 {tclk/4} uic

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
let last_clock = 80
.include sdm_checks.spice

* Take the integrator states at the end of each sampling phase, against the ideal loop's peaks
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
let v1_limit = 0.41
let v2_limit = 0.48

* Find the last clock outside the envelope in each window. A window starts in the clock where
* reset falls or the input returns, whose state still shows the earlier input, and ends 32 clocks
* later.
let reset_start = 4
let reset_end = 36
let overload_start = 48
let overload_end = 80
let last_reset = reset_start
let last_overload = overload_start
let k = reset_start
while (k le overload_end) and (checks_ok eq 1)
  let t = (k + 0.5)*tclk - 30e-9
  let state1 = missing
  let state2 = missing
  meas tran state1 find v1 at=$&t
  meas tran state2 find v2 at=$&t
  if (state1 eq missing) or (state2 eq missing)
    let checks_ok = 0
  end
  if (abs(state1) gt v1_limit) or (abs(state2) gt v2_limit)
    if k le reset_end
      let last_reset = k + 1
    end
    if k ge overload_start
      let last_overload = k + 1
    end
  end
  let k = k + 1
end

* Print a figure only when every measure worked and its window ends inside the envelope
if checks_ok eq 1
  if last_reset le reset_end
    let reset_clocks = last_reset - reset_start
    echo "reset_clocks = $&reset_clocks"
  else
    echo "recovery: the states are still outside the envelope at clock $&reset_end, so no reset_clocks"
  end
  if last_overload le overload_end
    let overload_clocks = last_overload - overload_start
    echo "overload_clocks = $&overload_clocks"
  else
    echo "recovery: the states are still outside the envelope at clock $&overload_end, so no overload_clocks"
  end
else
  echo "recovery: a measure or check failed, so the bench prints no figure"
end

* Stop here, because batch mode would otherwise run the netlist's transient again
quit
.endc

.end
