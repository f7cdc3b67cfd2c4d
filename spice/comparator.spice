* Sampled StrongARM comparator

.subckt comparator vp vn tp tn thp thn lat p1d p2 p2d vcml vdda vss

* Switch control
* The input switches stay closed until the latch has decided, even if p1d falls first, so the kickback meets
* a driven bottom plate. The taps close only after the input switches have opened, and stay closed until the
* top-plate reset has opened, so that the tap switches inject no charge into the sample.
Xundecided undecided thp thn vdda vss sg13g2_nor2_1
Xinputb inputb lat undecided p1d vdda vss sg13g2_a21oi_1
Xinput input inputb vdda vss sg13g2_inv_1
Xinputoff inputoff input vdda vss sg13g2_inv_1
* Reset at p2d as well when the latch is still undecided, because floating top plates that are never
* reset can drift until the latch stops deciding at all.
Xlate late p2d undecided vdda vss sg13g2_nand2b_1
Xresetb resetb p2 late vdda vss sg13g2_nand2_1
Xreset reset resetb vdda vss sg13g2_inv_1
Xtapb tapb p2d reset inputoff vdda vss sg13g2_o21ai_1
Xtap tap tapb vdda vss sg13g2_inv_1

* Sampling capacitors
XCSP topp botp cap_cmim w=7.5u l=7.5u ; 84 fF, under the 100 fF load budget of OTA2
XCSN topn botn cap_cmim w=7.5u l=7.5u ; 84 fF, under the 100 fF load budget of OTA2

* Input switches
XSIPN vp input botp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; stiff against kickback, short L still conducts at mid-rail
XSIPP vp inputb botp vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; stiff against kickback, short L still conducts at mid-rail
XSINN vn input botn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; stiff against kickback, short L still conducts at mid-rail
XSINP vn inputb botn vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; stiff against kickback, short L still conducts at mid-rail

* Tap switches
XSTPN tp tap botp vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long L for low Vt at mid-rail
XSTPP tp tapb botp vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long L for low Vt at mid-rail
XSTNN tn tap botn vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long L for low Vt at mid-rail
XSTNP tn tapb botn vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long L for low Vt at mid-rail

* Top-plate reset to VCML
XSRPN vcml reset topp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small for low charge injection
XSRPP vcml resetb topp vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small for low charge injection
XSRNN vcml reset topn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small for low charge injection
XSRNP vcml resetb topn vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small for low charge injection

* Latch
XTAIL tail lat vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, so the kickback is slow enough for the input switches to absorb
XINP xp topp tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; W*L=4 um^2 for offset
XINN xn topn tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; W*L=4 um^2 for offset
XLNA outa outb xp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; W*L=0.5 um^2 for offset
XLNB outb outa xn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; W*L=0.5 um^2 for offset
XLPA outa outb vdda vdda sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; longer than minimum for offset
XLPB outb outa vdda vdda sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; longer than minimum for offset

* Precharge while lat is low
XPCA outa lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, only restores the nodes
XPCB outb lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, only restores the nodes
XPCXA xp lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, only restores the nodes
XPCXB xn lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, only restores the nodes

* Return-to-zero outputs
* Each output needs its own node low and the other high, so the common-mode dip of a slow decision makes no glitch.
XTHP thp outa outb vdda vss sg13g2_nor2b_1
XTHN thn outb outa vdda vss sg13g2_nor2b_1

* Wire loads
XCW_vp vp vss cparasitic c=5f
XCW_vn vn vss cparasitic c=5f
XCW_tp tp vss cparasitic c=5f
XCW_tn tn vss cparasitic c=5f
XCW_thp thp vss cparasitic c=5f
XCW_thn thn vss cparasitic c=5f
XCW_lat lat vss cparasitic c=3f
XCW_p1d p1d vss cparasitic c=3f
XCW_p2 p2 vss cparasitic c=3f
XCW_p2d p2d vss cparasitic c=3f
XCW_vcml vcml vss cparasitic c=3f
XCW_vdda vdda vss cparasitic c=5f
XCW_undecided undecided vss cparasitic c=2f
XCW_inputb inputb vss cparasitic c=3f
XCW_input input vss cparasitic c=3f
XCW_inputoff inputoff vss cparasitic c=2f
XCW_resetb resetb vss cparasitic c=2f
XCW_reset reset vss cparasitic c=2f
XCW_tapb tapb vss cparasitic c=3f
XCW_late late vss cparasitic c=2f
XCW_tap tap vss cparasitic c=3f
XCW_botp botp vss cparasitic c=3f
XCW_botn botn vss cparasitic c=3f
XCW_topp topp vss cparasitic c=2f
XCW_topn topn vss cparasitic c=2f
XCW_tail tail vss cparasitic c=2f
XCW_xp xp vss cparasitic c=2f
XCW_xn xn vss cparasitic c=2f
XCW_outa outa vss cparasitic c=2f
XCW_outb outb vss cparasitic c=2f

.ends comparator
