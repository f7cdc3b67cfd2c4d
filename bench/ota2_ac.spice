* Second OTA loop gain in its integrator and quantizer load

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/sc2.spice
.include ../spice/dac_driver.spice
.include ../spice/ladder.spice
.include ../spice/comparator.spice
.include ../spice/quantizer.spice

.param vdd=1.2
.param tclk=3.90625u
.param vin={0.4/7}
.param state=2 cmtarget={vdd/2} cmcguess=0.3
.option method=gear reltol=1e-4

* Give every node 1 TOhm to ground, because the comparators' top plates and latch tails float
* in the frozen sampling state and would leave the operating point undefined.
.option rshunt=1e12

* Supply the clocked OTA and bias from their own sources for power
VDDA vdda 0 {vdd}
VOTA vdda_ota 0 {vdd}
VBIAS vdda_bias 0 {vdd}

* Drive the reference through 10 ohm and 100 nF per pin
VRP vrefp_source 0 0.8
VRN vrefn_source 0 0.4
RRP vrefp_source vrefp 10
RRN vrefn_source vrefn 10
CRP vrefp 0 100n
CRN vrefn 0 100n

* Hold the first integrator's output where units 0-3 on VREFP balance units 4-6
VIP vinp_source 0 {vdd/2+vin/2}
VIN vinn_source 0 {vdd/2-vin/2}

* Select units 0-3 positive and 4-6 negative, with no reset in the frozen state
VSEL selected 0 {vdd}
VRST rstb 0 {vdd}

* Clock the run from p1 with 2 ns edges and 2.5 ns non-overlap, and strobe the latches in the gap
VP1 p1_source 0 dc {vdd} pulse({vdd} 0 {tclk/2-6n} 2n 2n {tclk/2+4n} {tclk})
VP1B p1b_source 0 dc 0 pulse(0 {vdd} {tclk/2-6n} 2n 2n {tclk/2+4n} {tclk})
VP1D p1d_source 0 dc {vdd} pulse({vdd} 0 {tclk/2-4.5n} 2n 2n {tclk/2+4n} {tclk})
VP1DB p1db_source 0 dc 0 pulse(0 {vdd} {tclk/2-4.5n} 2n 2n {tclk/2+4n} {tclk})
VP2 p2_source 0 dc 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-8n} {tclk})
VP2B p2b_source 0 dc {vdd} pulse({vdd} 0 {tclk/2} 2n 2n {tclk/2-8n} {tclk})
VP2D p2d_source 0 dc 0 pulse(0 {vdd} {tclk/2+1.5n} 2n 2n {tclk/2-8n} {tclk})
VP2DB p2db_source 0 dc {vdd} pulse({vdd} 0 {tclk/2+1.5n} 2n 2n {tclk/2-8n} {tclk})
VLAT lat_source 0 dc 0 pulse(0 {vdd} {tclk/2-3n} 2n 2n 1n {tclk})
RLAT lat_source lat 1k
RP1 p1_source p1 1k
RP1B p1b_source p1b 1k
RP1D p1d_source p1d 1k
RP1DB p1db_source p1db 1k
RP2 p2_source p2 1k
RP2B p2b_source p2b 1k
RP2D p2d_source p2d 1k
RP2DB p2db_source p2db 1k

* Reset the run for its first two clocks
VRUNR run_rst_source 0 dc {vdd} pwl(0 {vdd} {2*tclk} {vdd} {2*tclk+2n} 0)
VRUNRB run_rstb_source 0 dc 0 pwl(0 0 {2*tclk} 0 {2*tclk+2n} {vdd})
RRUNR run_rst_source run_rst 1k
RRUNRB run_rstb_source run_rstb 1k

