<!-- twilight checks constraint-gate: a section a cell, each made by the run it names -->

# Setup and hold against direct runs

Each gate row holds the library's value, read between index points as STA reads it, against a fresh search on the corner's netlist at that point, seeded with the library's value. Each table is checked at five fixed points spread over its own index and at the middle of its worst cell by its own second differences, and a search runs only the tables whose point it is. The bound is 3 ps absolute, and a miss fails the check.

Two listed cases run beside the gate, and a miss of either is reported here and in signoff/pending without failing the check. At an age, each point of each table's first row (the fastest D slew), from which every column of the library starts, is searched again unseeded, and the library's value should equal it within 0.1 ps. At every corner, the long-hold reference T_CQ of hold rise at the fastest clock slew, placed as a probe at the library's hold there, should be the same within 0.02 ps at the fastest and at the slowest D slew of the index.

Each cell has its own section, with the libraries and the runs of the run it names.

## sg13g2_dfrbp_1

Made by `make lib` build 20261225T121317Z-8a5d0c6: `twilight checks constraint-gate --corners tt aged_1y aged_5y aged_10y --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1`, from build/lib/CORNER and fresh ngspice searches in build/runs/CELL/CORNER/constraint_gate.

### tt

Worst gate error 0.97 ps.

Listed misses:

- sg13g2_dfrbp_1 tt hold rise long-hold reference at clock 18.6 ps: T_CQ 158.920 ps at D 18.6 ps against 158.875 ps at D 2507 ps, 0.045 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 88.8 | 32.6 | fixed | setup rise | 138.61 | 138.37 | 0.238 | 3 | pass |
| sg13g2_dfrbp_1 | 801.9 | 381.8 | fixed | setup rise | 264.99 | 264.62 | 0.371 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2176 | fixed | setup rise | 330.98 | 330.56 | 0.422 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2176 | fixed | hold rise | -229.80 | -230.02 | 0.222 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 2176 | fixed | setup rise | 10.22 | 10.38 | 0.163 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | setup rise | 502.98 | 503.19 | 0.205 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | hold rise | -159.70 | -160.56 | 0.865 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | hold fall | -204.66 | -204.58 | 0.076 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 122.6 | worst cell, 2.17 ps by second differences | setup rise | 270.59 | 270.75 | 0.161 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 52.35 | fixed | setup fall | 137.95 | 137.86 | 0.091 | 3 | pass |
| sg13g2_dfrbp_1 | 801.9 | 470.1 | fixed | setup fall | 258.22 | 258.15 | 0.068 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2342 | fixed | setup fall | 343.98 | 344.24 | 0.253 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2342 | fixed | hold fall | -181.55 | -181.82 | 0.269 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 2342 | fixed | setup fall | -119.34 | -118.89 | 0.452 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 52.35 | fixed | setup fall | 578.46 | 578.02 | 0.433 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 1602 | worst cell, 2.23 ps by second differences | setup fall | 106.11 | 106.15 | 0.040 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 32.6 | fixed | hold rise | -25.64 | -26.44 | 0.804 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 32.6 | fixed | hold fall | -19.29 | -19.58 | 0.284 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 505.9 | fixed | hold rise | -121.21 | -122.06 | 0.853 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 2176 | fixed | hold rise | 57.89 | 57.99 | 0.105 | 3 | pass |
| sg13g2_dfrbp_1 | 867.9 | 346 | worst cell, 1.91 ps by second differences | hold rise | -135.76 | -136.73 | 0.969 | 3 | pass |
| sg13g2_dfrbp_1 | 590.2 | 505.9 | fixed | hold fall | -65.43 | -65.68 | 0.243 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 2342 | fixed | hold fall | 206.34 | 206.33 | 0.009 | 3 | pass |
| sg13g2_dfrbp_1 | 753.3 | 81.8 | worst cell, 2.25 ps by second differences | hold fall | -128.67 | -128.84 | 0.168 | 3 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 18.6 | -18.88 | 18.6 | 158.920 | 2507 | 158.875 | 0.045 | 0.02 | listed miss |

### aged_1y

Worst gate error 1.67 ps. Worst first-row difference 0.082 ps.

Listed misses:

- sg13g2_dfrbp_1 aged_1y hold rise long-hold reference at clock 18.6 ps: T_CQ 175.417 ps at D 18.6 ps against 175.382 ps at D 2507 ps, 0.034 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 88.8 | 32.6 | fixed | setup rise | 154.43 | 154.03 | 0.403 | 3 | pass |
| sg13g2_dfrbp_1 | 801.9 | 381.8 | fixed | setup rise | 303.65 | 303.22 | 0.421 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2176 | fixed | setup rise | 384.56 | 384.02 | 0.539 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2176 | fixed | hold rise | -268.22 | -268.49 | 0.274 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 2176 | fixed | setup rise | -20.92 | -21.15 | 0.231 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | setup rise | 613.06 | 613.31 | 0.245 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | hold rise | -220.95 | -221.31 | 0.364 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | hold fall | -220.78 | -220.36 | 0.426 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 122.6 | worst cell, 2.28 ps by second differences | setup rise | 309.64 | 309.79 | 0.148 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 52.35 | fixed | setup fall | 152.48 | 152.93 | 0.444 | 3 | pass |
| sg13g2_dfrbp_1 | 801.9 | 470.1 | fixed | setup fall | 274.15 | 274.00 | 0.149 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2342 | fixed | setup fall | 338.25 | 338.46 | 0.212 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2342 | fixed | hold fall | -158.33 | -158.65 | 0.318 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 2342 | fixed | setup fall | -179.39 | -179.14 | 0.245 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 52.35 | fixed | setup fall | 647.98 | 647.87 | 0.108 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 1602 | worst cell, 2.58 ps by second differences | setup fall | 79.55 | 79.41 | 0.141 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 32.6 | fixed | hold rise | -22.51 | -23.41 | 0.906 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 32.6 | fixed | hold fall | -18.76 | -18.86 | 0.107 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 505.9 | fixed | hold rise | -128.41 | -129.49 | 1.085 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 2176 | fixed | hold rise | 100.91 | 101.15 | 0.233 | 3 | pass |
| sg13g2_dfrbp_1 | 867.9 | 590.2 | worst cell, 1.99 ps by second differences | hold rise | -161.02 | -162.69 | 1.669 | 3 | pass |
| sg13g2_dfrbp_1 | 590.2 | 505.9 | fixed | hold fall | -58.63 | -58.78 | 0.151 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 2342 | fixed | hold fall | 271.62 | 271.67 | 0.049 | 3 | pass |
| sg13g2_dfrbp_1 | 470.1 | 81.8 | worst cell, 2.46 ps by second differences | hold fall | -107.61 | -108.03 | 0.417 | 3 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | setup rise | 131.78 | 131.78 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | setup fall | 137.11 | 137.11 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | hold rise | -14.85 | -14.85 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | hold fall | -9.72 | -9.72 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 46.6 | first row, unseeded | setup rise | 119.47 | 119.38 | 0.081 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 46.6 | first row, unseeded | hold rise | -5.29 | -5.29 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 46.6 | first row, unseeded | hold fall | 1.16 | 1.17 | 0.013 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 86.1 | first row, unseeded | setup rise | 107.80 | 107.77 | 0.023 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 86.1 | first row, unseeded | setup fall | 105.49 | 105.49 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 86.1 | first row, unseeded | hold rise | 6.59 | 6.59 | 0.008 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 117 | first row, unseeded | hold rise | 11.64 | 11.64 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 117 | first row, unseeded | hold fall | 27.14 | 27.12 | 0.027 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 159 | first row, unseeded | setup rise | 94.07 | 94.06 | 0.011 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 159 | first row, unseeded | setup fall | 76.71 | 76.71 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 159 | first row, unseeded | hold rise | 14.82 | 14.83 | 0.010 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | setup rise | 86.15 | 86.12 | 0.023 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | setup fall | 58.45 | 58.45 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | hold rise | 16.83 | 16.83 | 0.007 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | hold fall | 55.97 | 55.97 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | setup rise | 77.24 | 77.20 | 0.047 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | setup fall | 37.28 | 37.28 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | hold rise | 20.18 | 20.25 | 0.063 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | hold fall | 74.25 | 74.25 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 398.6 | first row, unseeded | setup fall | 12.88 | 12.88 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 398.6 | first row, unseeded | hold rise | 25.70 | 25.66 | 0.043 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 398.6 | first row, unseeded | hold fall | 95.24 | 95.24 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 470.1 | first row, unseeded | setup rise | 60.23 | 60.21 | 0.016 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 470.1 | first row, unseeded | hold rise | 29.78 | 29.78 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 470.1 | first row, unseeded | hold fall | 107.77 | 107.77 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 541.6 | first row, unseeded | setup fall | -14.88 | -14.88 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 541.6 | first row, unseeded | hold rise | 33.79 | 33.80 | 0.010 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 541.6 | first row, unseeded | hold fall | 119.17 | 119.15 | 0.020 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 638.8 | first row, unseeded | hold rise | 39.34 | 39.36 | 0.018 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 638.8 | first row, unseeded | hold fall | 133.37 | 133.37 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | setup rise | 38.27 | 38.24 | 0.026 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | setup fall | -46.45 | -46.45 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | hold rise | 44.95 | 44.90 | 0.048 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | hold fall | 146.10 | 146.18 | 0.082 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 867.8 | first row, unseeded | hold rise | 52.32 | 52.32 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 867.8 | first row, unseeded | hold fall | 162.04 | 161.96 | 0.076 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 999.8 | first row, unseeded | setup rise | 18.97 | 18.96 | 0.004 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 999.8 | first row, unseeded | setup fall | -82.51 | -82.51 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 999.8 | first row, unseeded | hold rise | 59.55 | 59.57 | 0.013 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1179 | first row, unseeded | hold rise | 68.93 | 68.93 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1179 | first row, unseeded | hold fall | 194.46 | 194.49 | 0.026 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1358 | first row, unseeded | setup rise | -4.23 | -4.25 | 0.026 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1358 | first row, unseeded | setup fall | -123.42 | -123.42 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1358 | first row, unseeded | hold rise | 77.93 | 77.93 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1602 | first row, unseeded | hold rise | 89.49 | 89.54 | 0.047 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1602 | first row, unseeded | hold fall | 231.73 | 231.65 | 0.076 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1846 | first row, unseeded | setup rise | -32.06 | -32.04 | 0.026 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1846 | first row, unseeded | setup fall | -169.85 | -169.85 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1846 | first row, unseeded | hold rise | 100.51 | 100.52 | 0.017 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2176 | first row, unseeded | setup fall | -197.24 | -197.24 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2176 | first row, unseeded | hold fall | 274.90 | 274.85 | 0.045 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | setup rise | -64.79 | -64.76 | 0.027 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | setup fall | -222.32 | -222.32 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | hold rise | 127.77 | 127.76 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | hold fall | 297.28 | 297.28 | 0.007 | 0.1 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 18.6 | -14.85 | 18.6 | 175.417 | 2507 | 175.382 | 0.034 | 0.02 | listed miss |

### aged_5y

Worst gate error 1.69 ps. Worst first-row difference 0.070 ps.

Listed misses:

- sg13g2_dfrbp_1 aged_5y hold rise long-hold reference at clock 18.6 ps: T_CQ 181.439 ps at D 18.6 ps against 180.993 ps at D 2507 ps, 0.446 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 88.8 | 32.6 | fixed | setup rise | 185.78 | 185.19 | 0.587 | 3 | pass |
| sg13g2_dfrbp_1 | 801.9 | 381.8 | fixed | setup rise | 379.06 | 378.65 | 0.408 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2176 | fixed | setup rise | 547.51 | 546.98 | 0.531 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2176 | fixed | hold rise | -381.61 | -382.76 | 1.150 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 2176 | fixed | setup rise | 20.76 | 20.52 | 0.237 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | setup rise | 778.55 | 778.82 | 0.263 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | hold rise | -297.76 | -298.39 | 0.630 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | hold fall | -9.59 | -9.30 | 0.290 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 122.6 | worst cell, 2.36 ps by second differences | setup rise | 372.60 | 372.74 | 0.145 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 52.35 | fixed | setup fall | 149.27 | 150.07 | 0.804 | 3 | pass |
| sg13g2_dfrbp_1 | 801.9 | 470.1 | fixed | setup fall | 244.59 | 244.42 | 0.173 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2342 | fixed | setup fall | 230.09 | 230.47 | 0.372 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2342 | fixed | hold fall | -6.09 | -6.70 | 0.610 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 2342 | fixed | setup fall | -204.37 | -203.69 | 0.681 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 52.35 | fixed | setup fall | 558.67 | 558.75 | 0.081 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 1602 | worst cell, 2.74 ps by second differences | setup fall | 44.21 | 44.04 | 0.172 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 32.6 | fixed | hold rise | -27.43 | -27.87 | 0.436 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 32.6 | fixed | hold fall | -13.30 | -13.63 | 0.335 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 505.9 | fixed | hold rise | -157.22 | -158.30 | 1.081 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 2176 | fixed | hold rise | 79.78 | 80.14 | 0.361 | 3 | pass |
| sg13g2_dfrbp_1 | 867.9 | 801.9 | worst cell, 2.10 ps by second differences | hold rise | -203.42 | -205.10 | 1.685 | 3 | pass |
| sg13g2_dfrbp_1 | 590.2 | 505.9 | fixed | hold fall | -20.76 | -21.04 | 0.279 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 2342 | fixed | hold fall | 302.57 | 302.47 | 0.097 | 3 | pass |
| sg13g2_dfrbp_1 | 470.1 | 81.8 | worst cell, 2.50 ps by second differences | hold fall | -71.58 | -71.42 | 0.159 | 3 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | setup rise | 161.63 | 161.63 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | setup fall | 135.50 | 135.50 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | hold rise | -18.92 | -18.91 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | hold fall | -5.48 | -5.55 | 0.070 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 46.6 | first row, unseeded | setup rise | 149.17 | 149.17 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 46.6 | first row, unseeded | hold rise | -9.05 | -9.04 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 46.6 | first row, unseeded | hold fall | 5.91 | 5.86 | 0.053 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 86.1 | first row, unseeded | setup rise | 136.56 | 136.56 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 86.1 | first row, unseeded | setup fall | 103.01 | 103.01 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 86.1 | first row, unseeded | hold rise | 4.18 | 4.19 | 0.011 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 117 | first row, unseeded | hold rise | 10.74 | 10.75 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 117 | first row, unseeded | hold fall | 33.30 | 33.30 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 159 | first row, unseeded | setup rise | 122.36 | 122.36 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 159 | first row, unseeded | setup fall | 72.25 | 72.25 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 159 | first row, unseeded | hold rise | 15.32 | 15.34 | 0.021 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | setup rise | 114.42 | 114.42 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | setup fall | 52.50 | 52.50 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | hold rise | 17.79 | 17.80 | 0.008 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | hold fall | 64.46 | 64.50 | 0.041 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | setup rise | 105.94 | 105.94 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | setup fall | 29.76 | 29.76 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | hold rise | 18.43 | 18.45 | 0.021 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | hold fall | 84.37 | 84.37 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 398.6 | first row, unseeded | setup fall | 3.62 | 3.62 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 398.6 | first row, unseeded | hold rise | 20.60 | 20.63 | 0.034 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 398.6 | first row, unseeded | hold fall | 107.50 | 107.50 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 470.1 | first row, unseeded | setup rise | 90.54 | 90.54 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 470.1 | first row, unseeded | hold rise | 23.01 | 22.98 | 0.031 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 470.1 | first row, unseeded | hold fall | 121.20 | 121.17 | 0.028 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 541.6 | first row, unseeded | setup fall | -26.14 | -26.14 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 541.6 | first row, unseeded | hold rise | 25.80 | 25.81 | 0.014 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 541.6 | first row, unseeded | hold fall | 133.75 | 133.75 | 0.005 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 638.8 | first row, unseeded | hold rise | 29.96 | 29.95 | 0.009 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 638.8 | first row, unseeded | hold fall | 149.16 | 149.18 | 0.023 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | setup rise | 70.85 | 70.85 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | setup fall | -60.27 | -60.27 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | hold rise | 34.29 | 34.29 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | hold fall | 163.35 | 163.32 | 0.033 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 867.8 | first row, unseeded | hold rise | 40.24 | 40.25 | 0.005 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 867.8 | first row, unseeded | hold fall | 180.70 | 180.72 | 0.026 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 999.8 | first row, unseeded | setup rise | 53.46 | 53.46 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 999.8 | first row, unseeded | setup fall | -99.03 | -99.03 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 999.8 | first row, unseeded | hold rise | 46.29 | 46.26 | 0.026 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1179 | first row, unseeded | hold rise | 54.32 | 54.35 | 0.028 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1179 | first row, unseeded | hold fall | 216.42 | 216.35 | 0.069 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1358 | first row, unseeded | setup rise | 32.36 | 32.36 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1358 | first row, unseeded | setup fall | -142.55 | -142.55 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1358 | first row, unseeded | hold rise | 62.13 | 62.13 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1602 | first row, unseeded | hold rise | 72.25 | 72.25 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1602 | first row, unseeded | hold fall | 257.12 | 257.16 | 0.042 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1846 | first row, unseeded | setup rise | 6.89 | 6.89 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1846 | first row, unseeded | setup fall | -191.60 | -191.60 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1846 | first row, unseeded | hold rise | 81.79 | 81.77 | 0.018 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2176 | first row, unseeded | setup fall | -220.37 | -220.37 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2176 | first row, unseeded | hold fall | 304.61 | 304.57 | 0.038 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | setup rise | -23.90 | -23.90 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | setup fall | -246.67 | -246.67 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | hold rise | 105.75 | 105.75 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | hold fall | 329.29 | 329.29 | 0.000 | 0.1 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 18.6 | -18.92 | 18.6 | 181.439 | 2507 | 180.993 | 0.446 | 0.02 | listed miss |

### aged_10y

No library: no cell of the run works at this age (build/char records).

## sg13g2_dfrbp_2

Made by `make lib` build 20261225T121317Z-8a5d0c6: `twilight checks constraint-gate --corners tt aged_1y aged_5y aged_10y --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1`, from build/lib/CORNER and fresh ngspice searches in build/runs/CELL/CORNER/constraint_gate.

### tt

Worst gate error 1.60 ps.

Listed misses:

- sg13g2_dfrbp_2 tt hold rise long-hold reference at clock 18.6 ps: T_CQ 187.201 ps at D 18.6 ps against 187.157 ps at D 2507 ps, 0.045 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 88.8 | 32.6 | fixed | setup rise | 139.49 | 139.11 | 0.379 | 3 | pass |
| sg13g2_dfrbp_2 | 801.9 | 381.8 | fixed | setup rise | 266.66 | 266.30 | 0.356 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2176 | fixed | setup rise | 334.02 | 333.58 | 0.437 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2176 | fixed | hold rise | -223.89 | -224.18 | 0.286 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 2176 | fixed | setup rise | 11.68 | 11.89 | 0.205 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | setup rise | 506.65 | 506.78 | 0.133 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | hold rise | -154.55 | -154.79 | 0.237 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | hold fall | -222.89 | -222.87 | 0.015 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 122.6 | worst cell, 2.15 ps by second differences | setup rise | 272.04 | 272.15 | 0.112 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 52.35 | fixed | setup fall | 139.26 | 139.14 | 0.123 | 3 | pass |
| sg13g2_dfrbp_2 | 801.9 | 470.1 | fixed | setup fall | 259.71 | 259.64 | 0.076 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2342 | fixed | setup fall | 346.01 | 346.19 | 0.177 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2342 | fixed | hold fall | -191.44 | -191.77 | 0.328 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 2342 | fixed | setup fall | -117.86 | -117.39 | 0.467 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 52.35 | fixed | setup fall | 580.68 | 580.31 | 0.376 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 1602 | worst cell, 2.23 ps by second differences | setup fall | 107.68 | 107.72 | 0.035 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 32.6 | fixed | hold rise | -23.90 | -24.58 | 0.672 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 32.6 | fixed | hold fall | -21.20 | -21.39 | 0.186 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 505.9 | fixed | hold rise | -114.57 | -115.59 | 1.019 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 2176 | fixed | hold rise | 60.74 | 60.92 | 0.175 | 3 | pass |
| sg13g2_dfrbp_2 | 867.9 | 590.2 | worst cell, 1.67 ps by second differences | hold rise | -138.95 | -140.55 | 1.600 | 3 | pass |
| sg13g2_dfrbp_2 | 590.2 | 505.9 | fixed | hold fall | -68.29 | -68.45 | 0.159 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 2342 | fixed | hold fall | 202.71 | 202.72 | 0.013 | 3 | pass |
| sg13g2_dfrbp_2 | 753.3 | 81.8 | worst cell, 2.37 ps by second differences | hold fall | -137.87 | -138.09 | 0.216 | 3 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 18.6 | -17.19 | 18.6 | 187.201 | 2507 | 187.157 | 0.045 | 0.02 | listed miss |

### aged_1y

Worst gate error 1.68 ps. Worst first-row difference 0.048 ps.

No listed miss.

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 88.8 | 32.6 | fixed | setup rise | 155.27 | 154.85 | 0.421 | 3 | pass |
| sg13g2_dfrbp_2 | 801.9 | 381.8 | fixed | setup rise | 305.34 | 304.88 | 0.456 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2176 | fixed | setup rise | 388.17 | 387.65 | 0.529 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2176 | fixed | hold rise | -262.26 | -262.56 | 0.294 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 2176 | fixed | setup rise | -19.21 | -19.38 | 0.177 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | setup rise | 616.84 | 617.02 | 0.185 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | hold rise | -216.99 | -217.21 | 0.224 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | hold fall | -241.57 | -241.27 | 0.303 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 122.6 | worst cell, 2.29 ps by second differences | setup rise | 310.92 | 311.06 | 0.133 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 52.35 | fixed | setup fall | 153.81 | 154.27 | 0.462 | 3 | pass |
| sg13g2_dfrbp_2 | 801.9 | 470.1 | fixed | setup fall | 275.64 | 275.48 | 0.159 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2342 | fixed | setup fall | 340.29 | 340.52 | 0.228 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2342 | fixed | hold fall | -166.23 | -166.57 | 0.343 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 2342 | fixed | setup fall | -177.95 | -177.67 | 0.278 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 52.35 | fixed | setup fall | 650.21 | 650.10 | 0.118 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 1602 | worst cell, 2.60 ps by second differences | setup fall | 81.11 | 80.95 | 0.161 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 32.6 | fixed | hold rise | -21.36 | -22.04 | 0.680 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 32.6 | fixed | hold fall | -20.87 | -20.97 | 0.096 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 505.9 | fixed | hold rise | -119.67 | -121.12 | 1.445 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 2176 | fixed | hold rise | 103.84 | 104.16 | 0.320 | 3 | pass |
| sg13g2_dfrbp_2 | 867.9 | 590.2 | worst cell, 1.89 ps by second differences | hold rise | -151.81 | -153.49 | 1.682 | 3 | pass |
| sg13g2_dfrbp_2 | 590.2 | 505.9 | fixed | hold fall | -61.63 | -61.73 | 0.098 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 2342 | fixed | hold fall | 268.61 | 268.68 | 0.065 | 3 | pass |
| sg13g2_dfrbp_2 | 753.3 | 81.8 | worst cell, 2.64 ps by second differences | hold fall | -150.02 | -150.11 | 0.089 | 3 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | setup rise | 132.58 | 132.58 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | setup fall | 138.43 | 138.43 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | hold rise | -13.96 | -13.95 | 0.010 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | hold fall | -11.69 | -11.69 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 46.6 | first row, unseeded | setup rise | 120.31 | 120.33 | 0.017 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 46.6 | first row, unseeded | hold rise | -3.79 | -3.79 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 46.6 | first row, unseeded | hold fall | -0.73 | -0.72 | 0.004 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 86.1 | first row, unseeded | setup rise | 108.60 | 108.60 | 0.003 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 86.1 | first row, unseeded | setup fall | 106.85 | 106.85 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 86.1 | first row, unseeded | hold rise | 9.12 | 9.13 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 117 | first row, unseeded | hold rise | 15.08 | 15.08 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 117 | first row, unseeded | hold fall | 25.52 | 25.47 | 0.046 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 159 | first row, unseeded | setup rise | 94.79 | 94.78 | 0.016 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 159 | first row, unseeded | setup fall | 78.14 | 78.14 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 159 | first row, unseeded | hold rise | 19.61 | 19.56 | 0.045 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | setup rise | 86.99 | 86.97 | 0.025 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | setup fall | 59.89 | 59.89 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | hold rise | 22.25 | 22.21 | 0.045 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | hold fall | 54.42 | 54.46 | 0.037 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | setup rise | 78.09 | 78.06 | 0.030 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | setup fall | 38.74 | 38.74 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | hold rise | 25.21 | 25.25 | 0.046 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | hold fall | 72.77 | 72.77 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 398.6 | first row, unseeded | setup fall | 14.36 | 14.36 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 398.6 | first row, unseeded | hold rise | 30.29 | 30.29 | 0.003 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 398.6 | first row, unseeded | hold fall | 93.95 | 93.95 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 470.1 | first row, unseeded | setup rise | 61.23 | 61.23 | 0.003 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 470.1 | first row, unseeded | hold rise | 33.95 | 33.92 | 0.027 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 470.1 | first row, unseeded | hold fall | 106.44 | 106.47 | 0.028 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 541.6 | first row, unseeded | setup fall | -13.43 | -13.43 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 541.6 | first row, unseeded | hold rise | 37.70 | 37.74 | 0.037 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 541.6 | first row, unseeded | hold fall | 117.91 | 117.94 | 0.029 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 638.8 | first row, unseeded | hold rise | 43.06 | 43.06 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 638.8 | first row, unseeded | hold fall | 132.03 | 132.08 | 0.047 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | setup rise | 39.46 | 39.46 | 0.008 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | setup fall | -45.07 | -45.07 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | hold rise | 48.30 | 48.30 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | hold fall | 144.96 | 144.92 | 0.045 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 867.8 | first row, unseeded | hold rise | 55.48 | 55.46 | 0.026 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 867.8 | first row, unseeded | hold fall | 160.68 | 160.73 | 0.046 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 999.8 | first row, unseeded | setup rise | 20.31 | 20.31 | 0.006 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 999.8 | first row, unseeded | setup fall | -81.15 | -81.15 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 999.8 | first row, unseeded | hold rise | 62.50 | 62.55 | 0.048 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1179 | first row, unseeded | hold rise | 71.83 | 71.82 | 0.009 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1179 | first row, unseeded | hold fall | 193.08 | 193.04 | 0.037 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1358 | first row, unseeded | setup rise | -2.91 | -2.94 | 0.036 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1358 | first row, unseeded | setup fall | -122.04 | -122.04 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1358 | first row, unseeded | hold rise | 80.78 | 80.78 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1602 | first row, unseeded | hold rise | 92.33 | 92.36 | 0.026 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1602 | first row, unseeded | hold fall | 229.77 | 229.78 | 0.013 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1846 | first row, unseeded | setup rise | -30.52 | -30.49 | 0.027 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1846 | first row, unseeded | setup fall | -168.46 | -168.46 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1846 | first row, unseeded | hold rise | 103.35 | 103.38 | 0.024 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2176 | first row, unseeded | setup fall | -195.78 | -195.79 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2176 | first row, unseeded | hold fall | 272.16 | 272.15 | 0.003 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | setup rise | -62.96 | -62.93 | 0.034 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | setup fall | -220.90 | -220.90 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | hold rise | 130.73 | 130.69 | 0.042 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | hold fall | 294.06 | 294.09 | 0.023 | 0.1 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 18.6 | -13.96 | 18.6 | 206.613 | 2507 | 206.593 | 0.020 | 0.02 | pass |

