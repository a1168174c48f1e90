# The one cell point at which a PMOS shift of the wrong sign shows in sg13g2_dfrbp_1:
# CLK to Q rising at the fastest clock slew and the heaviest load. At light load the
# NMOS shifts dominate and a flipped cell is still slower than fresh.
slew_ps = 18.6
load_ff = 300
years = 5
output = "Q"
edge = "rise"
