* First OTA loop gain in its integrator load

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

.param vdd=1.2
.param vin={0.4/7}
.option method=gear reltol=1e-4

* Supply the OTA and the bias from their own sources for power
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

* Hold the input where units 0-3 on VREFP balance units 4-6 on VREFN
VIP vinp_source 0 {0.6+vin/2}
VIN vinn_source 0 {0.6-vin/2}

* Hold the second stage's summing nodes and outputs at their nominal levels
VSUM2 sum2 0 {vdd/4}
VOUT2 out2 0 {vdd/2}

* Select units 0-3 positive and 4-6 negative, with no reset in the frozen state
VSEL selected 0 {vdd}
VRST rstb 0 {vdd}

* Freeze the switches in p2; the control block moves them to p1 and back
VSP1 state_p1 0 0
VSP1B state_p1b 0 {vdd}
VSP1D state_p1d 0 0
VSP1DB state_p1db 0 {vdd}
VSP2 state_p2 0 {vdd}
VSP2B state_p2b 0 0
VSP2D state_p2d 0 {vdd}
VSP2DB state_p2db 0 0

* Build the frozen integrator with its second-stage load
IS 0 s_ibias 5u
XSB s_ibias s_ib1 vdda s_vcmo s_vcmi s_vcml s_vbcm vdda_bias 0 bias
RSP vinp_source s_vinp 1k
RSN vinn_source s_vinn 1k
XSSC s_vinp s_vinn vrefp vrefn s_vcmi s_sump s_sumn s_outp s_outn
+ s_onp0 s_onp1 s_onp2 s_onp3 s_onp4 s_onp5 s_onp6 s_onpb0 s_onpb1 s_onpb2 s_onpb3 s_onpb4 s_onpb5 s_onpb6
+ s_onn0 s_onn1 s_onn2 s_onn3 s_onn4 s_onn5 s_onn6 s_onnb0 s_onnb1 s_onnb2 s_onnb3 s_onnb4 s_onnb5 s_onnb6
+ state_p1 state_p1d state_p1db state_p2 0 rstb vdda 0 sc1
XSD selected selected selected selected 0 0 0 0 0 0 0 selected selected selected state_p2d
+ s_onp0 s_onp1 s_onp2 s_onp3 s_onp4 s_onp5 s_onp6 s_onpb0 s_onpb1 s_onpb2 s_onpb3 s_onpb4 s_onpb5 s_onpb6
+ s_onn0 s_onn1 s_onn2 s_onn3 s_onn4 s_onn5 s_onn6 s_onnb0 s_onnb1 s_onnb2 s_onnb3 s_onnb4 s_onnb5 s_onnb6
+ vdda 0 dac_driver
XSA s_sumn s_sump s_amp_outp s_amp_outn s_cmc s_ib1 vdda_ota 0 ota
XSF s_outp s_outn s_cmc s_vcmo s_vbcm state_p1 state_p1b state_p2 state_p2b 0 vdda 0 cmfb
XSL s_outp s_outn vrefp vrefn s_vcmi sum2 sum2 out2 out2
+ s_onp0 s_onp1 s_onp2 s_onp3 s_onp4 s_onp5 s_onp6 s_onpb0 s_onpb1 s_onpb2 s_onpb3 s_onpb4 s_onpb5 s_onpb6
+ s_onn0 s_onn1 s_onn2 s_onn3 s_onn4 s_onn5 s_onn6 s_onnb0 s_onnb1 s_onnb2 s_onnb3 s_onnb4 s_onnb5 s_onnb6
+ state_p1 state_p1d state_p1db state_p2 0 rstb vdda 0 sc2

* Break both loops at the OTA outputs with Tian's probe
VTP s_amp_outp s_outp dc 0 ac 0
VTN s_amp_outn s_outn dc 0 ac 0
ITP 0 s_outp dc 0 ac 0
ITN 0 s_outn dc 0 ac 0

