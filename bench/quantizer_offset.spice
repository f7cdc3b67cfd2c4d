* Quantizer threshold search

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/clockgen.spice
.include ../spice/bias.spice
.include ../spice/ladder.spice
.include ../spice/comparator.spice

.param vdd=1.2
.param period=3.90625u
.param lead=0.3u
.option method=gear reltol=1e-4


* Supplies, the comparators on their own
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
XLAD vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 ladder

* VCML from the bias block
Ibias 0 ibias 5u
XBIAS ibias vbias vbias vcmo vcmi vcml vbcm vbias 0 bias

* Clock through 1 kOhm, starting late in p1
Vclk clksrc 0 pulse({vdd} 0 {lead} 2n 2n {period/2-2n} {period})
Rclk clksrc clk 1k
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db lat vddd 0 clockgen

* Load the phases with the integrators and drivers
Cp1 p1 0 200f
Cp1b p1b 0 200f
Cp1d p1d 0 400f
Cp1db p1db 0 300f
Cp2 p2 0 200f
Cp2b p2b 0 150f
Cp2d p2d 0 300f
Cp2db p2db 0 200f
Clat lat 0 30f

* Second integrator's output, one copy a comparator
* OTA2 in p1 has about 1/(beta gm) = 16 kOhm (beta 0.5, gm 0.12 mS) and about 0.25 pF on its node.
* The control block rewrites each PWL pair.
Vcm cm 0 {vdd/2}
Vsp1 sp1 cm pwl(0 0 1 0)
Vsn1 sn1 cm pwl(0 0 1 0)
Vsp2 sp2 cm pwl(0 0 1 0)
Vsn2 sn2 cm pwl(0 0 1 0)
Vsp3 sp3 cm pwl(0 0 1 0)
Vsn3 sn3 cm pwl(0 0 1 0)
Vsp4 sp4 cm pwl(0 0 1 0)
Vsn4 sn4 cm pwl(0 0 1 0)
Vsp5 sp5 cm pwl(0 0 1 0)
Vsn5 sn5 cm pwl(0 0 1 0)
Vsp6 sp6 cm pwl(0 0 1 0)
Vsn6 sn6 cm pwl(0 0 1 0)
Vsp7 sp7 cm pwl(0 0 1 0)
Vsn7 sn7 cm pwl(0 0 1 0)
Rsp1 sp1 vp1 16k
Rsn1 sn1 vn1 16k
Rsp2 sp2 vp2 16k
Rsn2 sn2 vn2 16k
Rsp3 sp3 vp3 16k
Rsn3 sn3 vn3 16k
Rsp4 sp4 vp4 16k
Rsn4 sn4 vn4 16k
Rsp5 sp5 vp5 16k
Rsn5 sn5 vn5 16k
Rsp6 sp6 vp6 16k
Rsn6 sn6 vn6 16k
Rsp7 sp7 vp7 16k
Rsn7 sn7 vn7 16k
Cvp1 vp1 0 250f
Cvn1 vn1 0 250f
Cvp2 vp2 0 250f
Cvn2 vn2 0 250f
Cvp3 vp3 0 250f
Cvn3 vn3 0 250f
Cvp4 vp4 0 250f
Cvn4 vn4 0 250f
Cvp5 vp5 0 250f
Cvn5 vn5 0 250f
Cvp6 vp6 0 250f
Cvn6 vn6 0 250f
Cvp7 vp7 0 250f
Cvn7 vn7 0 250f

* Comparators, threshold 0.1 (j - 4) V
XC1 vp1 vn1 t1 t7 thp1 thn1 lat p1d p1db p2b p2d p2db vcml vdda 0 comparator
XC2 vp2 vn2 t2 t6 thp2 thn2 lat p1d p1db p2b p2d p2db vcml vdda 0 comparator
XC3 vp3 vn3 t3 t5 thp3 thn3 lat p1d p1db p2b p2d p2db vcml vdda 0 comparator
XC4 vp4 vn4 t4 t4 thp4 thn4 lat p1d p1db p2b p2d p2db vcml vdda 0 comparator
XC5 vp5 vn5 t5 t3 thp5 thn5 lat p1d p1db p2b p2d p2db vcml vdda 0 comparator
XC6 vp6 vn6 t6 t2 thp6 thn6 lat p1d p1db p2b p2d p2db vcml vdda 0 comparator
XC7 vp7 vn7 t7 t1 thp7 thn7 lat p1d p1db p2b p2d p2db vcml vdda 0 comparator

