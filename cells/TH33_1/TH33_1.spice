* TH33_1 semi-static threshold gate, 3 of 3
* Written by hand from the function of the gate, not extracted from the layout.
* Keeper ratios: PMOS 0.30/1.50 over the A-B-C set path (W/L 1.897) is 0.105,
* NMOS 0.30/1.50 over the A-B-C reset path (W/L 2.872) is 0.070.

.subckt TH33_1 Z A B C VDD VSS
* set network: A, B and C all 1 pull ZB low
XN0 ns1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 ns2 B ns1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 ZB C ns2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* reset network: A, B and C all 0 pull ZB high
XP0 pr1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 pr2 B pr1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 ZB C pr2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* keeper driven by Z
XN3 ZB Z VSS VSS sg13_lv_nmos w=0.30u l=1.50u ng=1 m=1
XP3 ZB Z VDD VDD sg13_lv_pmos w=0.30u l=1.50u ng=1 m=1
* output inverter
XN4 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP4 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends TH33_1
