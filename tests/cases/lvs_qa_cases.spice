* Hand-written netlists for the keeper checks of the LVS-side QA deck
* Each C-element has a set network of two NMOS of 0.74/0.13 um in series (W/L 2.846) and a reset
* network of two PMOS of 1.12/0.13 um in series (W/L 4.308), and keepers XN2 and XP2 driven by Z.

* NMOS keeper just past keeper_n_ratio_max (0.52 / 4.308 = 0.1207)
.subckt N_PAST_MAX Z A B VDD VSS
XN0 ns1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 ZB B ns1 VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 pr1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 ZB B pr1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 ZB Z VSS VSS sg13_lv_nmos w=0.52u l=1.00u
XP2 ZB Z VDD VDD sg13_lv_pmos w=0.30u l=1.00u
XN3 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP3 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends N_PAST_MAX

* NMOS keeper just inside keeper_n_ratio_max (0.51 / 4.308 = 0.1184)
.subckt N_INSIDE_MAX Z A B VDD VSS
XN0 ns1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 ZB B ns1 VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 pr1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 ZB B pr1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 ZB Z VSS VSS sg13_lv_nmos w=0.51u l=1.00u
XP2 ZB Z VDD VDD sg13_lv_pmos w=0.30u l=1.00u
XN3 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP3 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends N_INSIDE_MAX

* PMOS keeper just past keeper_p_ratio_max (0.342 / 2.846 = 0.1202)
.subckt P_PAST_MAX Z A B VDD VSS
XN0 ns1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 ZB B ns1 VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 pr1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 ZB B pr1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 ZB Z VSS VSS sg13_lv_nmos w=0.30u l=1.00u
XP2 ZB Z VDD VDD sg13_lv_pmos w=0.342u l=1.00u
XN3 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP3 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends P_PAST_MAX

* PMOS keeper just inside keeper_p_ratio_max (0.341 / 2.846 = 0.1198)
.subckt P_INSIDE_MAX Z A B VDD VSS
XN0 ns1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 ZB B ns1 VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 pr1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 ZB B pr1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 ZB Z VSS VSS sg13_lv_nmos w=0.30u l=1.00u
XP2 ZB Z VDD VDD sg13_lv_pmos w=0.341u l=1.00u
XN3 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP3 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends P_INSIDE_MAX

* NMOS keeper just past keeper_ratio_min (0.30/3.50 / 4.308 = 0.0199)
.subckt N_PAST_MIN Z A B VDD VSS
XN0 ns1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 ZB B ns1 VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 pr1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 ZB B pr1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 ZB Z VSS VSS sg13_lv_nmos w=0.30u l=3.50u
XP2 ZB Z VDD VDD sg13_lv_pmos w=0.30u l=1.00u
XN3 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP3 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends N_PAST_MIN

* NMOS keeper just inside keeper_ratio_min (0.30/3.40 / 4.308 = 0.0205)
.subckt N_INSIDE_MIN Z A B VDD VSS
XN0 ns1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 ZB B ns1 VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 pr1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 ZB B pr1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 ZB Z VSS VSS sg13_lv_nmos w=0.30u l=3.40u
XP2 ZB Z VDD VDD sg13_lv_pmos w=0.30u l=1.00u
XN3 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP3 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends N_INSIDE_MIN

* Reset network of unequal paths: XP0 alone (W/L 8.615), or XP2 and XP1 in series (W/L 4.308)
.subckt UNEQUAL_STRONG_FIRST Z A B C VDD VSS
XN0 ns1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 ZB B ns1 VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 ZB A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 pr1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 ZB C pr1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 ZB Z VSS VSS sg13_lv_nmos w=0.30u l=1.00u
XP3 ZB Z VDD VDD sg13_lv_pmos w=0.30u l=1.00u
XN3 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP4 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends UNEQUAL_STRONG_FIRST

* The same network with its devices written in the other order
.subckt UNEQUAL_WEAK_FIRST Z A B C VDD VSS
XP4 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN3 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP3 ZB Z VDD VDD sg13_lv_pmos w=0.30u l=1.00u
XN2 ZB Z VSS VSS sg13_lv_nmos w=0.30u l=1.00u
XP2 ZB C pr1 VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 pr1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP0 ZB A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 ZB B ns1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN0 ns1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends UNEQUAL_WEAK_FIRST

* A second NMOS feeds ZB back from Z through XN5, beside the keeper XN2
.subckt HIDDEN_FEEDBACK Z A B VDD VSS
XN0 ns1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 ZB B ns1 VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 pr1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 ZB B pr1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 ZB Z VSS VSS sg13_lv_nmos w=0.30u l=1.00u
XP2 ZB Z VDD VDD sg13_lv_pmos w=0.30u l=1.00u
XN4 ZB A nk VSS sg13_lv_nmos w=0.30u l=1.00u
XN5 nk Z VSS VSS sg13_lv_nmos w=0.30u l=1.00u
XN3 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP3 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends HIDDEN_FEEDBACK

* A latch loop of two inverters written through a pass gate, with no keeper declared
.subckt BARE_LOOP Q D CK VDD VSS
XN0 D CK s VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 Q s VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 Q s VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 s Q VSS VSS sg13_lv_nmos w=0.30u l=1.00u
XP2 s Q VDD VDD sg13_lv_pmos w=0.30u l=1.00u
.ends BARE_LOOP

* An inverter, which holds nothing
.subckt INVERTER Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends INVERTER
