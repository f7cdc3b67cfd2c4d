* Folded-cascode OTA

.subckt ota inp inn outp outn cmc ibias vdda vss

* Mirror the bias current, 0.5 uA for each 4 um of width
XMB ibias ibias vdda vdda sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; takes the 2 uA sunk at ibias
XMT tail ibias vdda vdda sg13_lv_pmos w=128u l=4u ng=8 as=29.12p ad=24.32p ps=163.64u pd=131.04u ; 16 uA tail, 0.24 V left at ss_cold, gm to settle into the load capacitors below
XMSP midp ibias vdda vdda sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 2 uA a branch keeps the loads' flicker small
XMSN midn ibias vdda vdda sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as XMSP

* Amplify at the input pair
XMIP foldn inp tail vdda sg13_lv_pmos w=40u l=2.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; W*L = 100 um^2 for flicker, weak inversion for gm
XMIN foldp inn tail vdda sg13_lv_pmos w=40u l=2.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; as XMIP

* Sink the folded current under common-mode control
XMKP foldp cmc vss vss sg13_lv_nmos w=32u l=8u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u ; 10 uA, wide enough to saturate near 0.12 V, 256 um^2 for flicker
XMKN foldn cmc vss vss sg13_lv_nmos w=32u l=8u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u ; as XMKP

* Cascode the outputs
XMCP outp gatep foldp vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; wide for swing, short to keep the folding pole high
XMCN outn gaten foldn vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; as XMCP
XMDP outp pcas midp vdda sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; wide for swing at 2 uA
XMDN outn pcas midn vdda sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; as XMDP

* Boost the NMOS cascodes. Each PMOS pair holds its folding node at vref and raises
* the NMOS side's output resistance by its own gain, which the kit's low NMOS output
* resistance makes necessary for 66 dB.
XMBTP boostp ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 uA, a quarter of XMB
XMBFP gatep foldp boostp vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS input takes the folding node near 0.15 V
XMBRP mirrorp vref boostp vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMBFP
XMBDP mirrorp mirrorp vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small mirror keeps the booster fast against the cascode gate
XMBMP gatep mirrorp vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMBDP
XMBTN boostn ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMBTP
XMBFN gaten foldn boostn vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMBFP
XMBRN mirrorn vref boostn vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMBRP
XMBDN mirrorn mirrorn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMBDP
XMBMN gaten mirrorn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMBMP

* Bias the PMOS cascodes and set the folding-node reference. vref is a long diode's
* voltage less a cascode replica's, so it follows the sinks' saturation voltage
* rather than a threshold (0.13 V at ss_cold, 0.22 V at ff_hot).
XMLA nbias ibias vdda vdda sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1 uA, half the width of XMB
XMNB nbias nbias vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long and narrow, sits above the replica's gate-source voltage
XMCR pcas nbias vref vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half of XMCP at about half its current
XMLB vref nbias vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies XMNB, in triode at vref
XMPB pcas pcas vdda vdda sg13_lv_pmos w=1.5u l=4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; leaves 0.13 to 0.2 V on XMSP and XMSN

* Load the outputs differentially. The summing-node noise that the sampling capacitors
* keep falls with the load, and the loads do not slow the common-mode loop. Two plates
* each way keep both outputs equal.
XCDP outp outn cap_cmim w=22.36u l=22.36u ; 0.75 pF, with XCDN 1.5 pF across the outputs for 12.6 uV
XCDN outn outp cap_cmim w=22.36u l=22.36u

.ends ota
