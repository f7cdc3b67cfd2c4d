* Sampled StrongARM comparator

.subckt comparator vp vn tp tn thp thn lat p2b p2d p2db vcml vdda vss

* Sampling capacitors
XCSP topp botp cap_cmim w=6u l=6u ; 54 fF, with the bottom-plate capacitor inside the 100 fF that OTA2 may see a side
XCSN topn botn cap_cmim w=6u l=6u

* Hold the bottom plates against the latch's kick
* The strobe pulls both top plates down by about 0.4 V; a linear capacitor keeps the bottom plates
* from following into the nonlinear switches, whose unequal hold at unequal levels moved the thresholds.
XCBP botp vss cap_cmim w=5u l=5u ; 37 fF
XCBN botn vss cap_cmim w=5u l=5u

* Bottom plates to the input while p2d is low
* They stay on the input through the decision, so no switch edge falls inside it.
XSVPN botp p2db vp vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow for little channel charge, long L for a low threshold at mid-rail
XSVPP botp p2d vp vdda sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; twice the NMOS; the pair settles a 0.3 V step on 91 fF to 0.3 mV in 62 ns at ss_cold
XSVNN botn p2db vn vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSVNP botn p2d vn vdda sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Bottom plates to the taps while p2d is high
XSTPN botp p2d tp vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as the input switches
XSTPP botp p2db tp vdda sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSTNN botn p2d tn vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSTNP botn p2db tn vdda sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Top plates to VCML in p2
* A PMOS alone does it, because VCML sits at three quarters of the supply.
XSRP topp p2b vcml vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long for a low leakage at ff_hot
XSRN topn p2b vcml vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Latch
* It evaluates only in the gap after p1 falls and is precharged from the rise of p2, so the top
* plates are always reset and released with the latch in the same, precharged state.
XTAIL tail lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XINP xp topp tail vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; W*L = 4 um^2 for offset
XINN xn topn tail vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLNA outa outb xp vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLNB outb outa xn vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLPA outa outb vdda vdda sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLPB outb outa vdda vdda sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Precharge while lat is low
XPCA outa lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPCB outb lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Hold the decision
* The latch outputs drive the lower NMOS of each NAND, whose gate capacitance does not depend on
* the stored state; on the upper input the last decision loads one side more and pulls the next
* decision its way by several mV. thn is the inverse of thp rather than the second stored node,
* so the two stay complementary even when both latch outputs dip together in a slow decision.
XSET thp hold outa vdda vss sg13g2_nand2_1
XRESET hold thp outb vdda vss sg13g2_nand2_1
XOUT thn thp vdda vss sg13g2_inv_1

* Wire loads
XCW_vp vp vss cparasitic c=5f
XCW_vn vn vss cparasitic c=5f
XCW_tp tp vss cparasitic c=5f
XCW_tn tn vss cparasitic c=5f
XCW_thp thp vss cparasitic c=5f
XCW_thn thn vss cparasitic c=5f
XCW_lat lat vss cparasitic c=3f
XCW_p2b p2b vss cparasitic c=3f
XCW_p2d p2d vss cparasitic c=3f
XCW_p2db p2db vss cparasitic c=3f
XCW_vcml vcml vss cparasitic c=3f
XCW_vdda vdda vss cparasitic c=5f
XCW_botp botp vss cparasitic c=3f
XCW_botn botn vss cparasitic c=3f
XCW_topp topp vss cparasitic c=2f
XCW_topn topn vss cparasitic c=2f
XCW_tail tail vss cparasitic c=2f
XCW_xp xp vss cparasitic c=2f
XCW_xn xn vss cparasitic c=2f
XCW_outa outa vss cparasitic c=2f
XCW_outb outb vss cparasitic c=2f
XCW_hold hold vss cparasitic c=1f

.ends comparator
