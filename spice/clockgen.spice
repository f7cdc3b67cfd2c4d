* Non-overlapping clock generator

.subckt clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db lat vddd vss

* Square up the clock
* A large inverter alone on the pin. With an inv_1 or inv_4 there, ngspice took one long step
* (about 1.6 ns) across the switching on a 5 ns pin edge at ff_hot, and the retries from the failed
* iterate ended in "timestep too small". The inv_16's gate charge bends the pin's edge as its
* channels form, so the step control shortens the step before the gate switches.
Xclkb clkb clk vddd vss sg13g2_inv_16 ; 40 fF on the pin, 40 ps behind its 1 kOhm
Xclkt clkt clkb vddd vss sg13g2_inv_1 ; one NOR input

* Hold each phase off until the delayed phase of the other has fallen
Xstart1 start1 clkb p2d vddd vss sg13g2_nor2_1 ; drives one delay cell only
Xstart2 start2 clkt p1d vddd vss sg13g2_nor2_1 ; as start1

* Delay the turn-on for the non-overlap gap
* Delay cells instead of gates into capacitors, so every internal node switches in well under 1 ns
* and no gate waits on a slow ramp. Four a side hold 1 ns at ff, 1.32 V, -40 C, where a cell takes
* about 0.24 ns.
Xgap1a gap1a start1 vddd vss sg13g2_dlygate4sd3_1 ; slowest delay cell of the kit, fewest stages per ns
Xgap1b gap1b gap1a vddd vss sg13g2_dlygate4sd3_1 ; as gap1a
Xgap1c gap1c gap1b vddd vss sg13g2_dlygate4sd3_1 ; as gap1a
Xgap1d gap1d gap1c vddd vss sg13g2_dlygate4sd3_1 ; as gap1a
Xgap2a gap2a start2 vddd vss sg13g2_dlygate4sd3_1 ; as gap1a
Xgap2b gap2b gap2a vddd vss sg13g2_dlygate4sd3_1 ; as gap1a
Xgap2c gap2c gap2b vddd vss sg13g2_dlygate4sd3_1 ; as gap1a
Xgap2d gap2d gap2c vddd vss sg13g2_dlygate4sd3_1 ; as gap1a

* Turn each phase off at once and on after the delay
* The NAND passes the fall of start straight to the drivers, so only the rising edge waits on the
* chain. The clock edges then no longer wait four cells before anything switches, which cut the
* modulator's time points by a seventh.
Xearly1 early1b start1 gap1d vddd vss sg13g2_nand2_2 ; drives both early drivers
Xearly2 early2b start2 gap2d vddd vss sg13g2_nand2_2 ; as early1

* Drive the early phases
Xp1 p1 early1b vddd vss sg13g2_inv_4 ; 0.2 pF of switches and CMFB, 0.5 ns edges at ss_hot
Xp1b p1b early1b vddd vss sg13g2_buf_4 ; CMFB PMOS, the strobe gate and the lag cell
Xp2 p2 early2b vddd vss sg13g2_inv_4 ; as p1
Xp2b p2b early2b vddd vss sg13g2_buf_4 ; CMFB and comparator resets, 0.22 pF

* Delay the bottom-plate phases behind the early phase itself
* Taking the lag from p1b rather than from early1b adds the early driver's delay to it.
Xlag1 late1b p1b vddd vss sg13g2_dlygate4sd3_1 ; one cell, 0.24 ns at the fastest condition
Xlag2 late2b p2b vddd vss sg13g2_dlygate4sd3_1 ; as lag1

* Drive the delayed phases
Xp1d p1d late1b vddd vss sg13g2_inv_8 ; 0.3 pF of sampling switches
Xp1db p1db late1b vddd vss sg13g2_buf_8 ; 0.4 pF, the largest load
Xp2d p2d late2b vddd vss sg13g2_inv_8 ; 14 NAND inputs, comparator switches and the logic, 0.3 pF
Xp2db p2db late2b vddd vss sg13g2_buf_8 ; sized as p2d for equal edges

* Strobe the comparators in the gap after p1 falls
* lat = NOT(p1 OR p2 OR clk), taken from the complements, so the latches evaluate only after p1
* falls and precharge from the rise of p2, while their top plates are reset. clkb keeps lat low
* in the gap after p2 falls.
Xlatb latb p1b p2b clkb vddd vss sg13g2_nand3_1 ; p1b on the top NMOS, as it arrives last
Xlat lat latb vddd vss sg13g2_inv_4 ; seven latch tails and precharge gates, 0.17 pF

* Add wire loads
XCW_clk clk vss cparasitic c=5f
XCW_clkb clkb vss cparasitic c=2f
XCW_clkt clkt vss cparasitic c=2f
XCW_start1 start1 vss cparasitic c=2f
XCW_start2 start2 vss cparasitic c=2f
XCW_gap1a gap1a vss cparasitic c=2f
XCW_gap1b gap1b vss cparasitic c=2f
XCW_gap1c gap1c vss cparasitic c=2f
XCW_gap2a gap2a vss cparasitic c=2f
XCW_gap2b gap2b vss cparasitic c=2f
XCW_gap2c gap2c vss cparasitic c=2f
XCW_gap1d gap1d vss cparasitic c=2f
XCW_gap2d gap2d vss cparasitic c=2f
XCW_early1b early1b vss cparasitic c=4f
XCW_early2b early2b vss cparasitic c=4f
XCW_late1b late1b vss cparasitic c=3f
XCW_late2b late2b vss cparasitic c=3f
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
