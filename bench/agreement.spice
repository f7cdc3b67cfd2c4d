* Short DC record of the whole modulator

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/sdm.spice

.param vdd=1.2 vin=0
.param tclk={4294967/1099511627776}

* DC input, and reset for four clocks, released in the middle of p1
VIP vinp_source 0 {0.6+vin/2}
VIN vinn_source 0 {0.6-vin/2}
VRST rst_source 0 pwl(0 {vdd} {4.25*tclk} {vdd} {4.25*tclk+2n} 0)
.include sdm_fixture.spice

.save v(vdda) v(code)
+ v(xdut.selp0) v(xdut.selp1) v(xdut.selp2) v(xdut.selp3) v(xdut.selp4) v(xdut.selp5) v(xdut.selp6)
+ v(xdut.seln0) v(xdut.seln1) v(xdut.seln2) v(xdut.seln3) v(xdut.seln4) v(xdut.seln5) v(xdut.seln6)
+ v(xdut.onpb0) v(xdut.onpb1) v(xdut.onpb2) v(xdut.onpb3) v(xdut.onpb4) v(xdut.onpb5) v(xdut.onpb6)
.tran 20n {52.75*tclk} 0 {tclk/4} uic

.control
run
rusage time

* Check the run clock by clock, from the first fall of p2d after reset
let tclk = 4294967/1099511627776
let first_clock = 4
let last_clock = 51
.include sdm_checks.spice

* Take the codes of clocks 20 to 51, each in the middle of the clock after its p2d fall
let total = 0
let count = 0
let k = 20
while (k le last_clock) and (checks_ok eq 1)
  let t_code = (k + 1.5)*tclk
  let level = missing
  meas tran level find v(code) at=$&t_code
  if level eq missing
    let checks_ok = 0
  else
    let total = total + floor(level + 0.5)
    let count = count + 1
  end
  let k = k + 1
end

* Print the mean only when every measure worked and the checks ran
if (checks_ok eq 1) and (count eq 32)
  let mean_code = total/count
  echo "mean_code = $&mean_code"
else
  echo "agreement: a measure or check failed, so the bench prints no figure"
end

* Stop here, because batch mode would otherwise run the netlist's transient again
quit
.endc

.end
