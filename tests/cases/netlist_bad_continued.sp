* an inverter whose drain area on a continuation line is not a number
.subckt cont_bad Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
+ ng=1 ad=1.428e-13
+ as=1.428x pd=1.52e-06 ps=1.52e-06
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends cont_bad
