* XN0 pulls d down into s, which reaches VSS through XN1 (full level) or XP1 (a threshold above VSS),
* for the stress analysis tests.
.subckt pulldown_nmos Y d A D VDD VSS
XP0 d A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN0 d A s VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN1 s VDD VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP2 Y D VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN2 Y D VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
.ends pulldown_nmos
.subckt pulldown_pmos Y d A D VDD VSS
XP0 d A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN0 d A s VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP1 s VSS VSS VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP2 Y D VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN2 Y D VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
.ends pulldown_pmos