* Build the clocked integrator
IRUN 0 run_ibias 5u
XRUNB run_ibias vdda run_ib2 run_vcmo run_vcmi run_vcml run_vbcm vdda_bias 0 bias
RRUNP vinp_source run_vinp 1k
RRUNN vinn_source run_vinn 1k
XRUNSC run_vinp run_vinn vrefp vrefn run_vcmi run_sump run_sumn run_outp run_outn
+ run_onp0 run_onp1 run_onp2 run_onp3 run_onp4 run_onp5 run_onp6 run_onpb0 run_onpb1 run_onpb2 run_onpb3 run_onpb4 run_onpb5 run_onpb6
+ run_onn0 run_onn1 run_onn2 run_onn3 run_onn4 run_onn5 run_onn6 run_onnb0 run_onnb1 run_onnb2 run_onnb3 run_onnb4 run_onnb5 run_onnb6
+ p1 p1d p1db p2 run_rst run_rstb vdda 0 sc2
XRUND selected selected selected selected 0 0 0 0 0 0 0 selected selected selected p2d
+ run_onp0 run_onp1 run_onp2 run_onp3 run_onp4 run_onp5 run_onp6 run_onpb0 run_onpb1 run_onpb2 run_onpb3 run_onpb4 run_onpb5 run_onpb6
+ run_onn0 run_onn1 run_onn2 run_onn3 run_onn4 run_onn5 run_onn6 run_onnb0 run_onnb1 run_onnb2 run_onnb3 run_onnb4 run_onnb5 run_onnb6
+ vdda 0 dac_driver
XRUNA run_sumn run_sump run_outp run_outn run_cmc run_ib2 vdda_ota 0 ota
XRUNF run_outp run_outn run_cmc run_vcmo run_vbcm p1 p1b p2 p2b vdda 0 cmfb
XRUNQ run_outp run_outn vrefp vrefn run_thp0 run_thp1 run_thp2 run_thp3 run_thp4 run_thp5 run_thp6
+ run_thn0 run_thn1 run_thn2 run_thn3 run_thn4 run_thn5 run_thn6 lat p2b p2d p2db run_vcml vdda 0 quantizer

* Servo the output common mode to VCMO for the starting point, because cmc sees only
* capacitors at DC. Through 1 GOhm the servo moves a few fC a clock in the run, far
* below what the CMFB moves.
BRUNC run_cmc_set 0 v=v(run_vbcm)+10*((v(run_outp)+v(run_outn))/2-v(run_vcmo))
RRUNC run_cmc_set run_cmc 1g noisy=0

* Freeze the switches in p2 or p1 as the parameter state says
VSP1 state_p1 0 {state==1 ? vdd : 0}
VSP1B state_p1b 0 {state==1 ? 0 : vdd}
VSP1D state_p1d 0 {state==1 ? vdd : 0}
VSP1DB state_p1db 0 {state==1 ? 0 : vdd}
VSP2 state_p2 0 {state==2 ? vdd : 0}
VSP2B state_p2b 0 {state==2 ? 0 : vdd}
VSP2D state_p2d 0 {state==2 ? vdd : 0}
VSP2DB state_p2db 0 {state==2 ? 0 : vdd}

* Build the frozen integrator with the quantizer as its load. Keep the latches in reset
* in both states, because in p2 the comparator inputs are open either way and a latch
* strobed at an operating point has no defined decision.
IS 0 s_ibias 5u
XSB s_ibias vdda s_ib2 s_vcmo s_vcmi s_vcml s_vbcm vdda 0 bias
RSP vinp_source s_vinp 1k
RSN vinn_source s_vinn 1k
XSSC s_vinp s_vinn vrefp vrefn s_vcmi s_sump s_sumn s_outp s_outn
+ s_onp0 s_onp1 s_onp2 s_onp3 s_onp4 s_onp5 s_onp6 s_onpb0 s_onpb1 s_onpb2 s_onpb3 s_onpb4 s_onpb5 s_onpb6
+ s_onn0 s_onn1 s_onn2 s_onn3 s_onn4 s_onn5 s_onn6 s_onnb0 s_onnb1 s_onnb2 s_onnb3 s_onnb4 s_onnb5 s_onnb6
+ state_p1 state_p1d state_p1db state_p2 0 rstb vdda 0 sc2
XSD selected selected selected selected 0 0 0 0 0 0 0 selected selected selected state_p2d
+ s_onp0 s_onp1 s_onp2 s_onp3 s_onp4 s_onp5 s_onp6 s_onpb0 s_onpb1 s_onpb2 s_onpb3 s_onpb4 s_onpb5 s_onpb6
+ s_onn0 s_onn1 s_onn2 s_onn3 s_onn4 s_onn5 s_onn6 s_onnb0 s_onnb1 s_onnb2 s_onnb3 s_onnb4 s_onnb5 s_onnb6
+ vdda 0 dac_driver
XSA s_sumn s_sump s_amp_outp s_amp_outn s_cmc s_ib2 vdda 0 ota
XSF s_outp s_outn s_cmc s_vcmo s_vbcm state_p1 state_p1b state_p2 state_p2b vdda 0 cmfb
XSQ s_outp s_outn vrefp vrefn s_thp0 s_thp1 s_thp2 s_thp3 s_thp4 s_thp5 s_thp6
+ s_thn0 s_thn1 s_thn2 s_thn3 s_thn4 s_thn5 s_thn6 0 state_p2b state_p2d state_p2db s_vcml vdda 0 quantizer

