* DWA logic in d_cosim testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice

.param vdd=1.2
.param period=3.906u
.option method=gear reltol=1e-4

Vddd vddd 0 {vdd}

* Step the code in the middle of each p1
Vcode code 0 pwl(0 0
+ {1*period+0.25*period} 0 {1*period+0.25*period+1n} 3
+ {2*period+0.25*period} 3 {2*period+0.25*period+1n} 5
+ {3*period+0.25*period} 5 {3*period+0.25*period+1n} 7
+ {4*period+0.25*period} 7 {4*period+0.25*period+1n} 0
+ {5*period+0.25*period} 0 {5*period+0.25*period+1n} 6
+ {6*period+0.25*period} 6 {6*period+0.25*period+1n} 1
+ {7*period+0.25*period} 1 {7*period+0.25*period+1n} 2
+ {8*period+0.25*period} 2 {8*period+0.25*period+1n} 4
+ {9*period+0.25*period} 4 {9*period+0.25*period+1n} 3
+ {10*period+0.25*period} 3 {10*period+0.25*period+1n} 5
+ )

* Open the decision window from just after p1 falls until just after p2d falls
Vdecide decide 0 pulse(0 1 {period/2+10n} 0.2n 0.2n {period/2} {period})

* Drive the comparator rails through inverters from inverted sources
Bthp0 thp0_in 0 v = {vdd}*(1 - v(decide)*(v(code) > 0.5))
Bthp1 thp1_in 0 v = {vdd}*(1 - v(decide)*(v(code) > 1.5))
Bthp2 thp2_in 0 v = {vdd}*(1 - v(decide)*(v(code) > 2.5))
Bthp3 thp3_in 0 v = {vdd}*(1 - v(decide)*(v(code) > 3.5))
Bthp4 thp4_in 0 v = {vdd}*(1 - v(decide)*(v(code) > 4.5))
Bthp5 thp5_in 0 v = {vdd}*(1 - v(decide)*(v(code) > 5.5))
Bthp6 thp6_in 0 v = {vdd}*(1 - v(decide)*(v(code) > 6.5))
Bthn0 thn0_in 0 v = {vdd}*(1 - v(decide)*(v(code) < 0.5))
Bthn1 thn1_in 0 v = {vdd}*(1 - v(decide)*(v(code) < 1.5))
Bthn2 thn2_in 0 v = {vdd}*(1 - v(decide)*(v(code) < 2.5))
Bthn3 thn3_in 0 v = {vdd}*(1 - v(decide)*(v(code) < 3.5))
Bthn4 thn4_in 0 v = {vdd}*(1 - v(decide)*(v(code) < 4.5))
Bthn5 thn5_in 0 v = {vdd}*(1 - v(decide)*(v(code) < 5.5))
Bthn6 thn6_in 0 v = {vdd}*(1 - v(decide)*(v(code) < 6.5))
Xthp0 thp0 thp0_in vddd 0 sg13g2_inv_1
Xthp1 thp1 thp1_in vddd 0 sg13g2_inv_1
Xthp2 thp2 thp2_in vddd 0 sg13g2_inv_1
Xthp3 thp3 thp3_in vddd 0 sg13g2_inv_1
Xthp4 thp4 thp4_in vddd 0 sg13g2_inv_1
Xthp5 thp5 thp5_in vddd 0 sg13g2_inv_1
Xthp6 thp6 thp6_in vddd 0 sg13g2_inv_1
Xthn0 thn0 thn0_in vddd 0 sg13g2_inv_1
Xthn1 thn1 thn1_in vddd 0 sg13g2_inv_1
Xthn2 thn2 thn2_in vddd 0 sg13g2_inv_1
Xthn3 thn3 thn3_in vddd 0 sg13g2_inv_1
Xthn4 thn4 thn4_in vddd 0 sg13g2_inv_1
Xthn5 thn5 thn5_in vddd 0 sg13g2_inv_1
Xthn6 thn6 thn6_in vddd 0 sg13g2_inv_1

* Drive p2d, reset and enable through inverters
Vp2d p2d_in 0 pulse({vdd} 0 {period/2+3n} 0.5n 0.5n {period/2-1n} {period})
Vrst rst_in 0 pwl(0 0 1u 0 1.001u {vdd} {7.3*period} {vdd} {7.3*period+1n} 0 {7.4*period} 0 {7.4*period+1n} {vdd})
Vdwa_en dwa_en_in 0 pwl(0 0 {9.1*period} 0 {9.1*period+1n} {vdd})
Xp2d p2d p2d_in vddd 0 sg13g2_inv_1
Xrst rst rst_in vddd 0 sg13g2_inv_1
Xdwa_en dwa_en dwa_en_in vddd 0 sg13g2_inv_1

