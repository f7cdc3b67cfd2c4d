* Quantizer threshold search

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/clockgen.spice
.include ../spice/ladder.spice
.include ../spice/comparator.spice
.include ../spice/quantizer.spice

.param vdd=1.2
.param period=3.90625u
.option method=gear reltol=1e-4 klu

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vbias vbias 0 {vdd}

* Reference, 10 ohm and 100 nF per pin
Vrefp refp 0 0.8
Rrefp refp vrefp 10
Crefp vrefp 0 100n
Vrefn refn 0 0.4
Rrefn refn vrefn 10
Crefn vrefn 0 100n

* Clock through 1 kOhm, starting in p1
Vclk clksrc 0 pulse({vdd} 0 {period/2} 2n 2n {period/2-2n} {period})
Rclk clksrc clk 1k
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db lat vddd 0 clockgen

* VCML stand-in, 3/4 of VDDA from a decoupled rppd divider
XRML1 vbias vcml 0 rppd w=2u l=77u
XRML2 vcml ml2 0 rppd w=2u l=77u
XRML3 ml2 ml3 0 rppd w=2u l=77u
XRML4 ml3 0 0 rppd w=2u l=77u
XCML vcml 0 cap_cmim w=50u l=50u

* Second integrator output: VCMO plus and minus half the input, through 2 kOhm into 0.5 pF
* The control block rewrites both PWL sources for every search step.
Vcmo cmo 0 {vdd/2}
Vdifp v2psrc cmo pwl(0 0 1u 0)
Vdifn v2nsrc cmo pwl(0 0 1u 0)
XRV2P v2psrc v2p 0 rppd w=2u l=15.2u
XRV2N v2nsrc v2n 0 rppd w=2u l=15.2u
Cv2p v2p 0 0.5p
Cv2n v2n 0 0.5p

* Quantizer under test
XQ v2p v2n vrefp vrefn thp0 thp1 thp2 thp3 thp4 thp5 thp6 thn0 thn1 thn2 thn3 thn4 thn5 thn6
+ lat p1d p2 p2d vcml vdda 0 quantizer

* Selection logic load
Cthp0 thp0 0 10f
Cthp1 thp1 0 10f
Cthp2 thp2 0 10f
Cthp3 thp3 0 10f
Cthp4 thp4 0 10f
Cthp5 thp5 0 10f
Cthp6 thp6 0 10f
Cthn0 thn0 0 10f
Cthn1 thn1 0 10f
Cthn2 thn2 0 10f
Cthn3 thn3 0 10f
Cthn4 thn4 0 10f
Cthn5 thn5 0 10f
Cthn6 thn6 0 10f

* Start every sampling node at VCML
* The top plates float in p1, so they get an initial condition to give the operating point a solution.
.ic v(xq.xc1.topp)={0.75*vdd} v(xq.xc1.topn)={0.75*vdd}
.ic v(xq.xc2.topp)={0.75*vdd} v(xq.xc2.topn)={0.75*vdd}
.ic v(xq.xc3.topp)={0.75*vdd} v(xq.xc3.topn)={0.75*vdd}
.ic v(xq.xc4.topp)={0.75*vdd} v(xq.xc4.topn)={0.75*vdd}
.ic v(xq.xc5.topp)={0.75*vdd} v(xq.xc5.topn)={0.75*vdd}
.ic v(xq.xc6.topp)={0.75*vdd} v(xq.xc6.topn)={0.75*vdd}
.ic v(xq.xc7.topp)={0.75*vdd} v(xq.xc7.topn)={0.75*vdd}

.save v(thp0) v(thp1) v(thp2) v(thp3) v(thp4) v(thp5) v(thp6)
+ v(thn0) v(thn1) v(thn2) v(thn3) v(thn4) v(thn5) v(thn6)
+ v(lat) v(vrefp) v(vrefn) v(vdda) i(Vdda)

