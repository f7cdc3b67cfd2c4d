* Second integrator switched-capacitor network

.subckt sc2 vinp vinn vrefp vrefn vcmi sump sumn outp outn selp0 selp1 selp2 selp3 selp4 selp5 selp6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vddd vss

* unit 0 reference gating
XGPN0 selpn0 p2d selp0 vddd vss sg13g2_nand2_1 ; smallest cell, drives one 1/0.5 gate per side
XGPD0 selpd0 selpn0 vddd vss sg13g2_inv_1
XGNN0 selnn0 p2d seln0 vddd vss sg13g2_nand2_1
XGND0 selnd0 selnn0 vddd vss sg13g2_inv_1

* unit 0 positive side
XCUp0 topp botp0 cap_cmim w=7.0u l=7.0u ; 74 fF unit, kT/C is divided by the first stage's gain
XMIp0N botp0 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Ron x 74 fF well under 5 ns at ss_cold
XMIp0P botp0 p1db vinp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pairs the NMOS above 0.6 V
XMRPp0 botp0 selpn0 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; VREFP at 0.8 V needs only a PMOS
XMRNp0 botp0 selnd0 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; VREFN at 0.4 V needs only an NMOS

* unit 0 negative side, references swapped
XCUn0 topn botn0 cap_cmim w=7.0u l=7.0u
XMIn0N botn0 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn0P botn0 p1db vinn vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn0 botn0 selnn0 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn0 botn0 selpd0 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* unit 1, as unit 0
XGPN1 selpn1 p2d selp1 vddd vss sg13g2_nand2_1
XGPD1 selpd1 selpn1 vddd vss sg13g2_inv_1
XGNN1 selnn1 p2d seln1 vddd vss sg13g2_nand2_1
XGND1 selnd1 selnn1 vddd vss sg13g2_inv_1
XCUp1 topp botp1 cap_cmim w=7.0u l=7.0u
XMIp1N botp1 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp1P botp1 p1db vinp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPp1 botp1 selpn1 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNp1 botp1 selnd1 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCUn1 topn botn1 cap_cmim w=7.0u l=7.0u
XMIn1N botn1 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn1P botn1 p1db vinn vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn1 botn1 selnn1 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn1 botn1 selpd1 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* unit 2, as unit 0
XGPN2 selpn2 p2d selp2 vddd vss sg13g2_nand2_1
XGPD2 selpd2 selpn2 vddd vss sg13g2_inv_1
XGNN2 selnn2 p2d seln2 vddd vss sg13g2_nand2_1
XGND2 selnd2 selnn2 vddd vss sg13g2_inv_1
XCUp2 topp botp2 cap_cmim w=7.0u l=7.0u
XMIp2N botp2 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp2P botp2 p1db vinp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPp2 botp2 selpn2 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNp2 botp2 selnd2 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCUn2 topn botn2 cap_cmim w=7.0u l=7.0u
XMIn2N botn2 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn2P botn2 p1db vinn vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn2 botn2 selnn2 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn2 botn2 selpd2 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* unit 3, as unit 0
XGPN3 selpn3 p2d selp3 vddd vss sg13g2_nand2_1
XGPD3 selpd3 selpn3 vddd vss sg13g2_inv_1
XGNN3 selnn3 p2d seln3 vddd vss sg13g2_nand2_1
XGND3 selnd3 selnn3 vddd vss sg13g2_inv_1
XCUp3 topp botp3 cap_cmim w=7.0u l=7.0u
XMIp3N botp3 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp3P botp3 p1db vinp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPp3 botp3 selpn3 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNp3 botp3 selnd3 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCUn3 topn botn3 cap_cmim w=7.0u l=7.0u
XMIn3N botn3 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn3P botn3 p1db vinn vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn3 botn3 selnn3 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn3 botn3 selpd3 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* unit 4, as unit 0
XGPN4 selpn4 p2d selp4 vddd vss sg13g2_nand2_1
XGPD4 selpd4 selpn4 vddd vss sg13g2_inv_1
XGNN4 selnn4 p2d seln4 vddd vss sg13g2_nand2_1
XGND4 selnd4 selnn4 vddd vss sg13g2_inv_1
XCUp4 topp botp4 cap_cmim w=7.0u l=7.0u
XMIp4N botp4 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp4P botp4 p1db vinp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPp4 botp4 selpn4 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNp4 botp4 selnd4 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCUn4 topn botn4 cap_cmim w=7.0u l=7.0u
XMIn4N botn4 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn4P botn4 p1db vinn vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn4 botn4 selnn4 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn4 botn4 selpd4 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* unit 5, as unit 0
XGPN5 selpn5 p2d selp5 vddd vss sg13g2_nand2_1
XGPD5 selpd5 selpn5 vddd vss sg13g2_inv_1
XGNN5 selnn5 p2d seln5 vddd vss sg13g2_nand2_1
XGND5 selnd5 selnn5 vddd vss sg13g2_inv_1
XCUp5 topp botp5 cap_cmim w=7.0u l=7.0u
XMIp5N botp5 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp5P botp5 p1db vinp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPp5 botp5 selpn5 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNp5 botp5 selnd5 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCUn5 topn botn5 cap_cmim w=7.0u l=7.0u
XMIn5N botn5 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn5P botn5 p1db vinn vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn5 botn5 selnn5 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn5 botn5 selpd5 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* unit 6, as unit 0
XGPN6 selpn6 p2d selp6 vddd vss sg13g2_nand2_1
XGPD6 selpd6 selpn6 vddd vss sg13g2_inv_1
XGNN6 selnn6 p2d seln6 vddd vss sg13g2_nand2_1
XGND6 selnd6 selnn6 vddd vss sg13g2_inv_1
XCUp6 topp botp6 cap_cmim w=7.0u l=7.0u
XMIp6N botp6 p1d vinp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp6P botp6 p1db vinp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPp6 botp6 selpn6 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNp6 botp6 selnd6 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCUn6 topn botn6 cap_cmim w=7.0u l=7.0u
XMIn6N botn6 p1d vinn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIn6P botn6 p1db vinn vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPn6 botn6 selnn6 vrefp vddd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNn6 botn6 selpd6 vrefn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top plates
XMTCp topp p1 vcmi vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; VCMI sits low, so an NMOS alone has overdrive
XMTCn topn p1 vcmi vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSp topp p2 sump vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series with the loop, kept well under the OTA's time constant
XMTSn topn p2 sumn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* integrating capacitors, top plates on the summing nodes
XCIp0 sump outp cap_cmim w=7.0u l=7.0u ; Ci2 = 4 units for g2 = 1.75
XCIp1 sump outp cap_cmim w=7.0u l=7.0u
XCIp2 sump outp cap_cmim w=7.0u l=7.0u
XCIp3 sump outp cap_cmim w=7.0u l=7.0u
XCIn0 sumn outn cap_cmim w=7.0u l=7.0u
XCIn1 sumn outn cap_cmim w=7.0u l=7.0u
XCIn2 sumn outn cap_cmim w=7.0u l=7.0u
XCIn3 sumn outn cap_cmim w=7.0u l=7.0u