* Convert the rails at half the supply
Ain [ thp0 thp1 thp2 thp3 thp4 thp5 thp6 thn0 thn1 thn2 thn3 thn4 thn5 thn6 p2d rst dwa_en ]
+ [ thp0_d thp1_d thp2_d thp3_d thp4_d thp5_d thp6_d thn0_d thn1_d thn2_d thn3_d thn4_d thn5_d thn6_d p2d_d rst_d dwa_en_d ] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Run the logic
Adwa [ thp0_d thp1_d thp2_d thp3_d thp4_d thp5_d thp6_d thn0_d thn1_d thn2_d thn3_d thn4_d thn5_d thn6_d p2d_d rst_d dwa_en_d ]
+ [ selp0_d selp1_d selp2_d selp3_d selp4_d selp5_d selp6_d seln0_d seln1_d seln2_d seln3_d seln4_d seln5_d seln6_d dout0_d dout1_d dout2_d ] null dwa_logic

* Name the library from the project root, because d_cosim opens a relative path from the run folder.
.model dwa_logic d_cosim(simulation="$ROOT/build/dwa_cosim.so" delay=0.3n)

* Return the selects with cell-like edges
Aout [ selp0_d selp1_d selp2_d selp3_d selp4_d selp5_d selp6_d seln0_d seln1_d seln2_d seln3_d seln4_d seln5_d seln6_d dout0_d dout1_d dout2_d ]
+ [ selp0 selp1 selp2 selp3 selp4 selp5 selp6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 dout0 dout1 dout2 ] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

* Load the selects with the unit gating
Xgatep0 gatep0 selp0 p2d vddd 0 sg13g2_nand2_1
Xgatep1 gatep1 selp1 p2d vddd 0 sg13g2_nand2_1
Xgatep2 gatep2 selp2 p2d vddd 0 sg13g2_nand2_1
Xgatep3 gatep3 selp3 p2d vddd 0 sg13g2_nand2_1
Xgatep4 gatep4 selp4 p2d vddd 0 sg13g2_nand2_1
Xgatep5 gatep5 selp5 p2d vddd 0 sg13g2_nand2_1
Xgatep6 gatep6 selp6 p2d vddd 0 sg13g2_nand2_1
Xgaten0 gaten0 seln0 p2d vddd 0 sg13g2_nand2_1
Xgaten1 gaten1 seln1 p2d vddd 0 sg13g2_nand2_1
Xgaten2 gaten2 seln2 p2d vddd 0 sg13g2_nand2_1
Xgaten3 gaten3 seln3 p2d vddd 0 sg13g2_nand2_1
Xgaten4 gaten4 seln4 p2d vddd 0 sg13g2_nand2_1
Xgaten5 gaten5 seln5 p2d vddd 0 sg13g2_nand2_1
Xgaten6 gaten6 seln6 p2d vddd 0 sg13g2_nand2_1

