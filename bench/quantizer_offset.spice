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
.param lead=1.953125u
* Run at the sign-off's reltol of 1e-3
* Against 1e-4 the thresholds of two ss_cold samples agreed within the 1 mV search step, at half the
* CPU. The clock generator with delay cells no longer stops the latches' edges at 1e-3.

* Supplies ramped in 50 ns, as the modulator starts
Vdda vdda 0 pwl(0 0 50n {vdd})
Vddd vddd 0 pwl(0 0 50n {vdd})
Vbias vbias 0 pwl(0 0 50n {vdd})

* Reference through 10 ohm a pin
* The modulator's 100 nF a pin is left out: the comparators alone kick the taps by microvolts, and
* the capacitor stopped the ff_hot run with "timestep too small" at vrefp.
Vrefp refp 0 0.8
Rrefp refp vrefp 10
Vrefn refn 0 0.4
Rrefn refn vrefn 10
XLAD vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 ladder

* VCML from the bias block
Ibias 0 ibias 5u
XBIAS ibias vbias vbias vcmo vcmi vcml vbcm vbias 0 bias

* Clock through 1 kOhm with 1 ns edges, starting in p2 so that the first strobe already decides
* On 5 ns edges ngspice stepped across the switching behind the pin and stopped with "timestep too
* small" (doc/failure_clock_ramps.rst).
Vclk clksrc 0 pulse(0 {vdd} {lead} 1n 1n {period/2-1n} {period})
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
* The control block sets each pair between stops.
Vcm cm 0 {vdd/2}
Vsp1 sp1 cm dc 0
Vsn1 sn1 cm dc 0
Vsp2 sp2 cm dc 0
Vsn2 sn2 cm dc 0
Vsp3 sp3 cm dc 0
Vsn3 sn3 cm dc 0
Vsp4 sp4 cm dc 0
Vsn4 sn4 cm dc 0
Vsp5 sp5 cm dc 0
Vsn5 sn5 cm dc 0
Vsp6 sp6 cm dc 0
Vsn6 sn6 cm dc 0
Vsp7 sp7 cm dc 0
Vsn7 sn7 cm dc 0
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
XC1 vp1 vn1 t1 t7 thp1 thn1 lat p2b p2d p2db vcml vdda 0 comparator
XC2 vp2 vn2 t2 t6 thp2 thn2 lat p2b p2d p2db vcml vdda 0 comparator
XC3 vp3 vn3 t3 t5 thp3 thn3 lat p2b p2d p2db vcml vdda 0 comparator
XC4 vp4 vn4 t4 t4 thp4 thn4 lat p2b p2d p2db vcml vdda 0 comparator
XC5 vp5 vn5 t5 t3 thp5 thn5 lat p2b p2d p2db vcml vdda 0 comparator
XC6 vp6 vn6 t6 t2 thp6 thn6 lat p2b p2d p2db vcml vdda 0 comparator
XC7 vp7 vn7 t7 t1 thp7 thn7 lat p2b p2d p2db vcml vdda 0 comparator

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


.save v(thp1) v(thp2) v(thp3) v(thp4) v(thp5) v(thp6) v(thp7)
+ v(thn1) v(thn2) v(thn3) v(thn4) v(thn5) v(thn6) v(thn7)

.control
let period = 3.90625e-6
let lead = period/2

* Search each threshold over +-32 mV of ideal, halving all seven intervals once a clock
* Six decisions leave 1 mV. The model's runs change these two lines for a shorter search.
let range = 0.032
let steps = 6

let ideal = 0.1*(vector(7) - 3)
let lo = ideal - range
let hi = ideal + range
let vin = (lo + hi)/2
let above = vector(7)

* Set each pair of sources to its input
* Decision n comes as p1 falls at lead + (n - 1/2) period. The stop in the middle of the p2 that
* follows reads it and sets the input for the next p1.
let k = 0
while k < 7
  let j = k + 1
  let half = vin[k]/2
  set source = vsp$&j
  alter $source dc = $&half
  let half = -half
  set source = vsn$&j
  alter $source dc = $&half
  let k = k + 1
end
let tend = lead + steps*period
let reached = 1
let step = 1
while step <= steps
  let tpause = lead + (step - 0.25)*period
  stop when time > $&tpause
  if step = 1
    tran 2n $&tend 0 100n uic
  else
    resume
  end
  delete all
  let last = length(time) - 1
  if time[last] < tpause
    let reached = 0
    break
  end

  * Halve each interval on its comparator's decision
  let k = 0
  while k < 7
    let j = k + 1
    let above[k] = v(thp$&j)[last] - v(thn$&j)[last]
    if above[k] > 0
      let hi[k] = vin[k]
    else
      let lo[k] = vin[k]
    end
    let k = k + 1
  end
  let vin = (lo + hi)/2

  * Set the next inputs
  let k = 0
  while k < 7
    let j = k + 1
    let half = vin[k]/2
    set source = vsp$&j
    alter $source dc = $&half
    let half = -half
    set source = vsn$&j
    alter $source dc = $&half
    let k = k + 1
  end
  echo quantizer_offset: search step $&step of $&steps
  let step = step + 1
end

* Check that every stop was reached and every output is a valid level
let valid = reached
let k = 0
while k < 7
  let j = k + 1
  if abs(v(thp$&j)[last] - v(thn$&j)[last]) < 0.5
    let valid = 0
  end
  let k = k + 1
end

* Report each error against the ideal 0.1 (j - 4) V, or nothing when a search ended at its range
let width = 2*range/2^steps
let err = 1000*((lo + hi)/2 - ideal)
let maxerr = vecmax(abs(err))
if maxerr > 1000*(range - width)
  let valid = 0
  echo quantizer_offset: a threshold lies beyond the search range
end
if valid > 0
  let k = 0
  while k < 7
    let j = k + 1
    let errk = err[k]
    echo err{$&j}_mv = $&errk
    let k = k + 1
  end
  echo max_err_mv = $&maxerr
else
  echo quantizer_offset: a search did not finish, no figure printed
end
.endc

.end
