<!-- twilight checks reference-point: a section a cell, each made by the run it names -->

# Setup and hold at the reference point

The reference point is the first entry of every constraint table, the fastest D and clock slew. The first table of each cell gives each library's value there and its shift from fresh. The second searches the same point afresh on each aged netlist, as written and with parts taken out: every TDDB resistor, every threshold shift source (set to zero), or the resistors that hang on one gate net. Each search is seeded with the library's value at that age. Under the assumed ageing model, not foundry data.

Each cell has its own section, read from build/lib/CORNER and searched in build/runs/CELL/CORNER/reference_point by the run it names.

## sg13g2_dfrbp_1

Made by `make lib` build 20261225T023106Z-dc3727d: `twilight checks reference-point --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 --corners tt aged_1y aged_5y`.

| cell | constraint | tt (ps) | aged_1y (ps) | aged_5y (ps) | aged_1y minus tt (ps) | aged_5y minus tt (ps) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup rise | 117.05 | 131.96 | 162.31 | +14.91 | +45.26 |
| sg13g2_dfrbp_1 | setup fall | 122.77 | 137.11 | 135.50 | +14.34 | +12.73 |
| sg13g2_dfrbp_1 | hold rise | -18.88 | -14.79 | -18.89 | +4.08 | -0.02 |
| sg13g2_dfrbp_1 | hold fall | -10.49 | -9.68 | -5.39 | +0.81 | +5.10 |

Reference point: D 18.6 ps, clock 18.6 ps.