* Add wire loads
XCW_thp0 thp0 0 cparasitic c=5f
XCW_thp1 thp1 0 cparasitic c=5f
XCW_thp2 thp2 0 cparasitic c=5f
XCW_thp3 thp3 0 cparasitic c=5f
XCW_thp4 thp4 0 cparasitic c=5f
XCW_thp5 thp5 0 cparasitic c=5f
XCW_thp6 thp6 0 cparasitic c=5f
XCW_thn0 thn0 0 cparasitic c=5f
XCW_thn1 thn1 0 cparasitic c=5f
XCW_thn2 thn2 0 cparasitic c=5f
XCW_thn3 thn3 0 cparasitic c=5f
XCW_thn4 thn4 0 cparasitic c=5f
XCW_thn5 thn5 0 cparasitic c=5f
XCW_thn6 thn6 0 cparasitic c=5f
XCW_p2d p2d 0 cparasitic c=10f
XCW_rst rst 0 cparasitic c=5f
XCW_dwa_en dwa_en 0 cparasitic c=5f
XCW_selp0 selp0 0 cparasitic c=10f
XCW_selp1 selp1 0 cparasitic c=10f
XCW_selp2 selp2 0 cparasitic c=10f
XCW_selp3 selp3 0 cparasitic c=10f
XCW_selp4 selp4 0 cparasitic c=10f
XCW_selp5 selp5 0 cparasitic c=10f
XCW_selp6 selp6 0 cparasitic c=10f
XCW_seln0 seln0 0 cparasitic c=10f
XCW_seln1 seln1 0 cparasitic c=10f
XCW_seln2 seln2 0 cparasitic c=10f
XCW_seln3 seln3 0 cparasitic c=10f
XCW_seln4 seln4 0 cparasitic c=10f
XCW_seln5 seln5 0 cparasitic c=10f
XCW_seln6 seln6 0 cparasitic c=10f
XCW_gatep0 gatep0 0 cparasitic c=5f
XCW_gatep1 gatep1 0 cparasitic c=5f
XCW_gatep2 gatep2 0 cparasitic c=5f
XCW_gatep3 gatep3 0 cparasitic c=5f
XCW_gatep4 gatep4 0 cparasitic c=5f
XCW_gatep5 gatep5 0 cparasitic c=5f
XCW_gatep6 gatep6 0 cparasitic c=5f
XCW_gaten0 gaten0 0 cparasitic c=5f
XCW_gaten1 gaten1 0 cparasitic c=5f
XCW_gaten2 gaten2 0 cparasitic c=5f
XCW_gaten3 gaten3 0 cparasitic c=5f
XCW_gaten4 gaten4 0 cparasitic c=5f
XCW_gaten5 gaten5 0 cparasitic c=5f
XCW_gaten6 gaten6 0 cparasitic c=5f
XCW_dout0 dout0 0 cparasitic c=5f
XCW_dout1 dout1 0 cparasitic c=5f
XCW_dout2 dout2 0 cparasitic c=5f

.save v(code) v(vddd) v(selp0) v(selp1) v(selp2) v(selp3) v(selp4) v(selp5) v(selp6) v(seln0) v(seln1) v(seln2) v(seln3) v(seln4) v(seln5) v(seln6) v(dout0) v(dout1) v(dout2)

.control
tran 10n 45u
echo "dwa_cosim: simulated 11 clock periods"

* Resample on a 10 ns grid so that times become indices
linearize
let step = 10n
let period = 3.906u
let half = mean(v(vddd))/2

* Codes decided in cycles 1 to 10, reset in p1 of cycle 7, DWA off from cycle 9
compose codes values 0 3 5 7 0 6 1 2 4 3 5
compose enables values 1 1 1 1 1 1 1 1 1 0 0

let dwa_errors = 0
let dout_errors = 0
let pointer = 0
let n = 1
while n < 11
  if n = 7
    let pointer = 0
  end
  let start = pointer*enables[n]
  let code = codes[n]

  * Check that p1 selects nothing
  let index = floor((n + 0.2)*period/step)
  let i = 0
  while i < 7
    let dwa_errors = dwa_errors + (v(selp$&i)[index] gt half) + (v(seln$&i)[index] gt half)
    let i = i + 1
  end

  * Check that p2 selects the code from the unit after the last one used
  let index = floor((n + 0.75)*period/step)
  let i = 0
  while i < 7
    let offset = i - start + 7 - 7*((i - start + 7) ge 7)
    let wanted = offset lt code
    let dwa_errors = dwa_errors + ((v(selp$&i)[index] gt half) ne wanted)
    let dwa_errors = dwa_errors + ((v(seln$&i)[index] gt half) eq wanted)
    let i = i + 1
  end

  * Check DOUT after the falling edge of p2d
  let index = floor((n + 1.2)*period/step)
  let dout = (v(dout0)[index] gt half) + 2*(v(dout1)[index] gt half) + 4*(v(dout2)[index] gt half)
  let dout_errors = dout_errors + (dout ne code)

  let pointer = (start + code - 7*((start + code) ge 7))*enables[n]
  echo "dwa_cosim: cycle $&n code $&code start $&start dout $&dout"
  let n = n + 1
end

* Check that reset cleared DOUT
let index = floor(7.45*period/step)
let dout = (v(dout0)[index] gt half) + 2*(v(dout1)[index] gt half) + 4*(v(dout2)[index] gt half)
let dout_errors = dout_errors + (dout ne 0)

print dwa_errors dout_errors
.endc

.end
