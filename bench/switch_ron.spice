* Sampling switch on-resistance

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include sg13g2_stdcell.spice
.include ../spice/sc1.spice
.include ../spice/sc2.spice

.param vdd=1.08 level=0.6

* supplies and frozen sampling phase: p1 and p1d on, p2 off, no unit selected
VDDD vddd 0 {vdd}
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP1D p1d 0 {vdd}
VP1DB p1db 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}
VP2D p2d 0 0
VP2DB p2db 0 {vdd}
VRST rst 0 0
VRSTB rstb 0 {vdd}
VHIGH high 0 {vdd}

* input at the swept level with an AC stimulus; references and VCMI as in the modulator
VINP vinp 0 {level} ac 1
VINN vinn 0 {level}
VRP vrefp 0 0.8
VRN vrefn 0 0.4
VCMI vcmi 0 {0.3*vdd}
VCMO outcm 0 {vdd/2}

* summing nodes held by the reset level, outputs at the common mode through large resistors
RSP1 sump1 vcmi 1k
RSN1 sumn1 vcmi 1k
RSP2 sump2 vcmi 1k
RSN2 sumn2 vcmi 1k
ROP1 outp1 outcm 1meg
RON1 outn1 outcm 1meg
ROP2 outp2 outcm 1meg
RON2 outn2 outcm 1meg

XSC1 vinp vinn vrefp vrefn vcmi sump1 sumn1 outp1 outn1
+ 0 0 0 0 0 0 0 high high high high high high high
+ 0 0 0 0 0 0 0 high high high high high high high
+ p1 p1d p1db p2 rst rstb vddd 0 sc1
XSC2 vinp vinn vrefp vrefn vcmi sump2 sumn2 outp2 outn2
+ 0 0 0 0 0 0 0 high high high high high high high
+ 0 0 0 0 0 0 0 high high high high high high high
+ p1 p1d p1db p2 rst rstb vddd 0 sc2

.control
* sweep the input level; each unit's switch and capacitor form one RC branch
* between the input and the shared top plate, so tau = Ron x C of that branch
let worst = 0
let worst_level = 0
let level = 0.3
while level le 0.9001
  alterparam level = $&level
  reset
  ac dec 20 1meg 100g
  let gain1 = abs((v(xsc1.botp0)-v(xsc1.topp))/(v(vinp)-v(xsc1.topp)))
  let gain2 = abs((v(xsc2.botp0)-v(xsc2.topp))/(v(vinp)-v(xsc2.topp)))
  meas ac f1 when gain1=0.7071 fall=1
  meas ac f2 when gain2=0.7071 fall=1
  let tau1 = 1e9/(2*pi*f1)
  let tau2 = 1e9/(2*pi*f2)
  echo "level $&level V: sc1 $&tau1 ns, sc2 $&tau2 ns"
  if tau1 gt worst
    let worst = tau1
    let worst_level = level
  end
  if tau2 gt worst
    let worst = tau2
    let worst_level = level
  end
  let level = level + 0.05
end
echo "ron_c_ns = $&worst"
echo "worst_level_v = $&worst_level"
.endc

.end
