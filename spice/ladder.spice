* Reference ladder

.subckt ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vss

* Segments from VREFN up
XR1 vrefn t1 vss rppd w=2u l=38.4u ; 5 kOhm, W=2u for matching
XR2 t1 t2 vss rppd w=2u l=38.4u ; 5 kOhm, W=2u for matching
XR3 t2 t3 vss rppd w=2u l=38.4u ; 5 kOhm, W=2u for matching
XR4 t3 t4 vss rppd w=2u l=38.4u ; 5 kOhm, W=2u for matching
XR5 t4 t5 vss rppd w=2u l=38.4u ; 5 kOhm, W=2u for matching
XR6 t5 t6 vss rppd w=2u l=38.4u ; 5 kOhm, W=2u for matching
XR7 t6 t7 vss rppd w=2u l=38.4u ; 5 kOhm, W=2u for matching
XR8 t7 vrefp vss rppd w=2u l=38.4u ; 5 kOhm, W=2u for matching

* Wire loads
XCW_vrefp vrefp vss cparasitic c=10f
XCW_vrefn vrefn vss cparasitic c=10f
XCW_t1 t1 vss cparasitic c=8f
XCW_t2 t2 vss cparasitic c=8f
XCW_t3 t3 vss cparasitic c=8f
XCW_t4 t4 vss cparasitic c=8f
XCW_t5 t5 vss cparasitic c=8f
XCW_t6 t6 vss cparasitic c=8f
XCW_t7 t7 vss cparasitic c=8f

.ends ladder
