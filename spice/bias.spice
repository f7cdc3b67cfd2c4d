* Bias currents and common-mode levels

.subckt bias ibias ib1 ib2 vcmo vcmi vcml vbcm vdda vss

* Mirror the 5 uA bias current, 0.5 uA a 2/4 finger
XMM ibias ibias vss vss sg13_lv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; sinks IBIAS, long for mirror accuracy
XMO1 ib1 ibias vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; sinks 2 uA from the first OTA's ibias diode
XMO2 ib2 ibias vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; same 2 uA, so both OTAs run at the replica's density

* Copy an OTA sink for vbcm
XMRM replica_mirror ibias vss vss sg13_lv_nmos w=6u l=4u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u ; 1.5 uA
XMRP replica_mirror replica_mirror vdda vdda sg13_lv_pmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; turns the 1.5 uA around
XMRQ vbcm replica_mirror vdda vdda sg13_lv_pmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; matches XMRP
XMRD vbcm vbcm vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two of a sink's eight 4/8 fingers at a quarter of its 6 uA
XCBCM vbcm vss cap_cmim w=25u l=25u ; 0.94 pF holds vbcm against the CMFB's charge kicks

* Divide VDDA at 1/4, 1/2 and 3/4
XR1 vdda vcml vss rppd w=2u l=462u ; 60 kOhm a segment, 5 uA at 1.2 V
XR2 vcml vcmo vss rppd w=2u l=462u ; as XR1
XR3 vcmo vcmi vss rppd w=2u l=462u ; as XR1
XR4 vcmi vss vss rppd w=2u l=462u ; as XR1
XCML vcml vss cap_cmim w=36u l=36u ; 1.9 pF, 110 ns with the divider
XCMO vcmo vss cap_cmim w=36u l=36u ; as XCML
XCMI vcmi vss cap_cmim w=36u l=36u ; as XCML

* Add wire loads
XCW_ibias ibias vss cparasitic c=10f
XCW_ib1 ib1 vss cparasitic c=20f
XCW_ib2 ib2 vss cparasitic c=20f
XCW_replica_mirror replica_mirror vss cparasitic c=3f
XCW_vbcm vbcm vss cparasitic c=20f
XCW_vcml vcml vss cparasitic c=20f
XCW_vcmo vcmo vss cparasitic c=20f
XCW_vcmi vcmi vss cparasitic c=20f
XCW_vdda vdda vss cparasitic c=10f

.ends bias
