* TH34W2_1 semi-static threshold gate, 3 of 4 with A weighted 2
* Written by hand from the function of the gate, not extracted from the layout.

.subckt TH34W2_1 Z A B C D VDD VSS
* set network: B.C.D + A.(B + C + D) pulls ZB low
XN0 ZB B nx VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 nx C ny VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 ny D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN3 n1 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN4 n1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN5 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN6 ZB A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* reset network: A, B, C and D all 0 pull ZB high
XP0 p1 D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 p2 C p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 p3 B p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP3 ZB A p3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* keeper driven by Z
XN7 ZB Z VSS VSS sg13_lv_nmos w=0.30u l=1.50u ng=1 m=1
XP4 ZB Z VDD VDD sg13_lv_pmos w=0.30u l=1.50u ng=1 m=1
* output inverter
XN8 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP5 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends TH34W2_1
