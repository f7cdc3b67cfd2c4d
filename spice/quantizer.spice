* Flash quantizer

.subckt quantizer vp vn vrefp vrefn thp0 thp1 thp2 thp3 thp4 thp5 thp6 thn0 thn1 thn2 thn3 thn4 thn5 thn6
+ lat p2b p2d p2db vcml vdda vss

* Ladder
XLAD vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vss ladder

* Comparators, threshold 0.1 (j - 4) V for j = 1 to 7
XC1 vp vn t1 t7 thp0 thn0 lat p2b p2d p2db vcml vdda vss comparator
XC2 vp vn t2 t6 thp1 thn1 lat p2b p2d p2db vcml vdda vss comparator
XC3 vp vn t3 t5 thp2 thn2 lat p2b p2d p2db vcml vdda vss comparator
XC4 vp vn t4 t4 thp3 thn3 lat p2b p2d p2db vcml vdda vss comparator
XC5 vp vn t5 t3 thp4 thn4 lat p2b p2d p2db vcml vdda vss comparator
XC6 vp vn t6 t2 thp5 thn5 lat p2b p2d p2db vcml vdda vss comparator
XC7 vp vn t7 t1 thp6 thn6 lat p2b p2d p2db vcml vdda vss comparator

* Wire loads
XCW_vp vp vss cparasitic c=15f
XCW_vn vn vss cparasitic c=15f
XCW_lat lat vss cparasitic c=10f
XCW_p2b p2b vss cparasitic c=10f
XCW_p2d p2d vss cparasitic c=10f
XCW_p2db p2db vss cparasitic c=10f
XCW_vcml vcml vss cparasitic c=10f

.ends quantizer
