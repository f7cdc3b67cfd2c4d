* Non-overlapping clock generator

.subckt clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db lat vddd vss

* Square up the clock
Xclkb clkb clk vddd vss sg13g2_inv_1
Xclkt clkt clkb vddd vss sg13g2_inv_1

* Hold each phase off until the delayed phase of the other has fallen
Xgate1 n1 clkb p2d vddd vss sg13g2_nor2_1
Xgate2 n2 clkt p1d vddd vss sg13g2_nor2_1

* Delay for the non-overlap gap
Xgap1a g1a n1 vddd vss sg13g2_dlygate4sd3_1 ; four cells keep 1.2 ns fast and cold
Xgap1b g1b g1a vddd vss sg13g2_dlygate4sd3_1
Xgap1c g1c g1b vddd vss sg13g2_dlygate4sd3_1
Xgap1d a1 g1c vddd vss sg13g2_dlygate4sd3_1
Xgap2a g2a n2 vddd vss sg13g2_dlygate4sd3_1
Xgap2b g2b g2a vddd vss sg13g2_dlygate4sd3_1
Xgap2c g2c g2b vddd vss sg13g2_dlygate4sd3_1
Xgap2d a2 g2c vddd vss sg13g2_dlygate4sd3_1

* Delay the bottom-plate phases
Xlag1a l1a a1 vddd vss sg13g2_dlygate4sd3_1 ; two cells keep 0.6 ns fast and cold
Xlag1b a1d l1a vddd vss sg13g2_dlygate4sd3_1
Xlag2a l2a a2 vddd vss sg13g2_dlygate4sd3_1
Xlag2b a2d l2a vddd vss sg13g2_dlygate4sd3_1

* Drive the early phases
Xp1 p1 a1 vddd vss sg13g2_buf_4 ; 0.2 pF in 0.6 ns at ss_cold
Xp1b p1b a1 vddd vss sg13g2_inv_4 ; matches the buffer edge within 0.1 ns
Xp2 p2 a2 vddd vss sg13g2_buf_4 ; 0.2 pF in 0.6 ns at ss_cold
Xp2b p2b a2 vddd vss sg13g2_inv_4 ; matches the buffer edge within 0.1 ns

* Drive the delayed phases
Xp1d p1d a1d vddd vss sg13g2_buf_8 ; 0.5 pF in 0.7 ns at ss_cold
Xp1db p1db a1d vddd vss sg13g2_inv_8 ; matches the buffer edge within 0.1 ns
Xp2d p2d a2d vddd vss sg13g2_buf_8 ; 0.4 pF in 0.7 ns at ss_cold
Xp2db p2db a2d vddd vss sg13g2_inv_8 ; matches the buffer edge within 0.1 ns

* Strobe the comparators just after p1
Xlat lat p1 vddd vss sg13g2_inv_2 ; 0.1 pF in 0.5 ns at ss_cold

* Add wire loads
XCW_clk clk vss cparasitic c=5f
XCW_clkb clkb vss cparasitic c=2f
XCW_clkt clkt vss cparasitic c=3f
XCW_n1 n1 vss cparasitic c=2f
XCW_n2 n2 vss cparasitic c=2f
XCW_g1a g1a vss cparasitic c=2f
XCW_g1b g1b vss cparasitic c=2f
XCW_g2a g2a vss cparasitic c=2f
XCW_g2b g2b vss cparasitic c=2f
XCW_g1c g1c vss cparasitic c=2f
XCW_g2c g2c vss cparasitic c=2f
XCW_a1 a1 vss cparasitic c=4f
XCW_a2 a2 vss cparasitic c=4f
XCW_l1a l1a vss cparasitic c=2f
XCW_l2a l2a vss cparasitic c=2f
XCW_a1d a1d vss cparasitic c=3f
XCW_a2d a2d vss cparasitic c=3f
XCW_p1 p1 vss cparasitic c=10f
XCW_p1b p1b vss cparasitic c=10f
XCW_p1d p1d vss cparasitic c=15f
XCW_p1db p1db vss cparasitic c=15f
XCW_p2 p2 vss cparasitic c=10f
XCW_p2b p2b vss cparasitic c=10f
XCW_p2d p2d vss cparasitic c=15f
XCW_p2db p2db vss cparasitic c=15f
XCW_lat lat vss cparasitic c=5f

.ends clockgen
