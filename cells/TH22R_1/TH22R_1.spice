* TH22R_1 semi-static threshold gate, 2 of 2, with reset to NULL
* Written by hand from the function of the gate, not extracted from the layout.

.subckt TH22R_1 Z A B RESET_B VDD VSS
* set network: A, B and RESET_B all 1 pull ZB low
XN0 ns1 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 ns2 B ns1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 ZB A ns2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* reset network: A and B both 0, or RESET_B 0, pull ZB high
XP0 ZB RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 ZB B pr1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 pr1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* keeper driven by Z
XN3 ZB Z VSS VSS sg13_lv_nmos w=0.30u l=1.50u ng=1 m=1
XP3 ZB Z VDD VDD sg13_lv_pmos w=0.30u l=1.50u ng=1 m=1
* output inverter
XN4 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP4 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends TH22R_1
