* DAC switch drivers

.subckt dac_driver selp0 selp1 selp2 selp3 selp4 selp5 selp6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 p2d
+ onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
+ onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
+ vddd vss

* Gate unit 0 with p2d, so no unit moves before the delayed phase
XPB0 onpb0 p2d selp0 vddd vss sg13g2_nand2_1 ; drives a 2u and a 1u PMOS gate, 2 ns edges at ss_cold with room
XP0 onp0 onpb0 vddd vss sg13g2_inv_1 ; drives a 2u and a 1u NMOS gate
XNB0 onnb0 p2d seln0 vddd vss sg13g2_nand2_1 ; as XPB0
XN0 onn0 onnb0 vddd vss sg13g2_inv_1 ; as XP0

* Gate unit 1, as unit 0
XPB1 onpb1 p2d selp1 vddd vss sg13g2_nand2_1
XP1 onp1 onpb1 vddd vss sg13g2_inv_1
XNB1 onnb1 p2d seln1 vddd vss sg13g2_nand2_1
XN1 onn1 onnb1 vddd vss sg13g2_inv_1

* Gate unit 2, as unit 0
XPB2 onpb2 p2d selp2 vddd vss sg13g2_nand2_1
XP2 onp2 onpb2 vddd vss sg13g2_inv_1
XNB2 onnb2 p2d seln2 vddd vss sg13g2_nand2_1
XN2 onn2 onnb2 vddd vss sg13g2_inv_1

* Gate unit 3, as unit 0
XPB3 onpb3 p2d selp3 vddd vss sg13g2_nand2_1
XP3 onp3 onpb3 vddd vss sg13g2_inv_1
XNB3 onnb3 p2d seln3 vddd vss sg13g2_nand2_1
XN3 onn3 onnb3 vddd vss sg13g2_inv_1

* Gate unit 4, as unit 0
XPB4 onpb4 p2d selp4 vddd vss sg13g2_nand2_1
XP4 onp4 onpb4 vddd vss sg13g2_inv_1
XNB4 onnb4 p2d seln4 vddd vss sg13g2_nand2_1
XN4 onn4 onnb4 vddd vss sg13g2_inv_1

* Gate unit 5, as unit 0
XPB5 onpb5 p2d selp5 vddd vss sg13g2_nand2_1
XP5 onp5 onpb5 vddd vss sg13g2_inv_1
XNB5 onnb5 p2d seln5 vddd vss sg13g2_nand2_1
XN5 onn5 onnb5 vddd vss sg13g2_inv_1

* Gate unit 6, as unit 0
XPB6 onpb6 p2d selp6 vddd vss sg13g2_nand2_1
XP6 onp6 onpb6 vddd vss sg13g2_inv_1
XNB6 onnb6 p2d seln6 vddd vss sg13g2_nand2_1
XN6 onn6 onnb6 vddd vss sg13g2_inv_1

* Wire loads, routed to both arrays
XCW_onp0 onp0 vss cparasitic c=25f
XCW_onpb0 onpb0 vss cparasitic c=25f
XCW_onn0 onn0 vss cparasitic c=25f
XCW_onnb0 onnb0 vss cparasitic c=25f
XCW_onp1 onp1 vss cparasitic c=25f
XCW_onpb1 onpb1 vss cparasitic c=25f
XCW_onn1 onn1 vss cparasitic c=25f
XCW_onnb1 onnb1 vss cparasitic c=25f
XCW_onp2 onp2 vss cparasitic c=25f
XCW_onpb2 onpb2 vss cparasitic c=25f
XCW_onn2 onn2 vss cparasitic c=25f
XCW_onnb2 onnb2 vss cparasitic c=25f
XCW_onp3 onp3 vss cparasitic c=25f
XCW_onpb3 onpb3 vss cparasitic c=25f
XCW_onn3 onn3 vss cparasitic c=25f
XCW_onnb3 onnb3 vss cparasitic c=25f
XCW_onp4 onp4 vss cparasitic c=25f
XCW_onpb4 onpb4 vss cparasitic c=25f
XCW_onn4 onn4 vss cparasitic c=25f
XCW_onnb4 onnb4 vss cparasitic c=25f
XCW_onp5 onp5 vss cparasitic c=25f
XCW_onpb5 onpb5 vss cparasitic c=25f
XCW_onn5 onn5 vss cparasitic c=25f
XCW_onnb5 onnb5 vss cparasitic c=25f
XCW_onp6 onp6 vss cparasitic c=25f
XCW_onpb6 onpb6 vss cparasitic c=25f
XCW_onn6 onn6 vss cparasitic c=25f
XCW_onnb6 onnb6 vss cparasitic c=25f
XCW_selp0 selp0 vss cparasitic c=3f
XCW_seln0 seln0 vss cparasitic c=3f
XCW_selp1 selp1 vss cparasitic c=3f
XCW_seln1 seln1 vss cparasitic c=3f
XCW_selp2 selp2 vss cparasitic c=3f
XCW_seln2 seln2 vss cparasitic c=3f
XCW_selp3 selp3 vss cparasitic c=3f
XCW_seln3 seln3 vss cparasitic c=3f
XCW_selp4 selp4 vss cparasitic c=3f
XCW_seln4 seln4 vss cparasitic c=3f
XCW_selp5 selp5 vss cparasitic c=3f
XCW_seln5 seln5 vss cparasitic c=3f
XCW_selp6 selp6 vss cparasitic c=3f
XCW_seln6 seln6 vss cparasitic c=3f
XCW_p2d p2d vss cparasitic c=30f

.ends dac_driver