.control
setplot const
let period = 3.90625e-6
let lo = vector(7)
let hi = vector(7)
let vin = vector(7)
let above = vector(7)
let span = vector(1)
let decisionns = vector(1)
let poweruw = vector(1)
let k = 0
while k < 7
  let lo[k] = 0.1*(k - 3) - 0.048
  let hi[k] = 0.1*(k - 3) + 0.048
  let k = k + 1
end

* Search all seven thresholds at once
* Each transient is a settling cycle and then one cycle per comparator, each at its own midpoint.
* V2 steps in the middle of p2, while the bottom plates sit on the taps.
let steps = 7
let tstop = 8*period
let step = 0
while step < steps
  let vin = (lo + hi)/2
  let wavep = 0*vector(34)
  let wavep[2] = 100e-9
  let wavep[4] = 110e-9
  let wavep[5] = 0.025
  let k = 1
  while k < 8
    let wavep[4*k + 2] = (k - 0.5)*period + 200e-9
    let wavep[4*k + 3] = wavep[4*k + 1]
    let wavep[4*k + 4] = (k - 0.5)*period + 210e-9
    let wavep[4*k + 5] = vin[k - 1]/2
    let k = k + 1
  end
  let waven = -1*wavep
  let k = 0
  while k < 17
    let waven[2*k] = wavep[2*k]
    let k = k + 1
  end
  alter @Vdifp[pwl] = wavep
  alter @Vdifn[pwl] = waven
  tran 10n $&tstop 0 100n

  * Read each comparator late in its own p2
  let k = 0
  while k < 7
    let window = (time gt ((k + 2)*period - 300e-9)) * (time lt ((k + 2)*period - 60e-9))
    let above[k] = vecmax(v(thp$&k)*window) - vecmax(v(thn$&k)*window)
    let k = k + 1
  end
  let span[0] = mean(v(vrefp)) - mean(v(vrefn))
  setplot const
  destroy all

  * Halve each interval
  let k = 0
  while k < 7
    if above[k] > 0
      let hi[k] = vin[k]
    else
      let lo[k] = vin[k]
    end
    let k = k + 1
  end
  let step = step + 1
  echo search step $&step of $&steps done
end

* Decide 1 mV above the middle threshold, and take the power of that cycle
let threshold = (lo + hi)/2
let wavep = 0*vector(10)
let wavep[2] = 100e-9
let wavep[3] = 0
let wavep[4] = 110e-9
let wavep[5] = -0.025
let wavep[6] = 0.5*period + 200e-9
let wavep[7] = -0.025
let wavep[8] = 0.5*period + 210e-9
let wavep[9] = (threshold[3] + 1e-3)/2
let waven = -1*wavep
let k = 0
while k < 5
  let waven[2*k] = wavep[2*k]
  let k = k + 1
end
alter @Vdifp[pwl] = wavep
alter @Vdifn[pwl] = waven
let tstop = 2*period
tran 10n $&tstop 0 100n
let supply = mean(v(vdda))
let half = supply/2
let tdecide = 1.5*period
meas tran tdecision trig v(lat) val=$&half rise=1 td=$&tdecide targ v(thp3) val=$&half rise=1 td=$&tdecide
meas tran qsupply integ i(Vdda) from=$&period to=$&tstop
let decisionns[0] = 1e9*tdecision
let poweruw[0] = -1e6*supply*qsupply/period/7
setplot const
destroy all

* Report the errors against the span at the pins
let err = 1000*(threshold - (vector(7) - 3)*span/4)
let maxerr = vecmax(abs(err))
let spanmv = 1000*span
echo span_mv = $&spanmv
let k = 0
while k < 7
  let m = k + 1
  let errk = err[k]
  echo err{$&m}_mv = $&errk
  let k = k + 1
end
echo max_err_mv = $&maxerr
echo decision_ns = $&decisionns
echo power_uw = $&poweruw
.endc

.end
