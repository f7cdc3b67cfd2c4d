* First OTA noise in its integration configuration

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/sc1.spice
.include ../spice/sc2.spice

.param vdd=1.2
.param vin={0.4/7}
.option method=gear reltol=1e-4

* Supply the circuit
VDDA vdda 0 {vdd}
VHIGH high 0 {vdd}

* Drive the reference through 10 ohm and 100 nF per pin
VRP vrefp_source 0 0.8
VRN vrefn_source 0 0.4
RRP vrefp_source vrefp 10
RRN vrefn_source vrefn 10
CRP vrefp 0 100n
CRN vrefn 0 100n

* Feed the input through 1 kOhm per side
VIP vinp_source 0 {0.6+vin/2}
VIN vinn_source 0 {0.6-vin/2}
RIP vinp_source vinp 1k
RIN vinn_source vinn 1k

* Hold the second stage's summing nodes and outputs at their nominal levels
VSUM2 sum2 0 {vdd/4}
VOUT2 out2 0 {vdd/2}

* Select units 0-3 positive and 4-6 negative, with no reset
VSEL selected 0 {vdd}
VRST rstb 0 {vdd}

* Freeze the first integrator in p2 with the second stage's units as its load
IBIAS 0 ibias 5u
XB ibias ib1 vdda vcmo vcmi vcml vbcm vdda 0 bias
XSC vinp vinn vrefp vrefn vcmi sump sumn outp outn
+ selected selected selected selected 0 0 0 0 0 0 0 high high high
+ 0 0 0 0 selected selected selected high high high high 0 0 0
+ 0 0 high high 0 rstb vdda 0 sc1
XA amp_inp sump outp outn cmc ib1 vdda 0 ota
XF outp outn cmc vcmo vbcm 0 high high 0 vdda 0 cmfb
XL outp outn vrefp vrefn vcmi sum2 sum2 out2 out2
+ selected selected selected selected 0 0 0 0 0 0 0 high high high
+ 0 0 0 0 selected selected selected high high high high 0 0 0
+ 0 0 high high 0 rstb vdda 0 sc2

* Put the noise analysis input in series with the OTA's positive input
VNOISE amp_inp sumn dc 0 ac 0

* Servo the operating point, because the summing nodes and cmc see only capacitors at
* DC. The output common mode goes to VCMO, the differential output to zero and the
* summing nodes to VCMI, through noiseless resistors far above the loop impedances.
BC cmc_set 0 v=v(vbcm)+10*((v(outp)+v(outn))/2-v(vcmo))
RC cmc_set cmc 100meg noisy=0
BSP sump_set 0 v=v(vcmi)+0.1*(v(outp)-v(outn))
BSN sumn_set 0 v=v(vcmi)-0.1*(v(outp)-v(outn))
RSP sump_set sump 10meg noisy=0
RSN sumn_set sumn 10meg noisy=0

* Check that rppd makes noise, by the kT/C of a kit resistor and capacitor
VRCHECK rcheck_in 0 dc 0 ac 1
XRCHECK rcheck_in rcheck 0 rppd w=2u l=38u
XCCHECK rcheck 0 cap_cmim w=25u l=25u

* Read the temperature for kT
BTEMP temperature 0 v=temper

.control
echo "ota1_noise: operating point"
op
let kt = 1.380649e-23*(v(temperature)+273.15)
let outcm = (v(outp)+v(outn))/2
set kt = "$&kt"
set outcm = "$&outcm"

echo "ota1_noise: kT/C of the rppd check"
ac lin 1 1meg 1meg
let ccheck = abs(i(VRCHECK))/(2*pi*1e6)
set ccheck = "$&ccheck"
noise v(rcheck) VRCHECK dec 20 1k 10g
setplot noise1
let rcheck_v2 = integ(onoise_spectrum^2)
let last = length(frequency)-1
let ktc_ratio = rcheck_v2[last]/($kt/$ccheck)
set ktc_ratio = "$&ktc_ratio"

echo "ota1_noise: sampling-capacitor noise from 4 Hz"
noise v(xsc.topn,xsc.topp) VNOISE dec 20 4 1g 1
setplot noise3

* Add up the OTA's own devices, flicker apart
let total = 0*frequency
let flicker = 0*frequency
set pmos_devices = ( xmb xmt xmsp xmsn xmip xmin xmdp xmdn xmbtp xmbfp xmbrp xmbtn xmbfn xmbrn xmla xmpb )
set nmos_devices = ( xmkp xmkn xmcp xmcn xmbdp xmbmp xmbdn xmbmn xmnb xmcr xmlb )
foreach device $pmos_devices
  let piece = onoise_n.xa.{$device}.nsg13_lv_pmos
  let total = total+piece^2
  let piece = onoise_n.xa.{$device}.nsg13_lv_pmos_flicker
  let flicker = flicker+piece^2
end
foreach device $nmos_devices
  let piece = onoise_n.xa.{$device}.nsg13_lv_nmos
  let total = total+piece^2
  let piece = onoise_n.xa.{$device}.nsg13_lv_nmos_flicker
  let flicker = flicker+piece^2
end
let thermal = total-flicker

* Both figures are the OTA's own noise on the sampling capacitors' top plates, which
* follow the summing nodes through the p2 switches, referred 1:1 to the modulator
* input. Flicker: at low frequency this voltage adds to the sampled input in each
* charge transfer, so it is integrated from 4 Hz to 5 kHz. Thermal: the capacitors hold
* it at the end of p2, so it is sampled and spread evenly up to fs/2, and 1/OSR of it
* (OSR 25.6) falls in band.
let band = frequency le 5e3
let flicker_v2 = integ(flicker*band)
let thermal_v2 = integ(thermal)
let all_v2 = integ(onoise_spectrum^2)
let last = length(frequency)-1
let flicker_uv = sqrt(flicker_v2[last])*1e6
let thermal_uv = sqrt(thermal_v2[last]/25.6)*1e6
let k = 0
while frequency[k] lt 100e3
  let k = k+1
end
let density_nv = sqrt(thermal[k])*1e9
let bandwidth_mhz = thermal_v2[last]/thermal[k]/1e6
let ota_share = thermal_v2[last]/all_v2[last]

echo "thermal_uv = $&thermal_uv"
echo "flicker_uv = $&flicker_uv"
echo "thermal_density_nv = $&density_nv"
echo "noise_bandwidth_mhz = $&bandwidth_mhz"
echo "ota_share = $&ota_share"
echo "outcm_v = $outcm"
echo "rppd_ktc_ratio = $ktc_ratio"
.endc

.end
