<!-- twilight checks reference-point: a section a cell, each made by the run it names -->

# Setup and hold at the reference point

The reference point is the first entry of every constraint table, the fastest D and clock slew. The first table of each cell gives each library's value there and its shift from fresh. The second searches the same point afresh on each aged netlist, as written and with parts taken out: every TDDB resistor, every threshold shift source (set to zero), or the resistors that hang on one gate net. Each search is seeded with the library's value at that age. Under the assumed ageing model, not foundry data.

Each cell has its own section, read from build/lib/CORNER and searched in build/runs/CELL/CORNER/reference_point by the run it names.

## sg13g2_dfrbp_1

Made by `make lib` build 20261225T121317Z-8a5d0c6: `twilight checks reference-point --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 --corners tt aged_1y aged_5y`.

| cell | constraint | tt (ps) | aged_1y (ps) | aged_5y (ps) | aged_1y minus tt (ps) | aged_5y minus tt (ps) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup rise | 117.05 | 131.78 | 161.63 | +14.72 | +44.58 |
| sg13g2_dfrbp_1 | setup fall | 122.77 | 137.11 | 135.50 | +14.34 | +12.73 |
| sg13g2_dfrbp_1 | hold rise | -18.88 | -14.85 | -18.92 | +4.03 | -0.04 |
| sg13g2_dfrbp_1 | hold fall | -10.49 | -9.72 | -5.48 | +0.76 | +5.01 |

Reference point: D 18.6 ps, clock 18.6 ps.

