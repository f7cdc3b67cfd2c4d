* Second integrator

.subckt integ2 vinp vinn vrefp vrefn vcmi vcmo vbcm ibias outp outn
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ p1 p1b p1d p1db p2 p2b rst rstb vdda vss

* Switched-capacitor network; sump feeds the inverting input
XSC vinp vinn vrefp vrefn vcmi sump sumn outp outn
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ p1 p1d p1db p2 rst rstb vdda vss sc2

* Amplifier and its common-mode loop
XOTA sumn sump outp outn cmc ibias vdda vss ota
XCMFB outp outn cmc vcmo vbcm p1 p1b p2 p2b rst vdda vss cmfb

.ends integ2