* Logic inputs
Cthp1 thp1 0 5f
Cthn1 thn1 0 5f
Cthp2 thp2 0 5f
Cthn2 thn2 0 5f
Cthp3 thp3 0 5f
Cthn3 thn3 0 5f
Cthp4 thp4 0 5f
Cthn4 thn4 0 5f
Cthp5 thp5 0 5f
Cthn5 thn5 0 5f
Cthp6 thp6 0 5f
Cthn6 thn6 0 5f
Cthp7 thp7 0 5f
Cthn7 thn7 0 5f
* Start the floating top plates at VCML, so the operating point in p1 has a solution
.ic v(xc1.topp)={0.75*vdd} v(xc1.topn)={0.75*vdd} v(xc2.topp)={0.75*vdd} v(xc2.topn)={0.75*vdd}
.ic v(xc3.topp)={0.75*vdd} v(xc3.topn)={0.75*vdd} v(xc4.topp)={0.75*vdd} v(xc4.topn)={0.75*vdd}
.ic v(xc5.topp)={0.75*vdd} v(xc5.topn)={0.75*vdd} v(xc6.topp)={0.75*vdd} v(xc6.topn)={0.75*vdd}
.ic v(xc7.topp)={0.75*vdd} v(xc7.topn)={0.75*vdd}
* Start the reference and the taps at their levels, since the operating point at ss_cold stalls on them otherwise
.ic v(vrefp)=0.8 v(vrefn)=0.4 v(t1)=0.45 v(t2)=0.5 v(t3)=0.55 v(t4)=0.6 v(t5)=0.65 v(t6)=0.7 v(t7)=0.75

* Start the set-reset stages with thp low, since they hold either state at the operating point
.ic v(thp1)=0 v(xc1.hold)={vdd} v(thp2)=0 v(xc2.hold)={vdd} v(thp3)=0 v(xc3.hold)={vdd}
.ic v(thp4)=0 v(xc4.hold)={vdd} v(thp5)=0 v(xc5.hold)={vdd} v(thp6)=0 v(xc6.hold)={vdd}
.ic v(thp7)=0 v(xc7.hold)={vdd}

.save v(thp1) v(thp2) v(thp3) v(thp4) v(thp5) v(thp6) v(thp7)
+ v(thn1) v(thn2) v(thn3) v(thn4) v(thn5) v(thn6) v(thn7)

.control
let period = 3.90625e-6
let lead = 0.3e-6
let ideal = 0.1*(vector(7) - 3)
let lo = ideal - 0.064
let hi = ideal + 0.064
let vin = vector(7)
let above = vector(7)

* Halve every interval at once, one decision a transient, 0.5 mV after eight steps
let tstop = lead + period + 0.3e-6
let tread = lead + period + 0.2e-6
let steps = 8
let step = 0
while step < steps
  let vin = (lo + hi)/2
  let k = 0
  while k < 7
    let j = k + 1
    let half = vin[k]/2
    let wave = vector(4)
    let wave[2] = 1
    let wave[1] = half
    let wave[3] = half
    set source = vsp$&j
    alter @{$source}[pwl] = wave
    let wave = -1*wave
    let wave[2] = 1
    set source = vsn$&j
    alter @{$source}[pwl] = wave
    let k = k + 1
  end
  tran 2n $&tstop 0 20n
  let late = time gt tread
  let k = 0
  while k < 7
    let j = k + 1
    let above[k] = vecmax(late*v(thp$&j)) - vecmax(late*v(thn$&j))
    let k = k + 1
  end
  setplot const
  destroy all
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
  echo quantizer_offset: search step $&step of $&steps
end

* Report each error against the ideal 0.1 (j - 4) V
let err = 1000*((lo + hi)/2 - ideal)
let maxerr = vecmax(abs(err))
let k = 0
while k < 7
  let j = k + 1
  let errk = err[k]
  echo err{$&j}_mv = $&errk
  let k = k + 1
end
echo max_err_mv = $&maxerr
.endc

.end