* Bias cmc at the level that the clocked CMFB settles to. Each bank arrives charged to
* VCMO - vbcm and shares with the sensing capacitors, so in steady state these hold the
* outputs' common mode exactly VCMO - vbcm above cmc. The servo enforces that at DC and fades
* below 1 Hz, so it loads cmc by nothing the loop gains can see.
BCE s_cmc_error 0 v=(v(s_outp)+v(s_outn))/2-v(s_cmc)-v(s_vcmo)+v(s_vbcm)
RCE s_cmc_error s_cmc_slow 1meg noisy=0
CCE s_cmc_slow 0 1u
GCE 0 s_cmc s_cmc_slow 0 10u

* Servo the summing nodes to VCMI and the differential output to the level of VHOLD, because
* the summing nodes see only capacitors at DC. The resistors are noiseless and large enough
* that they change the loop gains near crossover by a few percent at most.
VHOLD hold 0 0
BSSP s_sump_set 0 v=v(s_vcmi)+0.1*(v(s_outp)-v(s_outn)-v(hold))
BSSN s_sumn_set 0 v=v(s_vcmi)-0.1*(v(s_outp)-v(s_outn)-v(hold))
RSSP s_sump_set s_sump 10meg noisy=0
RSSN s_sumn_set s_sumn 10meg noisy=0

* Hold the summing nodes' common mode with a second servo that fades below 1 Hz. Leakage into
* them reaches 2 nA at ff_hot and would lift it by 20 mV through the 10 MOhm alone.
BSCE s_sum_error 0 v=v(s_vcmi)-(v(s_sump)+v(s_sumn))/2
RSCE s_sum_error s_sum_slow 1meg noisy=0
CSCE s_sum_slow 0 1u
GSCP 0 s_sump s_sum_slow 0 10u
GSCN 0 s_sumn s_sum_slow 0 10u

* Start the operating point near the settled levels
.nodeset v(s_cmc)={vdd/4} v(s_outp)={vdd/2} v(s_outn)={vdd/2}
+ v(s_amp_outp)={vdd/2} v(s_amp_outn)={vdd/2} v(s_sump)={vdd/4} v(s_sumn)={vdd/4}

* Save only what the figures use
.save v(s_cmc) v(s_vbcm) v(s_vcmo) v(s_vcmi) v(s_outp) v(s_outn) v(s_amp_outp) v(s_amp_outn)
.save v(s_sump) v(s_sumn) v(vdda_ota) i(VOTA) i(VBIAS) i(VTP) i(VTN)

.control
let missing = -1e30
set measured = 1
set measured_swing = 1