* Break both loops at the OTA outputs with Tian's probe
VTP s_amp_outp s_outp dc 0 ac 0
VTN s_amp_outn s_outn dc 0 ac 0
ITP 0 s_outp dc 0 ac 0
ITN 0 s_outn dc 0 ac 0

* Servo the frozen state's operating point, because its summing nodes and cmc see only
* capacitors at DC. The output common mode goes to the level the clocked run settles
* to, the differential output to zero and the summing nodes to VCMI. The resistors are
* noiseless and large enough that the servos change the loop gains near crossover by
* a few percent at most.
VCMSET cmset 0 {cmtarget}
BSC s_cmc_set 0 v={cmcguess}+10*((v(s_outp)+v(s_outn))/2-v(cmset))
RSC s_cmc_set s_cmc 100meg noisy=0
BSSP s_sump_set 0 v=v(s_vcmi)+0.1*(v(s_outp)-v(s_outn))
BSSN s_sumn_set 0 v=v(s_vcmi)-0.1*(v(s_outp)-v(s_outn))
RSSP s_sump_set s_sump 10meg noisy=0
RSSN s_sumn_set s_sumn 10meg noisy=0

* Start the frozen operating point from the clocked run's levels
.nodeset v(s_cmc)={cmcguess} v(s_outp)={cmtarget} v(s_outn)={cmtarget}
+ v(s_amp_outp)={cmtarget} v(s_amp_outn)={cmtarget}

* Save only what the figures use
.save v(run_cmc) v(run_outp) v(run_outn) v(run_vbcm) v(vdda_ota) i(VOTA) i(VBIAS)
.save v(s_cmc) v(s_outp) v(s_outn) v(s_amp_outp) v(s_amp_outn) v(s_sump) v(s_sumn) i(VTP) i(VTN)

.control
* Run six clocks, two of them in reset, then take cmc over the last and power over the last three
echo "ota2_ac: clocked run for the settled cmc and the power"
tran 10n 23.4375u 0 40n
meas tran cmc_tran avg v(run_cmc) from=19.53125u to=23.4375u
meas tran outp_tran avg v(run_outp) from=19.53125u to=23.4375u
meas tran outn_tran avg v(run_outn) from=19.53125u to=23.4375u
meas tran vbcm_tran avg v(run_vbcm) from=19.53125u to=23.4375u
meas tran ota_current avg i(VOTA) from=11.71875u to=23.4375u
meas tran bias_current avg i(VBIAS) from=11.71875u to=23.4375u
let supply = v(vdda_ota)[0]
let outcm_tran = (outp_tran+outn_tran)/2
let ota_power = -ota_current*supply*1e6
let bias_power = -bias_current*supply*1e6
set cmc_tran = "$&cmc_tran"
set outcm_tran = "$&outcm_tran"
set vbcm_tran = "$&vbcm_tran"
set ota_power = "$&ota_power"
set bias_power = "$&bias_power"

* Start the frozen state from the clocked run's levels
alterparam cmtarget = $outcm_tran
alterparam cmcguess = $cmc_tran

