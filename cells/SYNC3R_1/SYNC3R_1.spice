* SYNC3R_1 three-stage synchroniser with asynchronous active-low reset to Q = 0
* Written by hand, not extracted from the layout.

.subckt SYNC3R_1 Q CLK D RESET_B VDD VSS
* clock and reset inverters
XNC0 ckb CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPC0 ckb CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNC1 ck ckb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPC1 ck ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNR0 rst RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPR0 rst RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* stage 1 master: a1 follows D while CLK is low, m1 = NAND(a1, RESET_B), so reset sets m1
XN10 D ckb a1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP10 D ck a1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN11 m1 a1 nm1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN12 nm1 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP11 m1 RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP12 m1 a1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* stage 1 master feedback, driving a1 while CLK is high
XP13 fm1 m1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XP14 a1 ckb fm1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN13 a1 ck gm1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XN14 gm1 m1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* stage 1 slave: x1 follows m1 while CLK is high, y1 = NOR(x1, rst)
XN15 m1 ck x1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP15 m1 ckb x1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN16 y1 x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN17 y1 rst VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP16 ps1 rst VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP17 y1 x1 ps1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* stage 1 slave feedback, driving x1 while CLK is low
XP18 fs1 y1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XP19 x1 ck fs1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN18 x1 ckb gs1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XN19 gs1 y1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* stage 2 master: a2 follows y1 while CLK is low, m2 = NAND(a2, RESET_B), so reset sets m2
XN20 y1 ckb a2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP20 y1 ck a2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN21 m2 a2 nm2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN22 nm2 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP21 m2 RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP22 m2 a2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* stage 2 master feedback, driving a2 while CLK is high
XP23 fm2 m2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP24 a2 ckb fm2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN23 a2 ck gm2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN24 gm2 m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* stage 2 slave: x2 follows m2 while CLK is high, y2 = NOR(x2, rst)
XN25 m2 ck x2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP25 m2 ckb x2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN26 y2 x2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN27 y2 rst VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP26 ps2 rst VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP27 y2 x2 ps2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* stage 2 slave feedback, driving x2 while CLK is low
XP28 fs2 y2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP29 x2 ck fs2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN28 x2 ckb gs2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN29 gs2 y2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* stage 3 master: a3 follows y2 while CLK is low, m3 = NAND(a3, RESET_B), so reset sets m3
XN30 y2 ckb a3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP30 y2 ck a3 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN31 m3 a3 nm3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN32 nm3 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP31 m3 RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP32 m3 a3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* stage 3 master feedback, driving a3 while CLK is high
XP33 fm3 m3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP34 a3 ckb fm3 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN33 a3 ck gm3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN34 gm3 m3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* stage 3 slave: x3 follows m3 while CLK is high, y3 = NOR(x3, rst)
XN35 m3 ck x3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP35 m3 ckb x3 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN36 y3 x3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN37 y3 rst VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP36 ps3 rst VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP37 y3 x3 ps3 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* stage 3 slave feedback, driving x3 while CLK is low
XP38 fs3 y3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP39 x3 ck fs3 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN38 x3 ckb gs3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN39 gs3 y3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* output buffer
XNQ0 qb y3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPQ0 qb y3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNQ1 Q qb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPQ1 Q qb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends SYNC3R_1