foreach state 2 1
  * Move the frozen switches to the state
  echo "ota1_ac: frozen in p$state, operating point"
  if $state = 1
    alter VSP1 dc = $high
    alter VSP1B dc = 0
    alter VSP1D dc = $high
    alter VSP1DB dc = 0
    alter VSP2 dc = 0
    alter VSP2B dc = $high
    alter VSP2D dc = 0
    alter VSP2DB dc = $high
  end
  op

  * Check that the operating point sits where the servos put it, because a failed one
  * turns silently into a transient one
  let outcm = (v(s_outp)+v(s_outn))/2
  let cmfb_error = outcm-v(s_cmc)-v(s_vcmo)+v(s_vbcm)
  let hold_error = v(s_outp)-v(s_outn)
  let sum_cm_error = (v(s_sump)+v(s_sumn))/2-v(s_vcmi)
  if abs(cmfb_error) > 1e-3 or abs(hold_error) > 1e-3 or abs(sum_cm_error) > 1e-3
    echo "ota1_ac: the operating point in p$state misses its servo levels"
    set measured = 0
  end
  let cmc_op = v(s_cmc)
  set cmc_op_$state = "$&cmc_op"
  set outcm_op_$state = "$&outcm"

  * Take the power in the integration state. The OTA and the bias draw their supply
  * current through current sources and dividers, so the operating point gives the
  * average over a clock.
  if $state = 2
    let supply = v(vdda_ota)
    let ota_power = -i(VOTA)*supply*1e6
    let bias_power = -i(VBIAS)*supply*1e6
    let vbcm = v(s_vbcm)
    set high = "$&supply"
    set ota_power = "$&ota_power"
    set bias_power = "$&bias_power"
    set vbcm = "$&vbcm"
  end

  echo "ota1_ac: frozen in p$state, differential injection"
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

  echo "ota1_ac: frozen in p$state, common-mode injection"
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
  let gain_low = missing
  meas ac gain_low find gain at=1

  * Find each phase margin where the loop gain falls through 0 dB
  let dm_db = db(dm_loop)
  let cm_db = db(cm_loop)
  let dm_phase = 180+180/pi*cph(dm_loop)
  let cm_phase = 180+180/pi*cph(cm_loop)

  * Wrap the phases into one turn, because the servos turn them below 1 Hz
  let dm_phase = dm_phase-360*floor((dm_phase+180)/360)
  let cm_phase = cm_phase-360*floor((cm_phase+180)/360)
  let dm_ugf = missing
  let cm_ugf = missing
  let dm_pm = missing
  let cm_pm = missing
  meas ac dm_ugf when dm_db=0 fall=last
  meas ac cm_ugf when cm_db=0 fall=last
  meas ac dm_pm find dm_phase when dm_db=0 fall=last
  meas ac cm_pm find cm_phase when cm_db=0 fall=last
  if gain_low eq missing or dm_ugf eq missing or cm_ugf eq missing or dm_pm eq missing or cm_pm eq missing
    echo "ota1_ac: a measure failed in p$state"
    set measured = 0
  end
  let dm_ugf = dm_ugf/1e6
  let cm_ugf = cm_ugf/1e6
  set gain_$state = "$&gain_low"
  set pm_$state = "$&dm_pm"
  set cm_pm_$state = "$&cm_pm"
  set ugf_$state = "$&dm_ugf"
  set cm_ugf_$state = "$&cm_ugf"

  * Hold the outputs at the peak swing in p2 and take the DC gain there
  if $state = 2
    echo "ota1_ac: frozen in p2, outputs held at 0.41 V differential"
    alter VHOLD dc = 0.41
    op
    let outcm = (v(s_outp)+v(s_outn))/2
    let cmfb_error = outcm-v(s_cmc)-v(s_vcmo)+v(s_vbcm)
    let swing_op = v(s_outp)-v(s_outn)
    let sum_cm_op = (v(s_sump)+v(s_sumn))/2
    let sum_cm_error = sum_cm_op-v(s_vcmi)
    set swing_op = "$&swing_op"
    set sum_cm_op = "$&sum_cm_op"
    if abs(cmfb_error) > 1e-3 or abs(sum_cm_error) > 1e-3 or abs(swing_op-0.41) > 0.01*0.41
      echo "ota1_ac: the operating point at the peak swing misses its servo levels"
      set measured_swing = 0
    end
    alter VTP acmag = 1
    alter VTN acmag = 1
    alter VTN acphase = 180
    ac lin 1 1 1
    let gain_swing = db((v(s_amp_outp)-v(s_amp_outn))/(v(s_sumn)-v(s_sump)))
    set gain_swing = "$&gain_swing"
    alter VTP acmag = 0
    alter VTN acmag = 0
    alter VTN acphase = 0
    alter VHOLD dc = 0
  end
end

* Print the figures only when every measure worked
if $measured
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
  echo "outcm_op_v = $outcm_op_2"
  echo "vbcm_v = $vbcm"
  echo "ota_power_uw = $ota_power"
  echo "bias_power_uw = $bias_power"
else
  echo "ota1_ac: a measure failed, so the bench prints no loop figure"
end
if $measured_swing
  echo "gain_swing_db = $gain_swing"
  echo "swing_v = $swing_op"
  echo "swing_sum_cm_v = $sum_cm_op"
else
  echo "ota1_ac: the peak-swing point failed, so the bench prints no gain_swing_db"
end
rusage elapsed
.endc

.end
