* Switched-capacitor common-mode feedback

.subckt cmfb outp outn cmc vcmo vbcm p1 p1b p2 p2b rst vdda vss

* Sense the output common mode, top plates on cmc
XCCP cmc outp cap_cmim w=8u l=8u ; 97 fF, and with a shared bank each output sees 0.3 pF
XCCN cmc outn cap_cmim w=8u l=8u ; as XCCP

* Charge bank A to VCMO - vbcm in p1 and share it in p2
XCSAP ap_cmc ap_out cap_cmim w=11.3u l=11.3u ; twice the sensing cap, so each half clock leaves a third of the error
XMAP1 ap_out p1 vcmo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5 um length for a low threshold at mid-rail
XMAP2 ap_out p1b vcmo vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pairs XMAP1 above mid-rail
XMAP3 ap_out p2 outp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; outputs swing 0.24 to 0.84 V, so a full gate
XMAP4 ap_out p2b outp vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pairs XMAP3
XMAP5 ap_cmc p1 vbcm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; vbcm and cmc stay below 0.35 V, so an NMOS alone has overdrive
XMAP6 ap_cmc p2 cmc vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP5
XCSAN an_cmc an_out cap_cmim w=11.3u l=11.3u ; as XCSAP
XMAN1 an_out p1 vcmo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP1
XMAN2 an_out p1b vcmo vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP2
XMAN3 an_out p2 outn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP3
XMAN4 an_out p2b outn vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP4
XMAN5 an_cmc p1 vbcm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP5
XMAN6 an_cmc p2 cmc vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP6

* Charge bank B in p2 and share it in p1, so the outputs see the same load in both phases
XCSBP bp_cmc bp_out cap_cmim w=11.3u l=11.3u ; as XCSAP
XMBP1 bp_out p2 vcmo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP1
XMBP2 bp_out p2b vcmo vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP2
XMBP3 bp_out p1 outp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP3
XMBP4 bp_out p1b outp vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP4
XMBP5 bp_cmc p2 vbcm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP5
XMBP6 bp_cmc p1 cmc vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP6
XCSBN bn_cmc bn_out cap_cmim w=11.3u l=11.3u ; as XCSAP
XMBN1 bn_out p2 vcmo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP1
XMBN2 bn_out p2b vcmo vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP2
XMBN3 bn_out p1 outn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP3
XMBN4 bn_out p1b outn vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP4
XMBN5 bn_cmc p2 vbcm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP5
XMBN6 bn_cmc p1 cmc vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP6

* Hold cmc at vbcm and both outputs at VCMO in reset
* At power-up cmc starts at 0 V with the sinks off, so both outputs ran to VDDA in the first clock
* and the solver failed as they reached the rail. Held, the outputs follow VCMO as the supply
* settles and the loop starts near its working point when reset falls.
XMRC cmc rst vbcm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMAP5, off in normal use
XMRP outp rst vcmo vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long channel for the low threshold at mid-rail, off in normal use
XMRN outn rst vcmo vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMRP

.ends cmfb