* Rebuild the circuit for each frozen state, because an operating point that starts
* from the other state's solution does not always converge.
foreach state 2 1
  alterparam state = $state
  reset

  echo "ota2_ac: frozen in p$state, operating point"
  op
  let cmc_op = v(s_cmc)
  set cmc_op_$state = "$&cmc_op"

  echo "ota2_ac: frozen in p$state, differential injection"
  alter VTP acmag = 1
  alter VTN acmag = 1
  alter VTN acphase = 180
  ac dec 20 1 1g
  set dm_voltage = $curplot
  alter VTP acmag = 0
  alter VTN acmag = 0
  alter ITP acmag = 1
  alter ITN acmag = 1
  alter ITN acphase = 180
  ac dec 20 1 1g
  set dm_current = $curplot

  echo "ota2_ac: frozen in p$state, common-mode injection"
  alter ITP acmag = 0
  alter ITN acmag = 0
  alter VTP acmag = 1
  alter VTN acmag = 1
  alter VTN acphase = 0
  ac dec 20 1 1g
  set cm_voltage = $curplot
  alter VTP acmag = 0
  alter VTN acmag = 0
  alter ITP acmag = 1
  alter ITN acmag = 1
  alter ITN acphase = 0
  ac dec 20 1 1g
  set cm_current = $curplot
  alter ITP acmag = 0
  alter ITN acmag = 0

  * Combine the injections into Tian's return ratio
  let tv = -({$dm_voltage}.v(s_amp_outp)-{$dm_voltage}.v(s_amp_outn))/({$dm_voltage}.v(s_outp)-{$dm_voltage}.v(s_outn))
  let ti = -({$dm_current}.i(VTP)-{$dm_current}.i(VTN))/({$dm_current}.i(VTP)-{$dm_current}.i(VTN)+2)
  let dm_loop = (tv*ti-1)/(tv+ti+2)
  let tv = -({$cm_voltage}.v(s_amp_outp)+{$cm_voltage}.v(s_amp_outn))/({$cm_voltage}.v(s_outp)+{$cm_voltage}.v(s_outn))
  let ti = -({$cm_current}.i(VTP)+{$cm_current}.i(VTN))/({$cm_current}.i(VTP)+{$cm_current}.i(VTN)+2)
  let cm_loop = (tv*ti-1)/(tv+ti+2)

  * Take the OTA gain between its own pins
  let gain = db(({$dm_voltage}.v(s_amp_outp)-{$dm_voltage}.v(s_amp_outn))/({$dm_voltage}.v(s_sumn)-{$dm_voltage}.v(s_sump)))
  meas ac gain_low find gain at=1
  set gain_$state = "$&gain_low"

  * Find each phase margin where the loop gain falls through 0 dB
  let dm_db = db(dm_loop)
  let cm_db = db(cm_loop)
  let dm_phase = 180+180/pi*cph(dm_loop)
  let cm_phase = 180+180/pi*cph(cm_loop)
  meas ac dm_ugf when dm_db=0 fall=last
  meas ac cm_ugf when cm_db=0 fall=last
  meas ac dm_pm find dm_phase when dm_db=0 fall=last
  meas ac cm_pm find cm_phase when cm_db=0 fall=last
  let dm_ugf = dm_ugf/1e6
  let cm_ugf = cm_ugf/1e6
  set pm_$state = "$&dm_pm"
  set cm_pm_$state = "$&cm_pm"
  set ugf_$state = "$&dm_ugf"
  set cm_ugf_$state = "$&cm_ugf"
end

* Print the figures
let pm = min($pm_2, $pm_1)
let cm_pm = min($cm_pm_2, $cm_pm_1)
echo "gain_db = $gain_2"
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm_pm"
echo "pm_integrate_deg = $pm_2"
echo "pm_sample_deg = $pm_1"
echo "cm_pm_integrate_deg = $cm_pm_2"
echo "cm_pm_sample_deg = $cm_pm_1"
echo "ugf_integrate_mhz = $ugf_2"
echo "ugf_sample_mhz = $ugf_1"
echo "cm_ugf_integrate_mhz = $cm_ugf_2"
echo "cm_ugf_sample_mhz = $cm_ugf_1"
echo "gain_sample_db = $gain_1"
echo "cmc_op_v = $cmc_op_2"
echo "cmc_op_sample_v = $cmc_op_1"
echo "cmc_tran_v = $cmc_tran"
echo "outcm_tran_v = $outcm_tran"
echo "vbcm_v = $vbcm_tran"
echo "ota_power_uw = $ota_power"
echo "bias_power_uw = $bias_power"
.endc

.end
