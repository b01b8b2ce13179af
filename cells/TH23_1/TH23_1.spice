* TH23_1 semi-static threshold gate, 2 of 3 with hysteresis
* Written by hand from the gate's function, not extracted from the layout.

.subckt TH23_1 Z A B C VDD VSS
* set network: A.B + B.C + C.A pulls ZB low
XN0 nab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 ZB B nab VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 ZB B nbc VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN3 nbc C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN4 nca C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN5 ZB A nca VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* reset network: A, B and C all 0 pull ZB high
XP0 pr1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 pr2 C pr1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 ZB A pr2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* keeper driven by Z
XN6 ZB Z VSS VSS sg13_lv_nmos w=0.30u l=1.00u ng=1 m=1
XP3 ZB Z VDD VDD sg13_lv_pmos w=0.30u l=1.00u ng=1 m=1
* output inverter
XN7 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP4 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends TH23_1
