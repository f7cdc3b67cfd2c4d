* cells of the small netlist
.subckt child x y vss
XMA x y vss vss sg13_lv_nmos w=1u l=0.5u ng=2
XMB y x vss vss sg13_lv_nmos w=1u
+ l=0.5u
XMC x x vss vss sg13_lv_nmos w=1u l=0.5u
C1 x y 1f
.ends child
.subckt cell_inv Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=4.48u l=130.00n ng=4 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=2.96u l=130.00n ng=4 m=1
.ends
