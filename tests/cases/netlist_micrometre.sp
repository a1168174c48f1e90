* an inverter with its sizes written in several SPICE forms
.subckt unit_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.42um l=0.13UM ng=1 ad=1.428e-13 as=142.8E-15 pd=1.52e-06 ps=1.52u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12e-6 l=130nm ng=1 m=1
.ends unit_inv