| cell | corner | netlist | setup rise (ps) | setup fall (ps) | hold rise (ps) | hold fall (ps) | hold rise minus the library (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | aged_1y | as written | 132.00 | 137.11 | -14.75 | -9.67 | +0.04 |
| sg13g2_dfrbp_1 | aged_1y | every TDDB resistor removed | 131.99 | 137.12 | -14.75 | -9.67 | +0.05 |
| sg13g2_dfrbp_1 | aged_1y | every threshold shift set to zero | 117.27 | 122.77 | -18.83 | -10.49 | -4.03 |
| sg13g2_dfrbp_1 | aged_1y | resistors on CLK removed (XN2, XP2) | 132.00 | 137.11 | -14.75 | -9.67 | +0.04 |
| sg13g2_dfrbp_1 | aged_1y | resistors on D removed (XN0, XP1) | 132.00 | 137.11 | -14.75 | -9.67 | +0.04 |
| sg13g2_dfrbp_1 | aged_1y | resistors on RESET_B removed (XN13, XN1, XN7) | 131.99 | 137.11 | -14.75 | -9.67 | +0.05 |
| sg13g2_dfrbp_1 | aged_1y | resistors on clkneg removed (XN10, XN4, XN3, XP6, XP3, XP9) | 132.00 | 137.11 | -14.75 | -9.67 | +0.04 |
| sg13g2_dfrbp_1 | aged_1y | resistors on clkpos removed (XN5, XN9, XP11, XP4) | 132.00 | 137.11 | -14.75 | -9.67 | +0.04 |
| sg13g2_dfrbp_1 | aged_1y | resistors on net1 removed (XN16, XP16) | 132.00 | 137.11 | -14.75 | -9.67 | +0.04 |
| sg13g2_dfrbp_1 | aged_1y | resistors on net2 removed (XN11, XP10) | 131.99 | 137.11 | -14.75 | -9.67 | +0.04 |
| sg13g2_dfrbp_1 | aged_1y | resistors on net4 removed (XN6, XP5) | 132.00 | 137.11 | -14.75 | -9.67 | +0.04 |
| sg13g2_dfrbp_1 | aged_1y | resistors on net5 removed (XN12, XN14, XN15, XP12, XP14, XP15) | 132.00 | 137.11 | -14.75 | -9.67 | +0.04 |
| sg13g2_dfrbp_1 | aged_1y | resistors on net6 removed (XN8, XP8) | 132.00 | 137.11 | -14.75 | -9.71 | +0.04 |
| sg13g2_dfrbp_1 | aged_5y | as written | 162.31 | 135.50 | -18.85 | -5.43 | +0.04 |
| sg13g2_dfrbp_1 | aged_5y | every TDDB resistor removed | 138.76 | 143.11 | -11.76 | -8.79 | +7.13 |
| sg13g2_dfrbp_1 | aged_5y | every threshold shift set to zero | 133.45 | 116.12 | -24.18 | -7.71 | -5.29 |
| sg13g2_dfrbp_1 | aged_5y | resistors on CLK removed (XN2, XP2) | 161.98 | 135.40 | -18.64 | -5.38 | +0.25 |
| sg13g2_dfrbp_1 | aged_5y | resistors on D removed (XN0, XP1) | 161.00 | 134.12 | -19.07 | -5.48 | -0.18 |
| sg13g2_dfrbp_1 | aged_5y | resistors on RESET_B removed (XN13, XN1, XN7) | 136.24 | 139.55 | -12.32 | -7.86 | +6.57 |
| sg13g2_dfrbp_1 | aged_5y | resistors on clkneg removed (XN10, XN4, XN3, XP6, XP3, XP9) | 161.67 | 134.94 | -18.18 | -5.13 | +0.71 |
| sg13g2_dfrbp_1 | aged_5y | resistors on clkpos removed (XN5, XN9, XP11, XP4) | 162.42 | 135.42 | -18.96 | -5.42 | -0.06 |
| sg13g2_dfrbp_1 | aged_5y | resistors on net1 removed (XN16, XP16) | 162.36 | 135.53 | -18.77 | -5.36 | +0.12 |
| sg13g2_dfrbp_1 | aged_5y | resistors on net2 removed (XN11, XP10) | 162.38 | 135.67 | -18.50 | -5.49 | +0.39 |
| sg13g2_dfrbp_1 | aged_5y | resistors on net4 removed (XN6, XP5) | 162.58 | 136.68 | -18.52 | -5.34 | +0.37 |
| sg13g2_dfrbp_1 | aged_5y | resistors on net5 removed (XN12, XN14, XN15, XP12, XP14, XP15) | 163.78 | 136.95 | -14.94 | -5.17 | +3.95 |
| sg13g2_dfrbp_1 | aged_5y | resistors on net6 removed (XN8, XP8) | 165.91 | 138.38 | -24.31 | -6.76 | -5.41 |

## sg13g2_dfrbp_2

Made by `make lib` build 20261225T023106Z-dc3727d: `twilight checks reference-point --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 --corners tt aged_1y aged_5y`.

| cell | constraint | tt (ps) | aged_1y (ps) | aged_5y (ps) | aged_1y minus tt (ps) | aged_5y minus tt (ps) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | setup rise | 118.11 | 132.79 | 164.04 | +14.68 | +45.93 |
| sg13g2_dfrbp_2 | setup fall | 124.06 | 138.43 | 136.82 | +14.37 | +12.76 |
| sg13g2_dfrbp_2 | hold rise | -17.19 | -13.89 | -17.92 | +3.31 | -0.72 |
| sg13g2_dfrbp_2 | hold fall | -12.32 | -11.62 | -6.66 | +0.70 | +5.65 |

Reference point: D 18.6 ps, clock 18.6 ps.

| cell | corner | netlist | setup rise (ps) | setup fall (ps) | hold rise (ps) | hold fall (ps) | hold rise minus the library (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | aged_1y | as written | 132.81 | 138.43 | -13.88 | -11.62 | +0.00 |
| sg13g2_dfrbp_2 | aged_1y | every TDDB resistor removed | 132.80 | 138.44 | -13.88 | -11.61 | +0.00 |
| sg13g2_dfrbp_2 | aged_1y | every threshold shift set to zero | 118.19 | 124.06 | -17.20 | -12.33 | -3.31 |
| sg13g2_dfrbp_2 | aged_1y | resistors on CLK removed (XN2, XP2) | 132.81 | 138.43 | -13.88 | -11.62 | +0.01 |
| sg13g2_dfrbp_2 | aged_1y | resistors on D removed (XN0, XP1) | 132.81 | 138.43 | -13.88 | -11.62 | +0.01 |
| sg13g2_dfrbp_2 | aged_1y | resistors on RESET_B removed (XN13, XN1, XN7) | 132.81 | 138.44 | -13.87 | -11.62 | +0.01 |
| sg13g2_dfrbp_2 | aged_1y | resistors on clkneg removed (XN10, XN4, XN3, XP6, XP3, XP9) | 132.81 | 138.43 | -13.88 | -11.62 | +0.01 |
| sg13g2_dfrbp_2 | aged_1y | resistors on clkpos removed (XN5, XN9, XP11, XP4) | 132.81 | 138.43 | -13.88 | -11.62 | +0.00 |
| sg13g2_dfrbp_2 | aged_1y | resistors on net1 removed (XN16, XP16) | 132.81 | 138.43 | -13.88 | -11.61 | +0.00 |
| sg13g2_dfrbp_2 | aged_1y | resistors on net2 removed (XN11, XP10) | 132.80 | 138.43 | -13.88 | -11.62 | +0.00 |
| sg13g2_dfrbp_2 | aged_1y | resistors on net4 removed (XN6, XP5) | 132.82 | 138.43 | -13.88 | -11.62 | +0.00 |
| sg13g2_dfrbp_2 | aged_1y | resistors on net5 removed (XN12, XN14, XN15, XP12, XP14, XP15) | 132.81 | 138.43 | -13.93 | -11.62 | -0.04 |
| sg13g2_dfrbp_2 | aged_1y | resistors on net6 removed (XN8, XP8) | 132.81 | 138.43 | -13.88 | -11.62 | +0.01 |
| sg13g2_dfrbp_2 | aged_5y | as written | 164.04 | 136.82 | -17.92 | -6.62 | -0.00 |
| sg13g2_dfrbp_2 | aged_5y | every TDDB resistor removed | 139.58 | 144.46 | -10.91 | -10.69 | +7.00 |
| sg13g2_dfrbp_2 | aged_5y | every threshold shift set to zero | 134.90 | 117.43 | -22.39 | -9.01 | -4.47 |
| sg13g2_dfrbp_2 | aged_5y | resistors on CLK removed (XN2, XP2) | 163.73 | 136.74 | -17.70 | -6.55 | +0.22 |
| sg13g2_dfrbp_2 | aged_5y | resistors on D removed (XN0, XP1) | 162.69 | 135.41 | -18.05 | -6.71 | -0.13 |
| sg13g2_dfrbp_2 | aged_5y | resistors on RESET_B removed (XN13, XN1, XN7) | 137.14 | 140.87 | -11.45 | -9.73 | +6.47 |
| sg13g2_dfrbp_2 | aged_5y | resistors on clkneg removed (XN10, XN4, XN3, XP6, XP3, XP9) | 163.44 | 136.33 | -17.14 | -6.31 | +0.78 |
| sg13g2_dfrbp_2 | aged_5y | resistors on clkpos removed (XN5, XN9, XP11, XP4) | 164.14 | 136.75 | -17.95 | -6.68 | -0.04 |
| sg13g2_dfrbp_2 | aged_5y | resistors on net1 removed (XN16, XP16) | 164.06 | 136.85 | -17.82 | -6.68 | +0.10 |
| sg13g2_dfrbp_2 | aged_5y | resistors on net2 removed (XN11, XP10) | 164.16 | 136.98 | -17.48 | -6.66 | +0.43 |
| sg13g2_dfrbp_2 | aged_5y | resistors on net4 removed (XN6, XP5) | 164.21 | 137.94 | -17.65 | -6.60 | +0.26 |
| sg13g2_dfrbp_2 | aged_5y | resistors on net5 removed (XN12, XN14, XN15, XP12, XP14, XP15) | 165.65 | 138.36 | -14.11 | -6.32 | +3.80 |
| sg13g2_dfrbp_2 | aged_5y | resistors on net6 removed (XN8, XP8) | 167.39 | 139.68 | -23.19 | -8.27 | -5.28 |

## sg13g2_dfrbpq_1

Made by `make lib` build 20261225T015946Z-dc3727d: `twilight checks reference-point --cells sg13g2_dfrbpq_1 --corners tt aged_1y aged_5y`.

| cell | constraint | tt (ps) | aged_1y (ps) | aged_5y (ps) | aged_1y minus tt (ps) | aged_5y minus tt (ps) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | setup rise | 116.08 | 130.94 | 160.55 | +14.86 | +44.47 |
| sg13g2_dfrbpq_1 | setup fall | 120.68 | 134.94 | 133.69 | +14.27 | +13.01 |
| sg13g2_dfrbpq_1 | hold rise | -26.48 | -22.86 | -25.07 | +3.62 | +1.41 |
| sg13g2_dfrbpq_1 | hold fall | -9.64 | -8.70 | -5.01 | +0.94 | +4.63 |

Reference point: D 18.6 ps, clock 18.6 ps.

| cell | corner | netlist | setup rise (ps) | setup fall (ps) | hold rise (ps) | hold fall (ps) | hold rise minus the library (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | aged_1y | as written | 130.97 | 134.94 | -22.85 | -8.70 | +0.01 |
| sg13g2_dfrbpq_1 | aged_1y | every TDDB resistor removed | 130.97 | 134.94 | -22.86 | -8.70 | -0.00 |
| sg13g2_dfrbpq_1 | aged_1y | every threshold shift set to zero | 116.26 | 120.68 | -26.48 | -9.64 | -3.63 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on CLK removed (XN2, XP2) | 130.97 | 134.94 | -22.85 | -8.69 | +0.01 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on D removed (XN0, XP1) | 130.97 | 134.94 | -22.86 | -8.70 | -0.00 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on RESET_B removed (XN13, XN1, XN7) | 130.97 | 134.94 | -22.85 | -8.73 | +0.00 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on clkneg removed (XN10, XN4, XN3, XP6, XP3, XP9) | 130.97 | 134.94 | -22.85 | -8.69 | +0.01 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on clkpos removed (XN5, XN9, XP11, XP4) | 130.97 | 134.94 | -22.85 | -8.67 | +0.01 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on net1 removed (XN15, XP15) | 130.97 | 134.94 | -22.85 | -8.67 | +0.01 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on net2 removed (XN11, XP10) | 130.97 | 134.94 | -22.85 | -8.70 | +0.01 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on net4 removed (XN6, XP5) | 130.98 | 134.94 | -22.86 | -8.70 | +0.00 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on net5 removed (XN12, XN14, XP12, XP14) | 130.97 | 134.94 | -22.85 | -8.70 | +0.01 |
| sg13g2_dfrbpq_1 | aged_1y | resistors on net6 removed (XN8, XP8) | 130.98 | 134.94 | -22.85 | -8.70 | +0.00 |
| sg13g2_dfrbpq_1 | aged_5y | as written | 160.55 | 133.69 | -25.07 | -4.88 | -0.00 |
| sg13g2_dfrbpq_1 | aged_5y | every TDDB resistor removed | 137.79 | 140.96 | -19.58 | -7.75 | +5.49 |
| sg13g2_dfrbpq_1 | aged_5y | every threshold shift set to zero | 131.89 | 114.31 | -30.89 | -7.38 | -5.82 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on CLK removed (XN2, XP2) | 160.19 | 133.60 | -24.88 | -4.91 | +0.18 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on D removed (XN0, XP1) | 159.30 | 132.31 | -25.32 | -5.02 | -0.25 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on RESET_B removed (XN13, XN1, XN7) | 135.62 | 137.76 | -18.59 | -6.91 | +6.48 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on clkneg removed (XN10, XN4, XN3, XP6, XP3, XP9) | 159.86 | 133.13 | -24.48 | -4.67 | +0.58 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on clkpos removed (XN5, XN9, XP11, XP4) | 160.66 | 133.61 | -25.16 | -4.97 | -0.10 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on net1 removed (XN15, XP15) | 160.65 | 133.74 | -25.00 | -4.91 | +0.06 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on net2 removed (XN11, XP10) | 160.60 | 133.84 | -24.73 | -4.98 | +0.34 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on net4 removed (XN6, XP5) | 160.91 | 134.97 | -24.70 | -4.86 | +0.37 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on net5 removed (XN12, XN14, XP12, XP14) | 161.39 | 134.65 | -22.35 | -4.75 | +2.72 |
| sg13g2_dfrbpq_1 | aged_5y | resistors on net6 removed (XN8, XP8) | 164.37 | 136.60 | -30.80 | -6.28 | -5.74 |