### aged_5y

Worst gate error 1.28 ps. Worst first-row difference 0.054 ps.

Listed misses:

- sg13g2_dfrbp_2 aged_5y hold rise long-hold reference at clock 18.6 ps: T_CQ 213.992 ps at D 18.6 ps against 213.466 ps at D 2507 ps, 0.526 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 88.8 | 32.6 | fixed | setup rise | 187.39 | 186.83 | 0.556 | 3 | pass |
| sg13g2_dfrbp_2 | 801.9 | 381.8 | fixed | setup rise | 381.94 | 381.47 | 0.473 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2176 | fixed | setup rise | 554.32 | 553.89 | 0.427 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2176 | fixed | hold rise | -370.58 | -371.85 | 1.276 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 2176 | fixed | setup rise | 22.85 | 22.53 | 0.323 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | setup rise | 785.31 | 785.53 | 0.218 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | hold rise | -292.62 | -293.38 | 0.767 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | hold fall | -31.26 | -30.98 | 0.275 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 122.6 | worst cell, 2.32 ps by second differences | setup rise | 374.82 | 374.96 | 0.145 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 52.35 | fixed | setup fall | 150.71 | 151.50 | 0.797 | 3 | pass |
| sg13g2_dfrbp_2 | 801.9 | 470.1 | fixed | setup fall | 246.25 | 246.12 | 0.129 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2342 | fixed | setup fall | 232.49 | 232.90 | 0.406 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2342 | fixed | hold fall | -21.67 | -22.15 | 0.477 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 2342 | fixed | setup fall | -202.74 | -202.06 | 0.684 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 52.35 | fixed | setup fall | 562.02 | 562.13 | 0.111 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 1602 | worst cell, 2.75 ps by second differences | setup fall | 45.95 | 45.76 | 0.182 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 32.6 | fixed | hold rise | -26.16 | -26.67 | 0.509 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 32.6 | fixed | hold fall | -14.87 | -15.14 | 0.273 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 505.9 | fixed | hold rise | -146.62 | -147.32 | 0.699 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 2176 | fixed | hold rise | 83.79 | 84.12 | 0.329 | 3 | pass |
| sg13g2_dfrbp_2 | 590.2 | 505.9 | fixed | hold fall | -23.03 | -23.20 | 0.164 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 2342 | fixed | hold fall | 298.34 | 298.25 | 0.086 | 3 | pass |
| sg13g2_dfrbp_2 | 470.1 | 81.8 | worst cell, 2.76 ps by second differences | hold fall | -78.96 | -79.01 | 0.049 | 3 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | setup rise | 163.18 | 163.19 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | setup fall | 136.82 | 136.82 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | hold rise | -17.94 | -17.98 | 0.041 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | hold fall | -6.88 | -6.83 | 0.044 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 46.6 | first row, unseeded | setup rise | 150.87 | 150.87 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 46.6 | first row, unseeded | hold rise | -7.39 | -7.39 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 46.6 | first row, unseeded | hold fall | 4.61 | 4.58 | 0.027 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 86.1 | first row, unseeded | setup rise | 138.17 | 138.17 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 86.1 | first row, unseeded | setup fall | 104.52 | 104.52 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 86.1 | first row, unseeded | hold rise | 6.47 | 6.42 | 0.046 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 117 | first row, unseeded | hold rise | 13.78 | 13.78 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 117 | first row, unseeded | hold fall | 32.20 | 32.20 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 159 | first row, unseeded | setup rise | 123.93 | 123.94 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 159 | first row, unseeded | setup fall | 73.76 | 73.76 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 159 | first row, unseeded | hold rise | 19.89 | 19.89 | 0.008 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | setup rise | 116.09 | 116.09 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | setup fall | 54.05 | 54.05 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | hold rise | 23.82 | 23.87 | 0.049 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | hold fall | 63.52 | 63.52 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | setup rise | 107.68 | 107.68 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | setup fall | 31.24 | 31.24 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | hold rise | 25.48 | 25.49 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | hold fall | 83.43 | 83.46 | 0.026 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 398.6 | first row, unseeded | setup fall | 5.12 | 5.12 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 398.6 | first row, unseeded | hold rise | 26.94 | 26.91 | 0.036 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 398.6 | first row, unseeded | hold fall | 106.54 | 106.55 | 0.014 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 470.1 | first row, unseeded | setup rise | 92.40 | 92.40 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 470.1 | first row, unseeded | hold rise | 28.72 | 28.69 | 0.032 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 470.1 | first row, unseeded | hold fall | 120.32 | 120.35 | 0.032 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 541.6 | first row, unseeded | setup fall | -24.68 | -24.68 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 541.6 | first row, unseeded | hold rise | 31.05 | 31.10 | 0.054 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 541.6 | first row, unseeded | hold fall | 132.87 | 132.91 | 0.043 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 638.8 | first row, unseeded | hold rise | 34.82 | 34.79 | 0.027 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 638.8 | first row, unseeded | hold fall | 148.48 | 148.43 | 0.047 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | setup rise | 72.92 | 72.92 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | setup fall | -58.83 | -58.83 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | hold rise | 38.82 | 38.83 | 0.006 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | hold fall | 162.45 | 162.48 | 0.033 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 867.8 | first row, unseeded | hold rise | 44.48 | 44.50 | 0.019 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 867.8 | first row, unseeded | hold fall | 179.78 | 179.83 | 0.051 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 999.8 | first row, unseeded | setup rise | 55.50 | 55.50 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 999.8 | first row, unseeded | setup fall | -97.56 | -97.56 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 999.8 | first row, unseeded | hold rise | 50.34 | 50.34 | 0.005 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1179 | first row, unseeded | hold rise | 58.19 | 58.17 | 0.012 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1179 | first row, unseeded | hold fall | 215.02 | 215.07 | 0.049 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1358 | first row, unseeded | setup rise | 34.27 | 34.27 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1358 | first row, unseeded | setup fall | -141.11 | -141.11 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1358 | first row, unseeded | hold rise | 65.98 | 65.95 | 0.038 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1602 | first row, unseeded | hold rise | 76.07 | 76.07 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1602 | first row, unseeded | hold fall | 254.88 | 254.93 | 0.047 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1846 | first row, unseeded | setup rise | 8.73 | 8.73 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1846 | first row, unseeded | setup fall | -190.05 | -190.05 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1846 | first row, unseeded | hold rise | 85.76 | 85.74 | 0.020 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2176 | first row, unseeded | setup fall | -218.79 | -218.79 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2176 | first row, unseeded | hold fall | 300.78 | 300.83 | 0.048 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | setup rise | -21.58 | -21.58 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | setup fall | -245.02 | -245.02 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | hold rise | 109.80 | 109.83 | 0.031 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | hold fall | 324.57 | 324.58 | 0.007 | 0.1 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 18.6 | -17.94 | 18.6 | 213.992 | 2507 | 213.466 | 0.526 | 0.02 | listed miss |

