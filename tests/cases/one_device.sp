* One device each, for the aged-device DC check. The geometry is that of XN1 and XP0 of sg13g2_dfrbp_1.
.subckt one_nmos D G S B
XN1 D G S B sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
.ends one_nmos

.subckt one_pmos D G S B
XP1 D G S B sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
.ends one_pmos
