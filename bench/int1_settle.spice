* First integrator settling

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/sc1.spice
.include ../spice/sc2.spice
.include ../spice/dac_driver.spice
.include ../spice/integ1.spice

.param vdd=1.2
.param tclk=3.90625u
.option method=gear reltol=1e-4

* supplies ramped in 50 ns with reset high, as at power-up
VDDA vdda 0 pwl(0 0 50n {vdd})
VDDD vddd 0 pwl(0 0 50n {vdd})

* full-scale input X = +0.4 V through 1 kOhm per side
VIP vinp_source 0 0.8
VIN vinn_source 0 0.4
RIP vinp_source vinp 1k
RIN vinn_source vinn 1k

* reference: 10 ohm and 100 nF per pin
VRP vrefp_source 0 0.8
VRN vrefn_source 0 0.4
RRP vrefp_source vrefp 10
RRN vrefn_source vrefn 10
CRP vrefp 0 100n
CRN vrefn 0 100n

* bias current from its own supply
IBIAS 0 ibias 5u

* reset for four clocks through 1 kOhm with 0.5 ns edges
VRST rst_source 0 pwl(0 {vdd} {4*tclk} {vdd} {4*tclk+0.5n} 0)
RRST rst_source rst_in 1k

* Drive the phases from sources through 1 kOhm with the clock generator's typical timing: p1
* rises 3 ns into each clock, p1d and p2d lag by 0.5 ns, and 2.5 ns separate p1 and p2.
* The generator's delay cells took more than half of this run's time points, and the
* settling after p2 rises does not depend on them.
VP1 p1_source 0 pulse(0 {vdd} 3n 0.5n 0.5n {tclk/2-2.5n} {tclk})
VP1B p1b_source 0 pulse({vdd} 0 3n 0.5n 0.5n {tclk/2-2.5n} {tclk})
VP1D p1d_source 0 pulse(0 {vdd} 3.5n 0.5n 0.5n {tclk/2-2.5n} {tclk})
VP1DB p1db_source 0 pulse({vdd} 0 3.5n 0.5n 0.5n {tclk/2-2.5n} {tclk})
VP2 p2_source 0 pulse(0 {vdd} {tclk/2+4n} 0.5n 0.5n {tclk/2-5.5n} {tclk})
VP2B p2b_source 0 pulse({vdd} 0 {tclk/2+4n} 0.5n 0.5n {tclk/2-5.5n} {tclk})
VP2D p2d_source 0 pulse(0 {vdd} {tclk/2+4.5n} 0.5n 0.5n {tclk/2-5.5n} {tclk})
VP2DB p2db_source 0 pulse({vdd} 0 {tclk/2+4.5n} 0.5n 0.5n {tclk/2-5.5n} {tclk})
RP1 p1_source p1 1k
RP1B p1b_source p1b 1k
RP1D p1d_source p1d 1k
RP1DB p1db_source p1db 1k
RP2 p2_source p2 1k
RP2B p2b_source p2b 1k
RP2D p2d_source p2d 1k
RP2DB p2db_source p2db 1k

* code 0: every unit to the negative reference, as the logic drives it
VSELP selp 0 0
VSELN seln 0 {vdd}

* reset drivers and bias as in the modulator
XRSTB rstb rst_in vddd 0 sg13g2_inv_2
XRST rst rstb vddd 0 sg13g2_inv_2
XBIAS ibias ib1 vdda vcmo vcmi vcml vbcm vdda 0 bias
XDRV selp selp selp selp selp selp selp seln seln seln seln seln seln seln p2d
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ vddd 0 dac_driver

* first integrator
XI1 vinp vinn vrefp vrefn vcmi vcmo vbcm ib1 v1p v1n
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ p1 p1b p1d p1db p2 p2b rst rstb vdda 0 integ1

* Load V1 with the second stage's capacitor network, its summing nodes and outputs held at
* their nominal levels. The second amplifier is left out, because V1 reaches sc2 only through
* switches that are open in p2, and in p1 the top plates sit on VCMI.
VSUM2 sum2 0 pwl(0 0 50n {vdd/4})
VOUT2 out2 0 pwl(0 0 50n {vdd/2})
XL2 v1p v1n vrefp vrefn vcmi sum2 sum2 out2 out2
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ p1 p1d p1db p2 rst rstb vdda 0 sc2

.save v(v1p) v(v1n) v(p2) v(vdda)
.tran 5n {5*tclk} 0 20n uic

.control
echo "int1_settle: five clocks from power-up, the last one measured"
run

* first integration phase after reset: V1 steps by g1 x 0.8 V = 0.4 V
let tclk = 3.90625e-6
let half = 0.5*vecmax(v(vdda))
let v1 = v(v1p) - v(v1n)
let t_begin = 4.5*tclk - 50e-9
let t_final = 5*tclk - 30e-9
let missing = -1e30
let t_p2 = missing
let v1_start = missing
let v1_final = missing
let t_last = missing
let v1_tail_a = missing
let v1_tail_b = missing
meas tran t_p2 when v(p2)=$&half rise=1 from=$&t_begin
meas tran v1_start find v1 at=$&t_begin
meas tran v1_final find v1 at=$&t_final
let error = abs(v1 - v1_final)
let band = 1e-3*0.4
if t_p2 ne missing
  meas tran t_last when error=$&band fall=last from=$&t_p2 to=$&t_final
end

* Estimate the step left at the end of p2 from the geometric tail of the last 0.6 us
* A tail that no longer shrinks is numerical noise, and its last change is taken as the bound.
let t_tail_a = t_final - 0.6e-6
let t_tail_b = t_final - 0.3e-6
meas tran v1_tail_a find v1 at=$&t_tail_a
meas tran v1_tail_b find v1 at=$&t_tail_b

* Print the figures only when every measure worked
let measured = (t_p2 ne missing) and (v1_start ne missing) and (v1_final ne missing)
let measured = measured and (t_last ne missing) and (v1_tail_a ne missing) and (v1_tail_b ne missing)
if measured
  let t_settle_us = (t_last - t_p2)*1e6
  let v1_step_v = v1_final - v1_start
  let change_a = v1_tail_b - v1_tail_a
  let change_b = v1_final - v1_tail_b
  let residual = abs(change_b)
  if abs(change_b) < abs(change_a)
    let residual = change_b*change_b/abs(change_a - change_b)
  end
  let settle_error = residual/abs(v1_step_v)
  echo "v1_step_v = $&v1_step_v"
  echo "t_settle_us = $&t_settle_us"
  echo "settle_error = $&settle_error"
else
  echo "int1_settle: a measure failed, so the bench prints no figure"
end

rusage elapsed

* stop here, because batch mode would otherwise run the netlist's transient again
quit
.endc

.end
