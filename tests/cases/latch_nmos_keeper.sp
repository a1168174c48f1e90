* Transmission-gate latch, transparent high, whose feedback passes through an NMOS alone (XN4),
* for the stress analysis tests.
.subckt latch_nmos_keeper Q D GATE VDD VSS
XP0 GATE_B GATE VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN0 GATE_B GATE VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN1 D GATE m VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP1 D GATE_B m VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP2 mb m VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN2 mb m VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP3 fb mb VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN3 fb mb VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN4 fb GATE_B m VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP5 Q mb VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN5 Q mb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends latch_nmos_keeper
