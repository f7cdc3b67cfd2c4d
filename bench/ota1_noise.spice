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
XF outp outn cmc vcmo vbcm 0 high high 0 0 vdda 0 cmfb
XL outp outn vrefp vrefn vcmi sum2 sum2 out2 out2
+ selected selected selected selected 0 0 0 0 0 0 0 high high high
+ 0 0 0 0 selected selected selected high high high high 0 0 0
+ 0 0 high high 0 rstb vdda 0 sc2

* Put the noise analysis input in series with the OTA's positive input
VNOISE amp_inp sumn dc 0 ac 0

* Bias cmc at the level that the clocked CMFB settles to, where the sensing capacitors hold
* the outputs' common mode VCMO - vbcm above cmc. The servo is noiseless and fades below 1 Hz.
BCE cmc_error 0 v=(v(outp)+v(outn))/2-v(cmc)-v(vcmo)+v(vbcm)
RCE cmc_error cmc_slow 1meg noisy=0
CCE cmc_slow 0 1u
GCE 0 cmc cmc_slow 0 10u

* Servo the summing nodes to VCMI and the differential output to zero, because the summing
* nodes see only capacitors at DC, through noiseless resistors far above the loop impedances.
BSP sump_set 0 v=v(vcmi)+0.1*(v(outp)-v(outn))
BSN sumn_set 0 v=v(vcmi)-0.1*(v(outp)-v(outn))
RSP sump_set sump 10meg noisy=0
RSN sumn_set sumn 10meg noisy=0

* Hold the summing nodes' common mode with a second servo that fades below 1 Hz. Leakage into
* them reaches 2 nA at ff_hot and would lift it by 20 mV through the 10 MOhm alone.
BSCE sum_error 0 v=v(vcmi)-(v(sump)+v(sumn))/2
RSCE sum_error sum_slow 1meg noisy=0
CSCE sum_slow 0 1u
GSCP 0 sump sum_slow 0 10u
GSCN 0 sumn sum_slow 0 10u

* Start the operating point near the settled levels
.nodeset v(cmc)={vdd/4} v(outp)={vdd/2} v(outn)={vdd/2} v(sump)={vdd/4} v(sumn)={vdd/4}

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

* Write each run's noise totals for bench/noise_post.tcl, which adds up the OTA's own
* devices whatever the netlist calls them. ngspice cannot list a plot's vectors, and the
* extracted OTA's devices are numbered, not named as in the schematic.
set filetype = ascii

echo "ota1_noise: sampling-capacitor noise from 4 Hz to fs/2 and beyond"
noise v(xsc.topn,xsc.topp) VNOISE dec 20 4 1g 1
write noise_wide.raw

* Sweep the band linearly, because a decade sweep ends short of 5 kHz
echo "ota1_noise: sampling-capacitor noise from 4 Hz to 5 kHz"
noise v(xsc.topn,xsc.topp) VNOISE lin 250 4 5k 1
write noise_band.raw

echo "outcm_v = $outcm"
echo "rppd_ktc_ratio = $ktc_ratio"
echo "ota1_noise: noise totals written"
.endc

.end
