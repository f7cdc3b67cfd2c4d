* Second integrator

.subckt integ2 vinp vinn vrefp vrefn vcmi vcmo vbcm ibias outp outn
+ selp0 selp1 selp2 selp3 selp4 selp5 selp6 seln0 seln1 seln2 seln3 seln4 seln5 seln6
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdda vddd vss

* switched-capacitor network; sump feeds the inverting input
XSC vinp vinn vrefp vrefn vcmi sump sumn outp outn
+ selp0 selp1 selp2 selp3 selp4 selp5 selp6 seln0 seln1 seln2 seln3 seln4 seln5 seln6
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vddd vss sc2

* amplifier and its common-mode loop
XOTA sumn sump outp outn cmc ibias vdda vss ota
XCMFB outp outn cmc vcmo vbcm p1 p1b p2 p2b vdda vss cmfb

.ends integ2