* reset: outputs shorted, summing nodes to VCMI
XMRSTN outp rst outn vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long channel for the low threshold at mid-rail
XMRSTP outp rstb outn vddd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSp sump rst vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum useful width, idle in normal use
XMRSn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCW_botp0 botp0 vss cparasitic c=4f
XCW_botn0 botn0 vss cparasitic c=4f
XCW_selpn0 selpn0 vss cparasitic c=3f
XCW_selpd0 selpd0 vss cparasitic c=3f
XCW_selnn0 selnn0 vss cparasitic c=3f
XCW_selnd0 selnd0 vss cparasitic c=3f
XCW_selp0 selp0 vss cparasitic c=3f
XCW_seln0 seln0 vss cparasitic c=3f
XCW_botp1 botp1 vss cparasitic c=4f
XCW_botn1 botn1 vss cparasitic c=4f
XCW_selpn1 selpn1 vss cparasitic c=3f
XCW_selpd1 selpd1 vss cparasitic c=3f
XCW_selnn1 selnn1 vss cparasitic c=3f
XCW_selnd1 selnd1 vss cparasitic c=3f
XCW_selp1 selp1 vss cparasitic c=3f
XCW_seln1 seln1 vss cparasitic c=3f
XCW_botp2 botp2 vss cparasitic c=4f
XCW_botn2 botn2 vss cparasitic c=4f
XCW_selpn2 selpn2 vss cparasitic c=3f
XCW_selpd2 selpd2 vss cparasitic c=3f
XCW_selnn2 selnn2 vss cparasitic c=3f
XCW_selnd2 selnd2 vss cparasitic c=3f
XCW_selp2 selp2 vss cparasitic c=3f
XCW_seln2 seln2 vss cparasitic c=3f
XCW_botp3 botp3 vss cparasitic c=4f
XCW_botn3 botn3 vss cparasitic c=4f
XCW_selpn3 selpn3 vss cparasitic c=3f
XCW_selpd3 selpd3 vss cparasitic c=3f
XCW_selnn3 selnn3 vss cparasitic c=3f
XCW_selnd3 selnd3 vss cparasitic c=3f
XCW_selp3 selp3 vss cparasitic c=3f
XCW_seln3 seln3 vss cparasitic c=3f
XCW_botp4 botp4 vss cparasitic c=4f
XCW_botn4 botn4 vss cparasitic c=4f
XCW_selpn4 selpn4 vss cparasitic c=3f
XCW_selpd4 selpd4 vss cparasitic c=3f
XCW_selnn4 selnn4 vss cparasitic c=3f
XCW_selnd4 selnd4 vss cparasitic c=3f
XCW_selp4 selp4 vss cparasitic c=3f
XCW_seln4 seln4 vss cparasitic c=3f
XCW_botp5 botp5 vss cparasitic c=4f
XCW_botn5 botn5 vss cparasitic c=4f
XCW_selpn5 selpn5 vss cparasitic c=3f
XCW_selpd5 selpd5 vss cparasitic c=3f
XCW_selnn5 selnn5 vss cparasitic c=3f
XCW_selnd5 selnd5 vss cparasitic c=3f
XCW_selp5 selp5 vss cparasitic c=3f
XCW_seln5 seln5 vss cparasitic c=3f
XCW_botp6 botp6 vss cparasitic c=4f
XCW_botn6 botn6 vss cparasitic c=4f
XCW_selpn6 selpn6 vss cparasitic c=3f
XCW_selpd6 selpd6 vss cparasitic c=3f
XCW_selnn6 selnn6 vss cparasitic c=3f
XCW_selnd6 selnd6 vss cparasitic c=3f
XCW_selp6 selp6 vss cparasitic c=3f
XCW_seln6 seln6 vss cparasitic c=3f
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
XCW_p1b p1b vss cparasitic c=18f
XCW_p1d p1d vss cparasitic c=24f
XCW_p1db p1db vss cparasitic c=24f
XCW_p2 p2 vss cparasitic c=18f
XCW_p2b p2b vss cparasitic c=18f
XCW_p2d p2d vss cparasitic c=24f
XCW_p2db p2db vss cparasitic c=24f
XCW_rst rst vss cparasitic c=12f
XCW_rstb rstb vss cparasitic c=12f

.ends sc2
