* TH22_2 semi-static threshold gate, 2 of 2 (C-element), double output drive
* Written by hand from the function of the gate, not extracted from the layout.
* Keeper ratios: PMOS 0.30/1.00 over the A-B set path (W/L 2.846) is 0.105,
* NMOS 0.30/1.00 over the A-B reset path (W/L 4.308) is 0.070.

.subckt TH22_2 Z A B VDD VSS
* set network: A and B both 1 pull ZB low
XN0 ns1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 ZB B ns1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* reset network: A and B both 0 pull ZB high
XP0 pr1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 ZB B pr1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* keeper driven by Z
XN2 ZB Z VSS VSS sg13_lv_nmos w=0.30u l=1.00u ng=1 m=1
XP2 ZB Z VDD VDD sg13_lv_pmos w=0.30u l=1.00u ng=1 m=1
* output inverter, two fingers sharing the Z drain
XN3 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN4 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP3 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP4 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends TH22_2
