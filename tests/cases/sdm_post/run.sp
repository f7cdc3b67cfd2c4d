* small netlist with a known MOS count: 2 + 2 x 3 + 2 inverter cells x 2 = 12
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include cells.spice
.subckt parent a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u
XM2 a b vdd vdd sg13_lv_pmos w=1u l=0.13u
X1 a b vss child
X2 b a vss child
Xinv1 a b vdd vss cell_inv
Xinv2 b a vdd vss cell_inv
.ends parent
XDUT n1 n2 vdd 0 parent
.end