### aged_10y

No library: no cell of the run works at this age (build/char records).

## sg13g2_dfrbpq_1

Made by `make lib` build 20261225T121317Z-8a5d0c6: `twilight checks constraint-gate --corners tt aged_1y aged_5y aged_10y --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1`, from build/lib/CORNER and fresh ngspice searches in build/runs/CELL/CORNER/constraint_gate.

### tt

Worst gate error 1.76 ps.

Listed misses:

- sg13g2_dfrbpq_1 tt hold rise long-hold reference at clock 18.6 ps: T_CQ 141.462 ps at D 18.6 ps against 141.426 ps at D 2507 ps, 0.036 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 88.8 | 32.6 | fixed | setup rise | 137.59 | 137.29 | 0.292 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 381.8 | fixed | setup rise | 263.23 | 262.76 | 0.467 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2176 | fixed | setup rise | 326.47 | 326.12 | 0.347 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 2176 | fixed | setup rise | 9.00 | 8.94 | 0.059 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | setup rise | 497.65 | 497.81 | 0.158 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | hold rise | -186.07 | -186.18 | 0.110 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | hold fall | -196.73 | -196.54 | 0.190 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 122.6 | worst cell, 2.12 ps by second differences | setup rise | 268.92 | 268.98 | 0.062 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 52.35 | fixed | setup fall | 135.79 | 135.69 | 0.108 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 470.1 | fixed | setup fall | 255.89 | 255.76 | 0.129 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | setup fall | 340.74 | 341.02 | 0.275 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | hold rise | -235.67 | -235.81 | 0.134 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | hold fall | -149.42 | -149.65 | 0.227 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 2342 | fixed | setup fall | -121.46 | -121.00 | 0.460 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 52.35 | fixed | setup fall | 574.93 | 574.44 | 0.488 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 1602 | worst cell, 2.22 ps by second differences | setup fall | 103.68 | 103.67 | 0.010 | 3 | pass |
| sg13g2_dfrbpq_1 | 67.8 | 32.6 | fixed | hold rise | -38.50 | -39.84 | 1.345 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 434.4 | fixed | hold rise | -154.48 | -154.94 | 0.463 | 3 | pass |
| sg13g2_dfrbpq_1 | 67.8 | 2342 | fixed | hold rise | 52.30 | 51.97 | 0.329 | 3 | pass |
| sg13g2_dfrbpq_1 | 1480 | 554.5 | worst cell, 2.60 ps by second differences | hold rise | -212.21 | -213.97 | 1.757 | 3 | pass |
| sg13g2_dfrbpq_1 | 52.35 | 32.6 | fixed | hold fall | -18.45 | -18.72 | 0.274 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 470.1 | fixed | hold fall | -76.08 | -76.57 | 0.494 | 3 | pass |
| sg13g2_dfrbpq_1 | 52.35 | 2342 | fixed | hold fall | 214.72 | 214.68 | 0.039 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 81.8 | worst cell, 2.05 ps by second differences | hold fall | -114.92 | -115.14 | 0.216 | 3 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 18.6 | -26.48 | 18.6 | 141.462 | 2507 | 141.426 | 0.036 | 0.02 | listed miss |

### aged_1y

Worst gate error 1.36 ps. Worst first-row difference 0.152 ps.

Listed misses:

