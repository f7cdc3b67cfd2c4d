* Non-overlapping clock generator

.subckt clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db lat vddd vss

* Square up the clock
Xclkb clkb clk vddd vss sg13g2_inv_1 ; one gate on the pin, behind its 1 kOhm
Xclkt clkt clkb vddd vss sg13g2_inv_1 ; drives one NOR input and the strobe gate

* Hold each phase off until the delayed phase of the other has fallen
Xgate1 n1 clkb p2d vddd vss sg13g2_nor2_1 ; its slow series pull-up adds to the gap
Xgate2 n2 clkt p1d vddd vss sg13g2_nor2_1

* Delay for the non-overlap gap
* Two inverters into cap_cmim replace a chain of delay cells, 4 MOS a side instead of 32.
Xgap1a m1 n1 vddd vss sg13g2_inv_1 ; weakest drive, so the capacitor sets the delay
XCgap1a m1 vss cap_cmim w=14u l=14u ; 0.29 pF, two stages give 1.6 ns of gap at ff_hot
Xgap1b k1 m1 vddd vss sg13g2_inv_1
XCgap1b k1 vss cap_cmim w=14u l=14u
Xgap2a m2 n2 vddd vss sg13g2_inv_1
XCgap2a m2 vss cap_cmim w=14u l=14u
Xgap2b k2 m2 vddd vss sg13g2_inv_1
XCgap2b k2 vss cap_cmim w=14u l=14u

* Restore fast edges
Xsharp1a e1 k1 vddd vss sg13g2_inv_1 ; small, as its input ramps slowly
Xsharp1b a1 e1 vddd vss sg13g2_inv_2 ; drives both early drivers and the lag stage
Xsharp2a e2 k2 vddd vss sg13g2_inv_1
Xsharp2b a2 e2 vddd vss sg13g2_inv_2

* Delay the bottom-plate phases
Xlag1a l1 a1 vddd vss sg13g2_inv_1 ; weakest drive, so the capacitor sets the lag
XClag1 l1 vss cap_cmim w=9u l=9u ; 0.12 pF, 0.3 ns of lag at ff_hot
Xlag1b a1d l1 vddd vss sg13g2_inv_2 ; drives both delayed drivers
Xlag2a l2 a2 vddd vss sg13g2_inv_1
XClag2 l2 vss cap_cmim w=9u l=9u
Xlag2b a2d l2 vddd vss sg13g2_inv_2

* Drive the early phases
Xp1 p1 a1 vddd vss sg13g2_buf_4 ; 0.2 pF of switches and CMFB, 0.5 ns edges at ss_hot
Xp1b p1b a1 vddd vss sg13g2_inv_4 ; CMFB PMOS only, but sized as p1 for equal edges
Xp2 p2 a2 vddd vss sg13g2_buf_4 ; as p1
Xp2b p2b a2 vddd vss sg13g2_inv_4 ; CMFB and comparator resets, 0.22 pF

* Drive the delayed phases
Xp1d p1d a1d vddd vss sg13g2_buf_8 ; 0.3 pF of sampling switches
Xp1db p1db a1d vddd vss sg13g2_inv_8 ; 0.4 pF, the largest load
Xp2d p2d a2d vddd vss sg13g2_buf_8 ; 14 NAND inputs, comparator switches and the logic, 0.3 pF
Xp2db p2db a2d vddd vss sg13g2_inv_8 ; sized as p2d for equal edges

* Strobe the comparators in the gap after p1 falls
* The latches precharge as p2 rises, while the top plates are reset, so the precharge no longer
* lifts floating top plates above VDDA in p1. clkt keeps lat low in the gap after p2 falls.
Xlatb latb p1 p2 clkt vddd vss sg13g2_or3_1 ; low only while p1, p2 and the clock are all low
Xlat lat latb vddd vss sg13g2_inv_4 ; seven latch tails and precharge gates, 0.17 pF

* Add wire loads
XCW_clk clk vss cparasitic c=5f
XCW_clkb clkb vss cparasitic c=2f
XCW_clkt clkt vss cparasitic c=3f
XCW_n1 n1 vss cparasitic c=2f
XCW_n2 n2 vss cparasitic c=2f
XCW_m1 m1 vss cparasitic c=2f
XCW_m2 m2 vss cparasitic c=2f
XCW_k1 k1 vss cparasitic c=2f
XCW_k2 k2 vss cparasitic c=2f
XCW_e1 e1 vss cparasitic c=2f
XCW_e2 e2 vss cparasitic c=2f
XCW_a1 a1 vss cparasitic c=4f
XCW_a2 a2 vss cparasitic c=4f
XCW_l1 l1 vss cparasitic c=2f
XCW_l2 l2 vss cparasitic c=2f
XCW_a1d a1d vss cparasitic c=3f
XCW_a2d a2d vss cparasitic c=3f
XCW_p1 p1 vss cparasitic c=30f
XCW_p1b p1b vss cparasitic c=30f
XCW_p1d p1d vss cparasitic c=30f
XCW_p1db p1db vss cparasitic c=30f
XCW_p2 p2 vss cparasitic c=30f
XCW_p2b p2b vss cparasitic c=30f
XCW_p2d p2d vss cparasitic c=30f
XCW_p2db p2db vss cparasitic c=30f
XCW_latb latb vss cparasitic c=2f
XCW_lat lat vss cparasitic c=20f

.ends clockgen
