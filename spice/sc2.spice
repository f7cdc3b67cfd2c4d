* Second integrator switched-capacitor network

.subckt sc2 vinp vinn vrefp vrefn vcmi sump sumn outp outn
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ p1 p1d p1db p2 rst rstb vdda vss

* Unit 0, P side
XCUp0 topp botp0 cap_cmim w=7.0u l=7.0u ; 74 fF unit, kT/C is divided by the first stage's gain
XMIp0N botp0 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Ron x 74 fF well under 5 ns at ss_cold
XMIp0P botp0 p1db vinp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pairs the NMOS above 0.6 V
XMRPp0 botp0 onpb0 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; VREFP at 0.8 V needs only a PMOS
XMRNp0 botp0 onn0 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; VREFN at 0.4 V needs only an NMOS

* Unit 0, N side, references swapped
XCUn0 topn botn0 cap_cmim w=7.0u l=7.0u
XMIn0N botn0 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn0P botn0 p1db vinn vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn0 botn0 onnb0 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn0 botn0 onp0 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Unit 1, as unit 0
XCUp1 topp botp1 cap_cmim w=7.0u l=7.0u
XMIp1N botp1 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp1P botp1 p1db vinp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPp1 botp1 onpb1 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNp1 botp1 onn1 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCUn1 topn botn1 cap_cmim w=7.0u l=7.0u
XMIn1N botn1 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn1P botn1 p1db vinn vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn1 botn1 onnb1 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn1 botn1 onp1 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Unit 2, as unit 0
XCUp2 topp botp2 cap_cmim w=7.0u l=7.0u
XMIp2N botp2 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp2P botp2 p1db vinp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPp2 botp2 onpb2 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNp2 botp2 onn2 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCUn2 topn botn2 cap_cmim w=7.0u l=7.0u
XMIn2N botn2 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn2P botn2 p1db vinn vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn2 botn2 onnb2 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn2 botn2 onp2 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Unit 3, as unit 0
XCUp3 topp botp3 cap_cmim w=7.0u l=7.0u
XMIp3N botp3 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp3P botp3 p1db vinp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPp3 botp3 onpb3 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNp3 botp3 onn3 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCUn3 topn botn3 cap_cmim w=7.0u l=7.0u
XMIn3N botn3 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn3P botn3 p1db vinn vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn3 botn3 onnb3 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn3 botn3 onp3 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Unit 4, as unit 0
XCUp4 topp botp4 cap_cmim w=7.0u l=7.0u
XMIp4N botp4 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp4P botp4 p1db vinp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPp4 botp4 onpb4 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNp4 botp4 onn4 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCUn4 topn botn4 cap_cmim w=7.0u l=7.0u
XMIn4N botn4 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn4P botn4 p1db vinn vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn4 botn4 onnb4 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn4 botn4 onp4 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Unit 5, as unit 0
XCUp5 topp botp5 cap_cmim w=7.0u l=7.0u
XMIp5N botp5 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp5P botp5 p1db vinp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPp5 botp5 onpb5 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNp5 botp5 onn5 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCUn5 topn botn5 cap_cmim w=7.0u l=7.0u
XMIn5N botn5 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn5P botn5 p1db vinn vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn5 botn5 onnb5 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn5 botn5 onp5 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Unit 6, as unit 0
XCUp6 topp botp6 cap_cmim w=7.0u l=7.0u
XMIp6N botp6 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp6P botp6 p1db vinp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPp6 botp6 onpb6 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNp6 botp6 onn6 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCUn6 topn botn6 cap_cmim w=7.0u l=7.0u
XMIn6N botn6 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn6P botn6 p1db vinn vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn6 botn6 onnb6 vrefp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn6 botn6 onp6 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Top plates
XMTCp topp p1 vcmi vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; VCMI sits low, so an NMOS alone has overdrive
XMTCn topn p1 vcmi vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSp topp p2 sump vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series with the loop, kept well under the OTA's time constant
XMTSn topn p2 sumn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Integrating capacitors, top plates on the summing nodes
XCIp0 sump outp cap_cmim w=7.0u l=7.0u ; Ci2 = 4 units for g2 = 1.75
XCIp1 sump outp cap_cmim w=7.0u l=7.0u
XCIp2 sump outp cap_cmim w=7.0u l=7.0u
XCIp3 sump outp cap_cmim w=7.0u l=7.0u
XCIn0 sumn outn cap_cmim w=7.0u l=7.0u
XCIn1 sumn outn cap_cmim w=7.0u l=7.0u
XCIn2 sumn outn cap_cmim w=7.0u l=7.0u
XCIn3 sumn outn cap_cmim w=7.0u l=7.0u

* Reset: outputs shorted, summing nodes to VCMI
XMRSTN outp rst outn vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long channel for the low threshold at mid-rail
XMRSTP outp rstb outn vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSp sump rst vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum useful width, idle in normal use
XMRSn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire loads
XCW_botp0 botp0 vss cparasitic c=4f
XCW_botn0 botn0 vss cparasitic c=4f
XCW_botp1 botp1 vss cparasitic c=4f
XCW_botn1 botn1 vss cparasitic c=4f
XCW_botp2 botp2 vss cparasitic c=4f
XCW_botn2 botn2 vss cparasitic c=4f
XCW_botp3 botp3 vss cparasitic c=4f
XCW_botn3 botn3 vss cparasitic c=4f
XCW_botp4 botp4 vss cparasitic c=4f
XCW_botn4 botn4 vss cparasitic c=4f
XCW_botp5 botp5 vss cparasitic c=4f
XCW_botn5 botn5 vss cparasitic c=4f
XCW_botp6 botp6 vss cparasitic c=4f
XCW_botn6 botn6 vss cparasitic c=4f
XCW_topp topp vss cparasitic c=6f
XCW_topn topn vss cparasitic c=6f
XCW_sump sump vss cparasitic c=6f
XCW_sumn sumn vss cparasitic c=6f
XCW_outp outp vss cparasitic c=12f
XCW_outn outn vss cparasitic c=12f
XCW_vinp vinp vss cparasitic c=12f
XCW_vinn vinn vss cparasitic c=12f
XCW_vrefp vrefp vss cparasitic c=24f
XCW_vrefn vrefn vss cparasitic c=24f
XCW_vcmi vcmi vss cparasitic c=12f
XCW_p1 p1 vss cparasitic c=18f
XCW_p1d p1d vss cparasitic c=24f
XCW_p1db p1db vss cparasitic c=24f
XCW_p2 p2 vss cparasitic c=18f
XCW_rst rst vss cparasitic c=12f
XCW_rstb rstb vss cparasitic c=12f

.ends sc2