- sg13g2_dfrbpq_1 aged_1y setup rise at D 18.6 ps and clock 18.6 ps: 130.798 ps seeded against 130.900 ps unseeded, 0.102 ps against 0.1 ps
- sg13g2_dfrbpq_1 aged_1y setup rise at D 18.6 ps and clock 46.6 ps: 118.584 ps seeded against 118.432 ps unseeded, 0.152 ps against 0.1 ps
- sg13g2_dfrbpq_1 aged_1y hold rise long-hold reference at clock 18.6 ps: T_CQ 155.810 ps at D 18.6 ps against 155.778 ps at D 2507 ps, 0.032 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 88.8 | 32.6 | fixed | setup rise | 153.52 | 153.04 | 0.479 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 381.8 | fixed | setup rise | 301.87 | 301.33 | 0.539 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2176 | fixed | setup rise | 379.00 | 378.56 | 0.443 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 2176 | fixed | setup rise | -21.57 | -21.85 | 0.286 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | setup rise | 607.53 | 607.85 | 0.322 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | hold rise | -248.18 | -248.47 | 0.293 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | hold fall | -210.12 | -209.67 | 0.449 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 122.6 | worst cell, 2.26 ps by second differences | setup rise | 308.14 | 308.32 | 0.174 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 52.35 | fixed | setup fall | 150.22 | 150.66 | 0.442 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 470.1 | fixed | setup fall | 271.65 | 271.50 | 0.150 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | setup fall | 334.82 | 335.13 | 0.316 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | hold rise | -272.18 | -272.45 | 0.274 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | hold fall | -128.10 | -128.30 | 0.199 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 2342 | fixed | setup fall | -181.56 | -181.30 | 0.261 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 52.35 | fixed | setup fall | 644.43 | 644.19 | 0.232 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 1602 | worst cell, 2.57 ps by second differences | setup fall | 77.09 | 76.93 | 0.160 | 3 | pass |
| sg13g2_dfrbpq_1 | 67.8 | 32.6 | fixed | hold rise | -36.04 | -37.20 | 1.161 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 434.4 | fixed | hold rise | -170.44 | -171.22 | 0.780 | 3 | pass |
| sg13g2_dfrbpq_1 | 67.8 | 2342 | fixed | hold rise | 96.90 | 96.66 | 0.235 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 1023 | worst cell, 2.87 ps by second differences | hold rise | -320.56 | -321.93 | 1.363 | 3 | pass |
| sg13g2_dfrbpq_1 | 52.35 | 32.6 | fixed | hold fall | -17.69 | -17.89 | 0.196 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 470.1 | fixed | hold fall | -71.51 | -72.15 | 0.636 | 3 | pass |
| sg13g2_dfrbpq_1 | 52.35 | 2342 | fixed | hold fall | 279.88 | 279.90 | 0.020 | 3 | pass |
| sg13g2_dfrbpq_1 | 470.1 | 81.8 | worst cell, 2.29 ps by second differences | hold fall | -103.36 | -103.63 | 0.266 | 3 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | setup rise | 130.80 | 130.90 | 0.102 | 0.1 | listed miss |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | setup fall | 134.94 | 134.94 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | hold rise | -22.90 | -22.90 | 0.003 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | hold fall | -8.72 | -8.72 | 0.002 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 46.6 | first row, unseeded | setup rise | 118.58 | 118.43 | 0.152 | 0.1 | listed miss |
| sg13g2_dfrbpq_1 | 18.6 | 46.6 | first row, unseeded | hold rise | -14.70 | -14.70 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 46.6 | first row, unseeded | hold fall | 2.02 | 2.00 | 0.019 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 86.1 | first row, unseeded | setup rise | 106.97 | 106.93 | 0.040 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 86.1 | first row, unseeded | setup fall | 103.13 | 103.13 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 86.1 | first row, unseeded | hold rise | -4.97 | -4.96 | 0.003 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 117 | first row, unseeded | hold rise | -1.80 | -1.78 | 0.015 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 117 | first row, unseeded | hold fall | 27.52 | 27.49 | 0.036 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | setup rise | 93.13 | 93.11 | 0.022 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | setup fall | 74.32 | 74.32 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | hold rise | 0.75 | 0.72 | 0.029 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | hold fall | 40.47 | 40.50 | 0.038 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | setup rise | 85.25 | 85.25 | 0.004 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | setup fall | 56.10 | 56.10 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | hold rise | 4.53 | 4.59 | 0.062 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | hold fall | 56.07 | 56.07 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | setup rise | 76.29 | 76.23 | 0.051 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | setup fall | 34.91 | 34.91 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | hold rise | 9.86 | 9.86 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | hold fall | 74.30 | 74.30 | 0.007 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 398.6 | first row, unseeded | setup fall | 10.60 | 10.60 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 398.6 | first row, unseeded | hold rise | 16.88 | 16.81 | 0.078 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 398.6 | first row, unseeded | hold fall | 95.26 | 95.29 | 0.029 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 470.1 | first row, unseeded | setup rise | 59.22 | 59.20 | 0.025 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 470.1 | first row, unseeded | hold rise | 21.56 | 21.56 | 0.001 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 541.6 | first row, unseeded | setup fall | -17.09 | -17.09 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 541.6 | first row, unseeded | hold fall | 119.39 | 119.33 | 0.053 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 638.8 | first row, unseeded | hold rise | 32.36 | 32.40 | 0.046 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 638.8 | first row, unseeded | hold fall | 133.73 | 133.74 | 0.018 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | setup rise | 37.64 | 37.59 | 0.047 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | setup fall | -48.63 | -48.63 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | hold rise | 38.38 | 38.38 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | hold fall | 146.81 | 146.78 | 0.022 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 867.8 | first row, unseeded | hold rise | 46.18 | 46.20 | 0.013 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 867.8 | first row, unseeded | hold fall | 163.28 | 163.26 | 0.015 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 999.8 | first row, unseeded | setup rise | 18.91 | 18.91 | 0.002 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 999.8 | first row, unseeded | setup fall | -84.67 | -84.67 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1179 | first row, unseeded | hold rise | 63.31 | 63.35 | 0.033 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1179 | first row, unseeded | hold fall | 197.20 | 197.17 | 0.031 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1358 | first row, unseeded | setup rise | -3.63 | -3.71 | 0.080 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1358 | first row, unseeded | setup fall | -125.54 | -125.54 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1358 | first row, unseeded | hold rise | 72.45 | 72.51 | 0.055 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1602 | first row, unseeded | hold rise | 84.21 | 84.23 | 0.027 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1602 | first row, unseeded | hold fall | 236.61 | 236.60 | 0.006 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1846 | first row, unseeded | setup rise | -31.58 | -31.55 | 0.030 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1846 | first row, unseeded | setup fall | -172.01 | -172.01 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2176 | first row, unseeded | setup fall | -199.41 | -199.40 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2176 | first row, unseeded | hold rise | 109.34 | 109.39 | 0.043 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2176 | first row, unseeded | hold fall | 282.46 | 282.42 | 0.043 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | setup rise | -66.31 | -66.31 | 0.003 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | setup fall | -224.50 | -224.50 | 0.001 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | hold rise | 122.57 | 122.62 | 0.044 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | hold fall | 306.18 | 306.18 | 0.002 | 0.1 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 18.6 | -22.90 | 18.6 | 155.810 | 2507 | 155.778 | 0.032 | 0.02 | listed miss |

### aged_5y

Worst gate error 2.29 ps. Worst first-row difference 0.073 ps.

Listed misses:

- sg13g2_dfrbpq_1 aged_5y hold rise long-hold reference at clock 18.6 ps: T_CQ 161.626 ps at D 18.6 ps against 161.318 ps at D 2507 ps, 0.308 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 88.8 | 32.6 | fixed | setup rise | 184.18 | 183.54 | 0.646 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 381.8 | fixed | setup rise | 376.15 | 375.83 | 0.319 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2176 | fixed | setup rise | 541.45 | 540.84 | 0.607 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 2176 | fixed | setup rise | 24.56 | 25.13 | 0.573 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | setup rise | 770.03 | 770.27 | 0.238 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | hold rise | -324.83 | -325.27 | 0.442 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | hold fall | -2.70 | -2.04 | 0.654 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 122.6 | worst cell, 2.40 ps by second differences | setup rise | 370.23 | 370.37 | 0.135 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 52.35 | fixed | setup fall | 147.42 | 148.18 | 0.751 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 470.1 | fixed | setup fall | 242.77 | 242.62 | 0.153 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | setup fall | 227.67 | 228.04 | 0.368 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | hold rise | -389.17 | -389.70 | 0.539 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | hold fall | 28.83 | 28.44 | 0.392 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 2342 | fixed | setup fall | -206.34 | -205.65 | 0.686 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 52.35 | fixed | setup fall | 554.49 | 554.45 | 0.042 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 1602 | worst cell, 2.73 ps by second differences | setup fall | 42.13 | 41.96 | 0.176 | 3 | pass |
| sg13g2_dfrbpq_1 | 67.8 | 32.6 | fixed | hold rise | -39.92 | -40.60 | 0.680 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 434.4 | fixed | hold rise | -202.49 | -202.88 | 0.391 | 3 | pass |
| sg13g2_dfrbpq_1 | 67.8 | 2342 | fixed | hold rise | 75.15 | 75.11 | 0.037 | 3 | pass |
| sg13g2_dfrbpq_1 | 2011 | 1023 | worst cell, 2.80 ps by second differences | hold rise | -377.00 | -379.29 | 2.286 | 3 | pass |
| sg13g2_dfrbpq_1 | 52.35 | 32.6 | fixed | hold fall | -12.79 | -13.11 | 0.321 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 470.1 | fixed | hold fall | -32.17 | -33.13 | 0.962 | 3 | pass |
| sg13g2_dfrbpq_1 | 52.35 | 2342 | fixed | hold fall | 310.32 | 310.26 | 0.061 | 3 | pass |
| sg13g2_dfrbpq_1 | 346 | 81.8 | worst cell, 2.28 ps by second differences | hold fall | -60.82 | -60.87 | 0.058 | 3 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | setup rise | 160.06 | 160.06 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | setup fall | 133.69 | 133.69 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | hold rise | -25.15 | -25.13 | 0.015 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | hold fall | -5.07 | -5.00 | 0.073 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 46.6 | first row, unseeded | setup rise | 147.62 | 147.62 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 46.6 | first row, unseeded | hold rise | -16.51 | -16.51 | 0.002 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 46.6 | first row, unseeded | hold fall | 6.17 | 6.15 | 0.029 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 86.1 | first row, unseeded | setup rise | 134.90 | 134.89 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 86.1 | first row, unseeded | setup fall | 101.13 | 101.13 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 86.1 | first row, unseeded | hold rise | -4.88 | -4.89 | 0.009 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 117 | first row, unseeded | hold rise | 0.22 | 0.20 | 0.013 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 117 | first row, unseeded | hold fall | 33.13 | 33.17 | 0.042 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | setup rise | 120.60 | 120.60 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | setup fall | 70.33 | 70.33 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | hold rise | 2.72 | 2.72 | 0.005 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | hold fall | 47.25 | 47.29 | 0.040 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | setup rise | 112.60 | 112.60 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | setup fall | 50.65 | 50.64 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | hold rise | 3.89 | 3.84 | 0.042 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | hold fall | 64.04 | 64.03 | 0.002 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | setup rise | 104.08 | 104.08 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | setup fall | 27.92 | 27.92 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | hold rise | 6.17 | 6.19 | 0.023 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | hold fall | 83.77 | 83.80 | 0.036 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 398.6 | first row, unseeded | setup fall | 1.90 | 1.90 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 398.6 | first row, unseeded | hold rise | 10.87 | 10.87 | 0.004 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 398.6 | first row, unseeded | hold fall | 106.78 | 106.76 | 0.014 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 470.1 | first row, unseeded | setup rise | 88.57 | 88.57 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 470.1 | first row, unseeded | hold rise | 14.29 | 14.29 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 541.6 | first row, unseeded | setup fall | -27.86 | -27.86 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 541.6 | first row, unseeded | hold fall | 133.14 | 133.17 | 0.027 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 638.8 | first row, unseeded | hold rise | 22.88 | 22.84 | 0.046 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 638.8 | first row, unseeded | hold fall | 148.89 | 148.87 | 0.016 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | setup rise | 69.38 | 69.38 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | setup fall | -61.96 | -61.96 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | hold rise | 27.72 | 27.75 | 0.028 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | hold fall | 163.40 | 163.37 | 0.031 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 867.8 | first row, unseeded | hold rise | 34.37 | 34.37 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 867.8 | first row, unseeded | hold fall | 181.27 | 181.27 | 0.008 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 999.8 | first row, unseeded | setup rise | 52.93 | 52.93 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 999.8 | first row, unseeded | setup fall | -100.71 | -100.71 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1179 | first row, unseeded | hold rise | 49.13 | 49.12 | 0.002 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1179 | first row, unseeded | hold fall | 218.51 | 218.53 | 0.019 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1358 | first row, unseeded | setup rise | 33.44 | 33.44 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1358 | first row, unseeded | setup fall | -144.32 | -144.32 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1358 | first row, unseeded | hold rise | 57.14 | 57.11 | 0.029 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1602 | first row, unseeded | hold rise | 67.43 | 67.43 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1602 | first row, unseeded | hold fall | 261.65 | 261.65 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1846 | first row, unseeded | setup rise | 10.31 | 10.31 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1846 | first row, unseeded | setup fall | -193.49 | -193.49 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2176 | first row, unseeded | setup fall | -222.31 | -222.31 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2176 | first row, unseeded | hold rise | 89.60 | 89.59 | 0.015 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2176 | first row, unseeded | hold fall | 311.76 | 311.78 | 0.025 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | setup rise | -19.39 | -19.39 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | setup fall | -248.66 | -248.66 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | hold rise | 101.35 | 101.35 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | hold fall | 337.68 | 337.69 | 0.006 | 0.1 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 18.6 | -25.15 | 18.6 | 161.626 | 2507 | 161.318 | 0.308 | 0.02 | listed miss |

### aged_10y

No library: no cell of the run works at this age (build/char records).