| cell | corner | netlist | setup rise (ps) | setup fall (ps) | hold rise (ps) | hold fall (ps) | hold rise minus the library (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | aged_1y | as written | 131.81 | 137.11 | -14.80 | -9.71 | +0.05 |
| sg13g2_dfrbp_1 | aged_1y | every TDDB resistor removed | 131.80 | 137.11 | -14.80 | -9.72 | +0.05 |
| sg13g2_dfrbp_1 | aged_1y | every threshold shift set to zero | 117.27 | 122.77 | -18.82 | -10.49 | -3.98 |
| sg13g2_dfrbp_1 | aged_1y | resistors on CLK removed (XN2, XP2) | 131.81 | 137.11 | -14.80 | -9.71 | +0.05 |
| sg13g2_dfrbp_1 | aged_1y | resistors on D removed (XN0, XP1) | 131.81 | 137.11 | -14.80 | -9.71 | +0.05 |
| sg13g2_dfrbp_1 | aged_1y | resistors on RESET_B removed (XN13, XN1, XN7) | 131.81 | 137.11 | -14.80 | -9.72 | +0.05 |
| sg13g2_dfrbp_1 | aged_1y | resistors on clkneg removed (XN10, XN4, XN3, XP6, XP3, XP9) | 131.81 | 137.11 | -14.80 | -9.71 | +0.05 |
| sg13g2_dfrbp_1 | aged_1y | resistors on clkpos removed (XN5, XN9, XP11, XP4) | 131.81 | 137.11 | -14.80 | -9.71 | +0.05 |
| sg13g2_dfrbp_1 | aged_1y | resistors on net1 removed (XN16, XP16) | 131.81 | 137.11 | -14.80 | -9.71 | +0.05 |
| sg13g2_dfrbp_1 | aged_1y | resistors on net2 removed (XN11, XP10) | 131.80 | 137.11 | -14.80 | -9.72 | +0.05 |
| sg13g2_dfrbp_1 | aged_1y | resistors on net4 removed (XN6, XP5) | 131.82 | 137.11 | -14.80 | -9.71 | +0.05 |
| sg13g2_dfrbp_1 | aged_1y | resistors on net5 removed (XN12, XN14, XN15, XP12, XP14, XP15) | 131.81 | 137.11 | -14.80 | -9.71 | +0.05 |
| sg13g2_dfrbp_1 | aged_1y | resistors on net6 removed (XN8, XP8) | 131.82 | 137.11 | -14.80 | -9.71 | +0.05 |
| sg13g2_dfrbp_1 | aged_5y | as written | 161.63 | 135.50 | -18.92 | -5.50 | +0.00 |
| sg13g2_dfrbp_1 | aged_5y | every TDDB resistor removed | 138.32 | 143.11 | -11.86 | -8.89 | +7.05 |
| sg13g2_dfrbp_1 | aged_5y | every threshold shift set to zero | 133.45 | 116.12 | -24.18 | -7.77 | -5.26 |
| sg13g2_dfrbp_1 | aged_5y | resistors on CLK removed (XN2, XP2) | 161.29 | 135.40 | -18.73 | -5.40 | +0.18 |
| sg13g2_dfrbp_1 | aged_5y | resistors on D removed (XN0, XP1) | 160.39 | 134.12 | -19.14 | -5.54 | -0.22 |
| sg13g2_dfrbp_1 | aged_5y | resistors on RESET_B removed (XN13, XN1, XN7) | 135.76 | 139.55 | -12.40 | -7.98 | +6.52 |
| sg13g2_dfrbp_1 | aged_5y | resistors on clkneg removed (XN10, XN4, XN3, XP6, XP3, XP9) | 160.91 | 134.94 | -18.25 | -5.25 | +0.67 |
| sg13g2_dfrbp_1 | aged_5y | resistors on clkpos removed (XN5, XN9, XP11, XP4) | 161.75 | 135.42 | -19.00 | -5.51 | -0.09 |
| sg13g2_dfrbp_1 | aged_5y | resistors on net1 removed (XN16, XP16) | 161.67 | 135.53 | -18.84 | -5.48 | +0.08 |
| sg13g2_dfrbp_1 | aged_5y | resistors on net2 removed (XN11, XP10) | 161.73 | 135.67 | -18.55 | -5.51 | +0.36 |
| sg13g2_dfrbp_1 | aged_5y | resistors on net4 removed (XN6, XP5) | 161.91 | 136.68 | -18.63 | -5.40 | +0.28 |
| sg13g2_dfrbp_1 | aged_5y | resistors on net5 removed (XN12, XN14, XN15, XP12, XP14, XP15) | 163.00 | 136.95 | -15.00 | -5.32 | +3.92 |
| sg13g2_dfrbp_1 | aged_5y | resistors on net6 removed (XN8, XP8) | 165.24 | 138.39 | -24.37 | -6.87 | -5.45 |

## sg13g2_dfrbp_2

Made by `make lib` build 20261225T121317Z-8a5d0c6: `twilight checks reference-point --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 --corners tt aged_1y aged_5y`.

| cell | constraint | tt (ps) | aged_1y (ps) | aged_5y (ps) | aged_1y minus tt (ps) | aged_5y minus tt (ps) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | setup rise | 118.11 | 132.58 | 163.18 | +14.47 | +45.07 |
| sg13g2_dfrbp_2 | setup fall | 124.06 | 138.43 | 136.82 | +14.37 | +12.76 |
| sg13g2_dfrbp_2 | hold rise | -17.19 | -13.96 | -17.94 | +3.23 | -0.75 |
| sg13g2_dfrbp_2 | hold fall | -12.32 | -11.69 | -6.88 | +0.63 | +5.44 |

Reference point: D 18.6 ps, clock 18.6 ps.

| cell | corner | netlist | setup rise (ps) | setup fall (ps) | hold rise (ps) | hold fall (ps) | hold rise minus the library (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | aged_1y | as written | 132.61 | 138.43 | -13.92 | -11.69 | +0.04 |
| sg13g2_dfrbp_2 | aged_1y | every TDDB resistor removed | 132.59 | 138.44 | -13.92 | -11.69 | +0.04 |
| sg13g2_dfrbp_2 | aged_1y | every threshold shift set to zero | 118.19 | 124.06 | -17.20 | -12.36 | -3.24 |
| sg13g2_dfrbp_2 | aged_1y | resistors on CLK removed (XN2, XP2) | 132.61 | 138.43 | -13.92 | -11.69 | +0.03 |
| sg13g2_dfrbp_2 | aged_1y | resistors on D removed (XN0, XP1) | 132.61 | 138.43 | -13.92 | -11.69 | +0.04 |
| sg13g2_dfrbp_2 | aged_1y | resistors on RESET_B removed (XN13, XN1, XN7) | 132.60 | 138.43 | -13.92 | -11.69 | +0.04 |
| sg13g2_dfrbp_2 | aged_1y | resistors on clkneg removed (XN10, XN4, XN3, XP6, XP3, XP9) | 132.61 | 138.43 | -13.92 | -11.69 | +0.04 |
| sg13g2_dfrbp_2 | aged_1y | resistors on clkpos removed (XN5, XN9, XP11, XP4) | 132.61 | 138.43 | -13.92 | -11.69 | +0.04 |
| sg13g2_dfrbp_2 | aged_1y | resistors on net1 removed (XN16, XP16) | 132.61 | 138.43 | -13.92 | -11.69 | +0.03 |
| sg13g2_dfrbp_2 | aged_1y | resistors on net2 removed (XN11, XP10) | 132.60 | 138.43 | -13.92 | -11.69 | +0.03 |
| sg13g2_dfrbp_2 | aged_1y | resistors on net4 removed (XN6, XP5) | 132.61 | 138.43 | -13.92 | -11.69 | +0.03 |
| sg13g2_dfrbp_2 | aged_1y | resistors on net5 removed (XN12, XN14, XN15, XP12, XP14, XP15) | 132.61 | 138.43 | -13.92 | -11.69 | +0.03 |
| sg13g2_dfrbp_2 | aged_1y | resistors on net6 removed (XN8, XP8) | 132.61 | 138.43 | -13.92 | -11.69 | +0.04 |
| sg13g2_dfrbp_2 | aged_5y | as written | 163.18 | 136.82 | -17.94 | -6.89 | -0.00 |
| sg13g2_dfrbp_2 | aged_5y | every TDDB resistor removed | 138.97 | 144.46 | -11.01 | -10.85 | +6.93 |
| sg13g2_dfrbp_2 | aged_5y | every threshold shift set to zero | 134.90 | 117.43 | -22.39 | -9.01 | -4.45 |
| sg13g2_dfrbp_2 | aged_5y | resistors on CLK removed (XN2, XP2) | 162.88 | 136.74 | -17.77 | -6.83 | +0.17 |
| sg13g2_dfrbp_2 | aged_5y | resistors on D removed (XN0, XP1) | 161.94 | 135.41 | -18.15 | -6.94 | -0.21 |
| sg13g2_dfrbp_2 | aged_5y | resistors on RESET_B removed (XN13, XN1, XN7) | 136.60 | 140.87 | -11.43 | -9.89 | +6.51 |
| sg13g2_dfrbp_2 | aged_5y | resistors on clkneg removed (XN10, XN4, XN3, XP6, XP3, XP9) | 162.60 | 136.32 | -17.22 | -6.48 | +0.72 |
| sg13g2_dfrbp_2 | aged_5y | resistors on clkpos removed (XN5, XN9, XP11, XP4) | 163.27 | 136.75 | -18.00 | -6.83 | -0.06 |
| sg13g2_dfrbp_2 | aged_5y | resistors on net1 removed (XN16, XP16) | 163.24 | 136.85 | -17.85 | -6.87 | +0.09 |
| sg13g2_dfrbp_2 | aged_5y | resistors on net2 removed (XN11, XP10) | 163.37 | 136.98 | -17.55 | -6.84 | +0.39 |
| sg13g2_dfrbp_2 | aged_5y | resistors on net4 removed (XN6, XP5) | 163.34 | 137.94 | -17.72 | -6.77 | +0.22 |
| sg13g2_dfrbp_2 | aged_5y | resistors on net5 removed (XN12, XN14, XN15, XP12, XP14, XP15) | 164.79 | 138.36 | -14.17 | -6.51 | +3.77 |
| sg13g2_dfrbp_2 | aged_5y | resistors on net6 removed (XN8, XP8) | 166.64 | 139.68 | -23.26 | -8.39 | -5.32 |

## sg13g2_dfrbpq_1

Made by `make lib` build 20261225T121317Z-8a5d0c6: `twilight checks reference-point --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 --corners tt aged_1y aged_5y`.

| cell | constraint | tt (ps) | aged_1y (ps) | aged_5y (ps) | aged_1y minus tt (ps) | aged_5y minus tt (ps) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | setup rise | 116.08 | 130.80 | 160.06 | +14.72 | +43.97 |
| sg13g2_dfrbpq_1 | setup fall | 120.68 | 134.94 | 133.69 | +14.27 | +13.02 |
| sg13g2_dfrbpq_1 | hold rise | -26.48 | -22.90 | -25.15 | +3.57 | +1.33 |
| sg13g2_dfrbpq_1 | hold fall | -9.64 | -8.72 | -5.07 | +0.92 | +4.57 |

Reference point: D 18.6 ps, clock 18.6 ps.

| cell | corner | netlist | setup rise (ps) | setup fall (ps) | hold rise (ps) | hold fall (ps) | hold rise minus the library (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | aged_1y | as written | 130.88 | 134.94 | -22.91 | -8.70 | -0.00 |
| sg13g2_dfrbpq_1 | aged_1y | every TDDB resistor removed | 130.87 | 134.94 | -22.91 | -8.72 | -0.00 |
| sg13g2_dfrbpq_1 | aged_1y | every threshold shift set to zero | 116.26 | 120.68 | -26.48 | -9.64 | -3.58 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on CLK removed (XN2, XP2) | 130.88 | 134.94 | -22.91 | -8.72 | -0.01 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on D removed (XN0, XP1) | 130.88 | 134.94 | -22.91 | -8.72 | -0.01 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on RESET_B removed (XN13, XN1, XN7) | 130.88 | 134.94 | -22.91 | -8.72 | -0.01 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on clkneg removed (XN10, XN4, XN3, XP6, XP3, XP9) | 130.88 | 134.94 | -22.94 | -8.72 | -0.03 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on clkpos removed (XN5, XN9, XP11, XP4) | 130.88 | 134.94 | -22.91 | -8.72 | -0.00 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on net1 removed (XN15, XP15) | 130.88 | 134.94 | -22.91 | -8.72 | -0.01 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on net2 removed (XN11, XP10) | 130.88 | 134.94 | -22.91 | -8.72 | -0.00 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on net4 removed (XN6, XP5) | 130.88 | 134.94 | -22.91 | -8.72 | -0.00 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on net5 removed (XN12, XN14, XP12, XP14) | 130.88 | 134.94 | -22.93 | -8.75 | -0.03 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on net6 removed (XN8, XP8) | 130.88 | 134.94 | -22.91 | -8.72 | -0.01 |
| sg13g2_dfrbpq_1 | aged_5y | as written | 160.06 | 133.69 | -25.14 | -5.01 | +0.01 |
| sg13g2_dfrbpq_1 | aged_5y | every TDDB resistor removed | 137.46 | 140.96 | -19.70 | -7.81 | +5.45 |
| sg13g2_dfrbpq_1 | aged_5y | every threshold shift set to zero | 131.89 | 114.31 | -30.87 | -7.38 | -5.72 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on CLK removed (XN2, XP2) | 159.69 | 133.60 | -24.95 | -4.98 | +0.20 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on D removed (XN0, XP1) | 158.83 | 132.31 | -25.39 | -5.06 | -0.24 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on RESET_B removed (XN13, XN1, XN7) | 135.25 | 137.76 | -18.67 | -6.97 | +6.48 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on clkneg removed (XN10, XN4, XN3, XP6, XP3, XP9) | 159.35 | 133.13 | -24.54 | -4.74 | +0.60 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on clkpos removed (XN5, XN9, XP11, XP4) | 160.17 | 133.61 | -25.24 | -5.04 | -0.09 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on net1 removed (XN15, XP15) | 160.17 | 133.75 | -25.06 | -4.98 | +0.09 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on net2 removed (XN11, XP10) | 160.11 | 133.84 | -24.80 | -5.05 | +0.34 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on net4 removed (XN6, XP5) | 160.43 | 134.97 | -24.81 | -4.91 | +0.34 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on net5 removed (XN12, XN14, XP12, XP14) | 160.83 | 134.65 | -22.42 | -4.82 | +2.73 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on net6 removed (XN8, XP8) | 163.93 | 136.60 | -30.89 | -6.34 | -5.75 |
