* a subcircuit cut off before its .ends
.subckt half_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1
