<!-- twilight checks constraint-gate: a section a cell, each made by the run it names -->

# Setup and hold against direct runs

Each gate row holds the library's value, read between index points as STA reads it, against a fresh search on the corner's netlist at that point, seeded with the library's value. Each table is checked at five fixed points spread over its own index and at the middle of its worst cell by its own second differences, and a search runs only the tables whose point it is. The bound is 3 ps absolute, and a miss fails the check.

Two listed cases run beside the gate, and a miss of either is reported here and in signoff/pending without failing the check. At an age, each point of each table's first row (the fastest D slew), from which every column of the library starts, is searched again unseeded, and the library's value should equal it within 0.1 ps. At every corner, the long-hold reference T_CQ of hold rise at the fastest clock slew, placed as a probe at the library's hold there, should be the same within 0.02 ps at the fastest and at the slowest D slew of the index.

Each cell has its own section, with the libraries and the runs of the run it names.

## sg13g2_dfrbp_1

Made by `make lib` build 20261225T023106Z-dc3727d: `twilight checks constraint-gate --corners tt aged_1y aged_5y aged_10y --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2`, from build/lib/CORNER and fresh ngspice searches in build/runs/CELL/CORNER/constraint_gate.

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

Worst gate error 1.71 ps. Worst first-row difference 0.105 ps.

Listed misses:

- sg13g2_dfrbp_1 aged_1y hold rise at D 18.6 ps and clock 216 ps: 16.984 ps seeded against 16.879 ps unseeded, 0.105 ps against 0.1 ps
- sg13g2_dfrbp_1 aged_1y hold rise long-hold reference at clock 18.6 ps: T_CQ 175.420 ps at D 18.6 ps against 175.385 ps at D 2507 ps, 0.035 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 88.8 | 32.6 | fixed | setup rise | 154.62 | 154.22 | 0.404 | 3 | pass |
| sg13g2_dfrbp_1 | 801.9 | 381.8 | fixed | setup rise | 303.94 | 303.56 | 0.380 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2176 | fixed | setup rise | 385.03 | 384.53 | 0.503 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2176 | fixed | hold rise | -268.10 | -268.38 | 0.277 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 2176 | fixed | setup rise | -20.58 | -20.87 | 0.293 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | setup rise | 613.77 | 613.99 | 0.228 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | hold rise | -220.77 | -221.13 | 0.364 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | hold fall | -220.15 | -219.73 | 0.419 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 122.6 | worst cell, 2.29 ps by second differences | setup rise | 309.89 | 310.04 | 0.153 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 52.35 | fixed | setup fall | 152.48 | 152.93 | 0.443 | 3 | pass |
| sg13g2_dfrbp_1 | 801.9 | 470.1 | fixed | setup fall | 274.14 | 273.99 | 0.148 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2342 | fixed | setup fall | 338.22 | 338.44 | 0.213 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2342 | fixed | hold fall | -157.88 | -158.20 | 0.320 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 2342 | fixed | setup fall | -179.39 | -179.14 | 0.246 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 52.35 | fixed | setup fall | 647.97 | 647.86 | 0.107 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 1602 | worst cell, 2.58 ps by second differences | setup fall | 79.55 | 79.41 | 0.141 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 32.6 | fixed | hold rise | -22.45 | -23.34 | 0.886 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 32.6 | fixed | hold fall | -18.70 | -18.81 | 0.115 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 505.9 | fixed | hold rise | -128.28 | -129.36 | 1.086 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 2176 | fixed | hold rise | 100.97 | 101.20 | 0.232 | 3 | pass |
| sg13g2_dfrbp_1 | 867.9 | 590.2 | worst cell, 1.95 ps by second differences | hold rise | -160.84 | -162.55 | 1.708 | 3 | pass |
| sg13g2_dfrbp_1 | 590.2 | 505.9 | fixed | hold fall | -58.45 | -58.60 | 0.150 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 2342 | fixed | hold fall | 271.72 | 271.76 | 0.043 | 3 | pass |
| sg13g2_dfrbp_1 | 470.1 | 81.8 | worst cell, 2.44 ps by second differences | hold fall | -107.36 | -107.77 | 0.407 | 3 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | setup rise | 131.96 | 131.96 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | setup fall | 137.11 | 137.11 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | hold rise | -14.79 | -14.82 | 0.024 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | hold fall | -9.68 | -9.68 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 46.6 | first row, unseeded | setup rise | 119.65 | 119.55 | 0.098 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 46.6 | first row, unseeded | hold rise | -5.24 | -5.24 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 46.6 | first row, unseeded | hold fall | 1.21 | 1.13 | 0.082 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 86.1 | first row, unseeded | setup rise | 107.96 | 107.95 | 0.017 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 86.1 | first row, unseeded | setup fall | 105.49 | 105.49 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 86.1 | first row, unseeded | hold rise | 6.61 | 6.65 | 0.042 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 117 | first row, unseeded | hold rise | 11.71 | 11.71 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 117 | first row, unseeded | hold fall | 27.21 | 27.18 | 0.027 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 159 | first row, unseeded | setup rise | 94.21 | 94.21 | 0.007 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 159 | first row, unseeded | setup fall | 76.71 | 76.71 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 159 | first row, unseeded | hold rise | 14.91 | 14.92 | 0.008 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | setup rise | 86.29 | 86.26 | 0.023 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | setup fall | 58.44 | 58.44 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | hold rise | 16.98 | 16.88 | 0.105 | 0.1 | listed miss |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | hold fall | 56.04 | 56.04 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | setup rise | 77.39 | 77.34 | 0.047 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | setup fall | 37.27 | 37.27 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | hold rise | 20.33 | 20.32 | 0.003 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | hold fall | 74.32 | 74.32 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 398.6 | first row, unseeded | setup fall | 12.87 | 12.87 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 398.6 | first row, unseeded | hold rise | 25.77 | 25.77 | 0.003 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 398.6 | first row, unseeded | hold fall | 95.33 | 95.37 | 0.042 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 470.1 | first row, unseeded | setup rise | 60.36 | 60.36 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 470.1 | first row, unseeded | hold rise | 29.85 | 29.85 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 470.1 | first row, unseeded | hold fall | 107.85 | 107.87 | 0.024 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 541.6 | first row, unseeded | setup fall | -14.89 | -14.89 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 541.6 | first row, unseeded | hold rise | 33.85 | 33.86 | 0.018 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 541.6 | first row, unseeded | hold fall | 119.26 | 119.33 | 0.072 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 638.8 | first row, unseeded | hold rise | 39.45 | 39.45 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 638.8 | first row, unseeded | hold fall | 133.46 | 133.46 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | setup rise | 38.45 | 38.42 | 0.024 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | setup fall | -46.46 | -46.46 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | hold rise | 45.00 | 45.00 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | hold fall | 146.19 | 146.24 | 0.049 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 867.8 | first row, unseeded | hold rise | 52.36 | 52.37 | 0.008 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 867.8 | first row, unseeded | hold fall | 162.13 | 162.07 | 0.060 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 999.8 | first row, unseeded | setup rise | 19.17 | 19.17 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 999.8 | first row, unseeded | setup fall | -82.52 | -82.52 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 999.8 | first row, unseeded | hold rise | 59.61 | 59.61 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1179 | first row, unseeded | hold rise | 68.98 | 68.98 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1179 | first row, unseeded | hold fall | 194.56 | 194.61 | 0.049 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1358 | first row, unseeded | setup rise | -3.99 | -4.02 | 0.033 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1358 | first row, unseeded | setup fall | -123.42 | -123.42 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1358 | first row, unseeded | hold rise | 77.98 | 77.96 | 0.016 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1602 | first row, unseeded | hold rise | 89.54 | 89.59 | 0.049 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1602 | first row, unseeded | hold fall | 231.83 | 231.75 | 0.078 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1846 | first row, unseeded | setup rise | -31.76 | -31.74 | 0.022 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1846 | first row, unseeded | setup fall | -169.85 | -169.85 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1846 | first row, unseeded | hold rise | 100.56 | 100.56 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2176 | first row, unseeded | setup fall | -197.24 | -197.24 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2176 | first row, unseeded | hold fall | 275.00 | 274.96 | 0.045 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | setup rise | -64.34 | -64.32 | 0.028 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | setup fall | -222.32 | -222.32 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | hold rise | 127.82 | 127.82 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | hold fall | 297.38 | 297.39 | 0.008 | 0.1 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 18.6 | -14.79 | 18.6 | 175.420 | 2507 | 175.385 | 0.035 | 0.02 | listed miss |

### aged_5y

Worst gate error 1.70 ps. Worst first-row difference 0.053 ps.

Listed misses:

- sg13g2_dfrbp_1 aged_5y hold rise long-hold reference at clock 18.6 ps: T_CQ 181.448 ps at D 18.6 ps against 180.999 ps at D 2507 ps, 0.449 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 88.8 | 32.6 | fixed | setup rise | 186.45 | 185.90 | 0.555 | 3 | pass |
| sg13g2_dfrbp_1 | 801.9 | 381.8 | fixed | setup rise | 380.03 | 379.57 | 0.456 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2176 | fixed | setup rise | 549.80 | 549.23 | 0.563 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2176 | fixed | hold rise | -381.59 | -382.74 | 1.147 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 2176 | fixed | setup rise | 21.98 | 21.74 | 0.242 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | setup rise | 781.00 | 781.29 | 0.292 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | hold rise | -297.70 | -298.36 | 0.653 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 32.6 | fixed | hold fall | -7.44 | -7.17 | 0.266 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 122.6 | worst cell, 2.38 ps by second differences | setup rise | 373.42 | 373.57 | 0.155 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 52.35 | fixed | setup fall | 149.26 | 150.06 | 0.802 | 3 | pass |
| sg13g2_dfrbp_1 | 801.9 | 470.1 | fixed | setup fall | 244.58 | 244.40 | 0.173 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2342 | fixed | setup fall | 229.99 | 230.36 | 0.376 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 2342 | fixed | hold fall | -4.75 | -5.30 | 0.543 | 3 | pass |
| sg13g2_dfrbp_1 | 88.8 | 2342 | fixed | setup fall | -204.37 | -203.69 | 0.681 | 3 | pass |
| sg13g2_dfrbp_1 | 2342 | 52.35 | fixed | setup fall | 558.64 | 558.73 | 0.086 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 1602 | worst cell, 2.74 ps by second differences | setup fall | 44.19 | 44.01 | 0.172 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 32.6 | fixed | hold rise | -27.39 | -27.75 | 0.365 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 32.6 | fixed | hold fall | -13.16 | -13.49 | 0.326 | 3 | pass |
| sg13g2_dfrbp_1 | 638.8 | 505.9 | fixed | hold rise | -157.09 | -158.18 | 1.090 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 2176 | fixed | hold rise | 79.79 | 80.15 | 0.360 | 3 | pass |
| sg13g2_dfrbp_1 | 867.9 | 801.9 | worst cell, 2.11 ps by second differences | hold rise | -203.32 | -205.02 | 1.697 | 3 | pass |
| sg13g2_dfrbp_1 | 590.2 | 505.9 | fixed | hold fall | -20.18 | -20.39 | 0.212 | 3 | pass |
| sg13g2_dfrbp_1 | 52.35 | 2342 | fixed | hold fall | 302.82 | 302.72 | 0.100 | 3 | pass |
| sg13g2_dfrbp_1 | 346 | 81.8 | worst cell, 2.50 ps by second differences | hold fall | -62.05 | -62.27 | 0.224 | 3 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | setup rise | 162.31 | 162.32 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | setup fall | 135.50 | 135.50 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | hold rise | -18.89 | -18.85 | 0.044 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 18.6 | first row, unseeded | hold fall | -5.39 | -5.37 | 0.024 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 46.6 | first row, unseeded | setup rise | 149.91 | 149.91 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 46.6 | first row, unseeded | hold rise | -8.99 | -9.01 | 0.021 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 46.6 | first row, unseeded | hold fall | 6.04 | 6.00 | 0.041 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 86.1 | first row, unseeded | setup rise | 137.14 | 137.14 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 86.1 | first row, unseeded | setup fall | 103.00 | 103.00 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 86.1 | first row, unseeded | hold rise | 4.26 | 4.27 | 0.012 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 117 | first row, unseeded | hold rise | 10.83 | 10.83 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 117 | first row, unseeded | hold fall | 33.47 | 33.49 | 0.022 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 159 | first row, unseeded | setup rise | 122.89 | 122.89 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 159 | first row, unseeded | setup fall | 72.24 | 72.24 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 159 | first row, unseeded | hold rise | 15.42 | 15.45 | 0.023 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | setup rise | 114.94 | 114.94 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | setup fall | 52.49 | 52.49 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | hold rise | 17.91 | 17.92 | 0.003 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 216 | first row, unseeded | hold fall | 64.70 | 64.70 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | setup rise | 106.47 | 106.47 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | setup fall | 29.75 | 29.75 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | hold rise | 18.54 | 18.57 | 0.021 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 293.4 | first row, unseeded | hold fall | 84.55 | 84.58 | 0.026 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 398.6 | first row, unseeded | setup fall | 3.60 | 3.60 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 398.6 | first row, unseeded | hold rise | 20.69 | 20.72 | 0.036 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 398.6 | first row, unseeded | hold fall | 107.72 | 107.68 | 0.047 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 470.1 | first row, unseeded | setup rise | 91.10 | 91.10 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 470.1 | first row, unseeded | hold rise | 23.09 | 23.06 | 0.023 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 470.1 | first row, unseeded | hold fall | 121.44 | 121.42 | 0.013 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 541.6 | first row, unseeded | setup fall | -26.16 | -26.16 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 541.6 | first row, unseeded | hold rise | 25.86 | 25.87 | 0.010 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 541.6 | first row, unseeded | hold fall | 134.00 | 133.99 | 0.009 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 638.8 | first row, unseeded | hold rise | 30.02 | 30.01 | 0.007 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 638.8 | first row, unseeded | hold fall | 149.41 | 149.44 | 0.027 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | setup rise | 71.51 | 71.51 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | setup fall | -60.28 | -60.28 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | hold rise | 34.34 | 34.33 | 0.012 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 735.9 | first row, unseeded | hold fall | 163.61 | 163.57 | 0.041 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 867.8 | first row, unseeded | hold rise | 40.29 | 40.29 | 0.006 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 867.8 | first row, unseeded | hold fall | 180.97 | 180.96 | 0.012 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 999.8 | first row, unseeded | setup rise | 54.18 | 54.18 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 999.8 | first row, unseeded | setup fall | -99.04 | -99.04 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 999.8 | first row, unseeded | hold rise | 46.33 | 46.34 | 0.016 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1179 | first row, unseeded | hold rise | 54.35 | 54.38 | 0.028 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1179 | first row, unseeded | hold fall | 216.70 | 216.65 | 0.053 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1358 | first row, unseeded | setup rise | 33.14 | 33.14 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1358 | first row, unseeded | setup fall | -142.56 | -142.56 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1358 | first row, unseeded | hold rise | 62.15 | 62.15 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1602 | first row, unseeded | hold rise | 72.27 | 72.27 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1602 | first row, unseeded | hold fall | 257.40 | 257.43 | 0.029 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1846 | first row, unseeded | setup rise | 7.92 | 7.92 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1846 | first row, unseeded | setup fall | -191.61 | -191.61 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 1846 | first row, unseeded | hold rise | 81.81 | 81.79 | 0.016 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2176 | first row, unseeded | setup fall | -220.37 | -220.37 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2176 | first row, unseeded | hold fall | 304.88 | 304.87 | 0.003 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | setup rise | -22.49 | -22.49 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | setup fall | -246.67 | -246.67 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | hold rise | 105.76 | 105.76 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_1 | 18.6 | 2507 | first row, unseeded | hold fall | 329.54 | 329.53 | 0.009 | 0.1 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 18.6 | -18.89 | 18.6 | 181.448 | 2507 | 180.999 | 0.449 | 0.02 | listed miss |

### aged_10y

No library: no cell of the run works at this age (build/char records).

## sg13g2_dfrbp_2

Made by `make lib` build 20261225T023106Z-dc3727d: `twilight checks constraint-gate --corners tt aged_1y aged_5y aged_10y --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2`, from build/lib/CORNER and fresh ngspice searches in build/runs/CELL/CORNER/constraint_gate.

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

Worst gate error 1.66 ps. Worst first-row difference 0.180 ps.

Listed misses:

- sg13g2_dfrbp_2 aged_1y setup rise at D 18.6 ps and clock 46.6 ps: 120.548 ps seeded against 120.368 ps unseeded, 0.180 ps against 0.1 ps
- sg13g2_dfrbp_2 aged_1y setup rise at D 18.6 ps and clock 2507 ps: -62.688 ps seeded against -62.564 ps unseeded, 0.125 ps against 0.1 ps
- sg13g2_dfrbp_2 aged_1y hold rise long-hold reference at clock 18.6 ps: T_CQ 206.621 ps at D 18.6 ps against 206.600 ps at D 2507 ps, 0.021 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 88.8 | 32.6 | fixed | setup rise | 155.49 | 155.06 | 0.436 | 3 | pass |
| sg13g2_dfrbp_2 | 801.9 | 381.8 | fixed | setup rise | 305.66 | 305.21 | 0.453 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2176 | fixed | setup rise | 388.70 | 388.24 | 0.460 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2176 | fixed | hold rise | -262.14 | -262.43 | 0.296 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 2176 | fixed | setup rise | -18.90 | -19.10 | 0.206 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | setup rise | 617.59 | 617.77 | 0.188 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | hold rise | -216.84 | -217.06 | 0.223 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | hold fall | -240.69 | -240.39 | 0.297 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 122.6 | worst cell, 2.29 ps by second differences | setup rise | 311.22 | 311.37 | 0.152 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 52.35 | fixed | setup fall | 153.81 | 154.27 | 0.462 | 3 | pass |
| sg13g2_dfrbp_2 | 801.9 | 470.1 | fixed | setup fall | 275.63 | 275.47 | 0.159 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2342 | fixed | setup fall | 340.26 | 340.49 | 0.228 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2342 | fixed | hold fall | -165.62 | -165.94 | 0.320 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 2342 | fixed | setup fall | -177.95 | -177.67 | 0.278 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 52.35 | fixed | setup fall | 650.20 | 650.08 | 0.118 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 1602 | worst cell, 2.60 ps by second differences | setup fall | 81.10 | 80.94 | 0.161 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 32.6 | fixed | hold rise | -21.30 | -22.00 | 0.705 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 32.6 | fixed | hold fall | -20.78 | -20.89 | 0.116 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 505.9 | fixed | hold rise | -119.55 | -120.98 | 1.427 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 2176 | fixed | hold rise | 103.90 | 104.22 | 0.321 | 3 | pass |
| sg13g2_dfrbp_2 | 867.9 | 590.2 | worst cell, 1.89 ps by second differences | hold rise | -151.67 | -153.33 | 1.661 | 3 | pass |
| sg13g2_dfrbp_2 | 590.2 | 505.9 | fixed | hold fall | -61.36 | -61.47 | 0.114 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 2342 | fixed | hold fall | 268.77 | 268.82 | 0.053 | 3 | pass |
| sg13g2_dfrbp_2 | 753.3 | 81.8 | worst cell, 2.64 ps by second differences | hold fall | -149.53 | -149.60 | 0.073 | 3 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | setup rise | 132.79 | 132.79 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | setup fall | 138.43 | 138.43 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | hold rise | -13.89 | -13.88 | 0.005 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | hold fall | -11.62 | -11.62 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 46.6 | first row, unseeded | setup rise | 120.55 | 120.37 | 0.180 | 0.1 | listed miss |
| sg13g2_dfrbp_2 | 18.6 | 46.6 | first row, unseeded | hold rise | -3.74 | -3.74 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 46.6 | first row, unseeded | hold fall | -0.65 | -0.65 | 0.003 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 86.1 | first row, unseeded | setup rise | 108.79 | 108.79 | 0.005 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 86.1 | first row, unseeded | setup fall | 106.85 | 106.85 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 86.1 | first row, unseeded | hold rise | 9.18 | 9.18 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 117 | first row, unseeded | hold rise | 15.14 | 15.14 | 0.003 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 117 | first row, unseeded | hold fall | 25.61 | 25.64 | 0.032 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 159 | first row, unseeded | setup rise | 94.96 | 94.95 | 0.016 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 159 | first row, unseeded | setup fall | 78.14 | 78.14 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 159 | first row, unseeded | hold rise | 19.68 | 19.65 | 0.040 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | setup rise | 87.12 | 87.10 | 0.020 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | setup fall | 59.89 | 59.89 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | hold rise | 22.30 | 22.34 | 0.036 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | hold fall | 54.53 | 54.56 | 0.036 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | setup rise | 78.26 | 78.23 | 0.029 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | setup fall | 38.73 | 38.73 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | hold rise | 25.31 | 25.31 | 0.003 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | hold fall | 72.88 | 72.90 | 0.022 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 398.6 | first row, unseeded | setup fall | 14.36 | 14.36 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 398.6 | first row, unseeded | hold rise | 30.36 | 30.36 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 398.6 | first row, unseeded | hold fall | 94.01 | 94.05 | 0.042 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 470.1 | first row, unseeded | setup rise | 61.44 | 61.43 | 0.004 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 470.1 | first row, unseeded | hold rise | 34.02 | 34.01 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 470.1 | first row, unseeded | hold fall | 106.56 | 106.59 | 0.025 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 541.6 | first row, unseeded | setup fall | -13.43 | -13.43 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 541.6 | first row, unseeded | hold rise | 37.76 | 37.80 | 0.033 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 541.6 | first row, unseeded | hold fall | 118.03 | 118.00 | 0.023 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 638.8 | first row, unseeded | hold rise | 43.12 | 43.12 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 638.8 | first row, unseeded | hold fall | 132.16 | 132.20 | 0.045 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | setup rise | 39.69 | 39.68 | 0.004 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | setup fall | -45.08 | -45.08 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | hold rise | 48.36 | 48.31 | 0.048 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | hold fall | 145.09 | 145.05 | 0.038 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 867.8 | first row, unseeded | hold rise | 55.54 | 55.52 | 0.026 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 867.8 | first row, unseeded | hold fall | 160.81 | 160.86 | 0.047 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 999.8 | first row, unseeded | setup rise | 20.54 | 20.54 | 0.006 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 999.8 | first row, unseeded | setup fall | -81.16 | -81.16 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 999.8 | first row, unseeded | hold rise | 62.56 | 62.61 | 0.050 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1179 | first row, unseeded | hold rise | 71.89 | 71.90 | 0.014 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1179 | first row, unseeded | hold fall | 193.21 | 193.19 | 0.014 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1358 | first row, unseeded | setup rise | -2.60 | -2.61 | 0.007 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1358 | first row, unseeded | setup fall | -122.05 | -122.05 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1358 | first row, unseeded | hold rise | 80.84 | 80.84 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1602 | first row, unseeded | hold rise | 92.39 | 92.42 | 0.027 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1602 | first row, unseeded | hold fall | 229.91 | 229.92 | 0.012 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1846 | first row, unseeded | setup rise | -30.19 | -30.18 | 0.017 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1846 | first row, unseeded | setup fall | -168.46 | -168.46 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1846 | first row, unseeded | hold rise | 103.41 | 103.44 | 0.034 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2176 | first row, unseeded | setup fall | -195.79 | -195.79 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2176 | first row, unseeded | hold fall | 272.32 | 272.30 | 0.015 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | setup rise | -62.69 | -62.56 | 0.125 | 0.1 | listed miss |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | setup fall | -220.90 | -220.90 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | hold rise | 130.79 | 130.75 | 0.041 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | hold fall | 294.23 | 294.23 | 0.000 | 0.1 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 18.6 | -13.89 | 18.6 | 206.621 | 2507 | 206.600 | 0.021 | 0.02 | listed miss |

### aged_5y

Worst gate error 1.28 ps. Worst first-row difference 0.061 ps.

Listed misses:

- sg13g2_dfrbp_2 aged_5y hold rise long-hold reference at clock 18.6 ps: T_CQ 214.007 ps at D 18.6 ps against 213.472 ps at D 2507 ps, 0.535 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 88.8 | 32.6 | fixed | setup rise | 188.20 | 187.69 | 0.510 | 3 | pass |
| sg13g2_dfrbp_2 | 801.9 | 381.8 | fixed | setup rise | 383.11 | 382.58 | 0.531 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2176 | fixed | setup rise | 556.63 | 556.17 | 0.463 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2176 | fixed | hold rise | -370.55 | -371.83 | 1.275 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 2176 | fixed | setup rise | 24.05 | 23.72 | 0.329 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | setup rise | 787.98 | 788.25 | 0.268 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | hold rise | -292.57 | -293.33 | 0.757 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 32.6 | fixed | hold fall | -28.18 | -27.92 | 0.264 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 122.6 | worst cell, 2.32 ps by second differences | setup rise | 375.81 | 375.97 | 0.161 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 52.35 | fixed | setup fall | 150.70 | 151.50 | 0.791 | 3 | pass |
| sg13g2_dfrbp_2 | 801.9 | 470.1 | fixed | setup fall | 246.23 | 246.10 | 0.129 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2342 | fixed | setup fall | 232.39 | 232.79 | 0.406 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 2342 | fixed | hold fall | -19.71 | -20.18 | 0.477 | 3 | pass |
| sg13g2_dfrbp_2 | 88.8 | 2342 | fixed | setup fall | -202.75 | -202.06 | 0.685 | 3 | pass |
| sg13g2_dfrbp_2 | 2342 | 52.35 | fixed | setup fall | 561.99 | 562.11 | 0.117 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 1602 | worst cell, 2.75 ps by second differences | setup fall | 45.92 | 45.74 | 0.180 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 32.6 | fixed | hold rise | -26.12 | -26.61 | 0.498 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 32.6 | fixed | hold fall | -14.65 | -14.94 | 0.291 | 3 | pass |
| sg13g2_dfrbp_2 | 638.8 | 505.9 | fixed | hold rise | -146.50 | -147.19 | 0.686 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 2176 | fixed | hold rise | 83.81 | 84.14 | 0.330 | 3 | pass |
| sg13g2_dfrbp_2 | 590.2 | 505.9 | fixed | hold fall | -22.23 | -22.46 | 0.233 | 3 | pass |
| sg13g2_dfrbp_2 | 52.35 | 2342 | fixed | hold fall | 298.73 | 298.64 | 0.095 | 3 | pass |
| sg13g2_dfrbp_2 | 470.1 | 81.8 | worst cell, 2.72 ps by second differences | hold fall | -77.78 | -77.81 | 0.028 | 3 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | setup rise | 164.04 | 164.04 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | setup fall | 136.82 | 136.82 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | hold rise | -17.92 | -17.88 | 0.037 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 18.6 | first row, unseeded | hold fall | -6.66 | -6.66 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 46.6 | first row, unseeded | setup rise | 151.67 | 151.67 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 46.6 | first row, unseeded | hold rise | -7.33 | -7.33 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 46.6 | first row, unseeded | hold fall | 4.81 | 4.78 | 0.026 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 86.1 | first row, unseeded | setup rise | 138.88 | 138.88 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 86.1 | first row, unseeded | setup fall | 104.51 | 104.51 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 86.1 | first row, unseeded | hold rise | 6.53 | 6.50 | 0.030 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 117 | first row, unseeded | hold rise | 13.85 | 13.87 | 0.012 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 117 | first row, unseeded | hold fall | 32.44 | 32.44 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 159 | first row, unseeded | setup rise | 124.60 | 124.60 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 159 | first row, unseeded | setup fall | 73.75 | 73.75 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 159 | first row, unseeded | hold rise | 19.98 | 19.99 | 0.011 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | setup rise | 116.71 | 116.71 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | setup fall | 54.04 | 54.04 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | hold rise | 23.93 | 23.98 | 0.047 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 216 | first row, unseeded | hold fall | 63.75 | 63.79 | 0.043 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | setup rise | 108.35 | 108.35 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | setup fall | 31.23 | 31.23 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | hold rise | 25.60 | 25.60 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 293.4 | first row, unseeded | hold fall | 83.70 | 83.74 | 0.037 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 398.6 | first row, unseeded | setup fall | 5.10 | 5.10 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 398.6 | first row, unseeded | hold rise | 27.04 | 27.00 | 0.036 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 398.6 | first row, unseeded | hold fall | 106.86 | 106.89 | 0.025 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 470.1 | first row, unseeded | setup rise | 93.11 | 93.11 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 470.1 | first row, unseeded | hold rise | 28.81 | 28.78 | 0.031 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 470.1 | first row, unseeded | hold fall | 120.66 | 120.70 | 0.041 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 541.6 | first row, unseeded | setup fall | -24.69 | -24.69 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 541.6 | first row, unseeded | hold rise | 31.12 | 31.13 | 0.016 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 541.6 | first row, unseeded | hold fall | 133.21 | 133.26 | 0.050 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 638.8 | first row, unseeded | hold rise | 34.88 | 34.85 | 0.026 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 638.8 | first row, unseeded | hold fall | 148.84 | 148.78 | 0.051 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | setup rise | 73.74 | 73.74 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | setup fall | -58.85 | -58.85 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | hold rise | 38.89 | 38.89 | 0.002 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 735.9 | first row, unseeded | hold fall | 162.81 | 162.85 | 0.041 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 867.8 | first row, unseeded | hold rise | 44.53 | 44.55 | 0.014 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 867.8 | first row, unseeded | hold fall | 180.26 | 180.21 | 0.041 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 999.8 | first row, unseeded | setup rise | 56.38 | 56.38 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 999.8 | first row, unseeded | setup fall | -97.58 | -97.58 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 999.8 | first row, unseeded | hold rise | 50.38 | 50.38 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1179 | first row, unseeded | hold rise | 58.22 | 58.21 | 0.012 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1179 | first row, unseeded | hold fall | 215.41 | 215.47 | 0.061 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1358 | first row, unseeded | setup rise | 35.19 | 35.19 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1358 | first row, unseeded | setup fall | -141.12 | -141.12 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1358 | first row, unseeded | hold rise | 66.02 | 66.02 | 0.001 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1602 | first row, unseeded | hold rise | 76.09 | 76.09 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1602 | first row, unseeded | hold fall | 255.33 | 255.33 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1846 | first row, unseeded | setup rise | 9.81 | 9.81 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1846 | first row, unseeded | setup fall | -190.05 | -190.05 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 1846 | first row, unseeded | hold rise | 85.77 | 85.77 | 0.003 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2176 | first row, unseeded | setup fall | -218.79 | -218.79 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2176 | first row, unseeded | hold fall | 301.20 | 301.22 | 0.021 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | setup rise | -20.27 | -20.27 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | setup fall | -245.03 | -245.03 | 0.000 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | hold rise | 109.81 | 109.84 | 0.031 | 0.1 | pass |
| sg13g2_dfrbp_2 | 18.6 | 2507 | first row, unseeded | hold fall | 324.96 | 324.99 | 0.029 | 0.1 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 18.6 | -17.92 | 18.6 | 214.007 | 2507 | 213.472 | 0.535 | 0.02 | listed miss |

### aged_10y

No library: no cell of the run works at this age (build/char records).

## sg13g2_dfrbpq_1

Made by `make lib` build 20261225T015946Z-dc3727d: `twilight checks constraint-gate --corners tt aged_1y aged_5y aged_10y --cells sg13g2_dfrbpq_1`, from build/lib/CORNER and fresh ngspice searches in build/runs/CELL/CORNER/constraint_gate.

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

Worst gate error 1.37 ps. Worst first-row difference 0.150 ps.

Listed misses:

- sg13g2_dfrbpq_1 aged_1y setup rise at D 18.6 ps and clock 46.6 ps: 118.717 ps seeded against 118.567 ps unseeded, 0.150 ps against 0.1 ps
- sg13g2_dfrbpq_1 aged_1y hold rise long-hold reference at clock 18.6 ps: T_CQ 155.813 ps at D 18.6 ps against 155.781 ps at D 2507 ps, 0.032 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 88.8 | 32.6 | fixed | setup rise | 153.65 | 153.18 | 0.470 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 381.8 | fixed | setup rise | 302.06 | 301.52 | 0.535 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2176 | fixed | setup rise | 379.58 | 379.01 | 0.563 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 2176 | fixed | setup rise | -21.21 | -21.45 | 0.238 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | setup rise | 608.11 | 608.46 | 0.347 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | hold rise | -248.01 | -248.32 | 0.311 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | hold fall | -209.78 | -209.34 | 0.445 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 122.6 | worst cell, 2.26 ps by second differences | setup rise | 308.32 | 308.49 | 0.168 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 52.35 | fixed | setup fall | 150.22 | 150.66 | 0.442 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 470.1 | fixed | setup fall | 271.64 | 271.49 | 0.153 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | setup fall | 334.78 | 335.11 | 0.331 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | hold rise | -272.08 | -272.37 | 0.290 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | hold fall | -127.88 | -128.10 | 0.218 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 2342 | fixed | setup fall | -181.57 | -181.30 | 0.261 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 52.35 | fixed | setup fall | 644.42 | 644.18 | 0.232 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 1602 | worst cell, 2.57 ps by second differences | setup fall | 77.08 | 76.92 | 0.160 | 3 | pass |
| sg13g2_dfrbpq_1 | 67.8 | 32.6 | fixed | hold rise | -36.00 | -37.14 | 1.147 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 434.4 | fixed | hold rise | -170.31 | -171.09 | 0.783 | 3 | pass |
| sg13g2_dfrbpq_1 | 67.8 | 2342 | fixed | hold rise | 96.94 | 96.71 | 0.234 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 1023 | worst cell, 2.87 ps by second differences | hold rise | -320.43 | -321.80 | 1.371 | 3 | pass |
| sg13g2_dfrbpq_1 | 52.35 | 32.6 | fixed | hold fall | -17.66 | -17.86 | 0.200 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 470.1 | fixed | hold fall | -71.41 | -72.02 | 0.611 | 3 | pass |
| sg13g2_dfrbpq_1 | 52.35 | 2342 | fixed | hold fall | 279.93 | 279.95 | 0.019 | 3 | pass |
| sg13g2_dfrbpq_1 | 470.1 | 81.8 | worst cell, 2.29 ps by second differences | hold fall | -103.24 | -103.49 | 0.254 | 3 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | setup rise | 130.94 | 130.95 | 0.007 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | setup fall | 134.94 | 134.94 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | hold rise | -22.86 | -22.88 | 0.024 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | hold fall | -8.70 | -8.70 | 0.001 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 46.6 | first row, unseeded | setup rise | 118.72 | 118.57 | 0.150 | 0.1 | listed miss |
| sg13g2_dfrbpq_1 | 18.6 | 46.6 | first row, unseeded | hold rise | -14.64 | -14.64 | 0.002 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 46.6 | first row, unseeded | hold fall | 2.05 | 2.03 | 0.015 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 86.1 | first row, unseeded | setup rise | 107.06 | 107.02 | 0.044 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 86.1 | first row, unseeded | setup fall | 103.13 | 103.13 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 86.1 | first row, unseeded | hold rise | -4.89 | -4.89 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 117 | first row, unseeded | hold rise | -1.62 | -1.71 | 0.088 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 117 | first row, unseeded | hold fall | 27.56 | 27.52 | 0.034 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | setup rise | 93.23 | 93.21 | 0.020 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | setup fall | 74.31 | 74.31 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | hold rise | 0.74 | 0.79 | 0.053 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | hold fall | 40.50 | 40.54 | 0.040 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | setup rise | 85.34 | 85.32 | 0.021 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | setup fall | 56.10 | 56.10 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | hold rise | 4.59 | 4.66 | 0.066 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | hold fall | 56.11 | 56.06 | 0.049 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | setup rise | 76.37 | 76.32 | 0.053 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | setup fall | 34.90 | 34.90 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | hold rise | 9.92 | 9.92 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | hold fall | 74.34 | 74.34 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 398.6 | first row, unseeded | setup fall | 10.60 | 10.60 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 398.6 | first row, unseeded | hold rise | 16.94 | 16.86 | 0.078 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 398.6 | first row, unseeded | hold fall | 95.31 | 95.33 | 0.026 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 470.1 | first row, unseeded | setup rise | 59.32 | 59.29 | 0.025 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 470.1 | first row, unseeded | hold rise | 21.61 | 21.62 | 0.007 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 541.6 | first row, unseeded | setup fall | -17.10 | -17.10 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 541.6 | first row, unseeded | hold fall | 119.43 | 119.44 | 0.004 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 638.8 | first row, unseeded | hold rise | 32.41 | 32.45 | 0.048 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 638.8 | first row, unseeded | hold fall | 133.78 | 133.78 | 0.008 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | setup rise | 37.73 | 37.70 | 0.030 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | setup fall | -48.64 | -48.64 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | hold rise | 38.42 | 38.38 | 0.047 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | hold fall | 146.86 | 146.88 | 0.025 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 867.8 | first row, unseeded | hold rise | 46.23 | 46.24 | 0.015 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 867.8 | first row, unseeded | hold fall | 163.33 | 163.31 | 0.015 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 999.8 | first row, unseeded | setup rise | 19.03 | 19.03 | 0.003 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 999.8 | first row, unseeded | setup fall | -84.68 | -84.68 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1179 | first row, unseeded | hold rise | 63.36 | 63.39 | 0.033 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1179 | first row, unseeded | hold fall | 197.25 | 197.21 | 0.036 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1358 | first row, unseeded | setup rise | -3.47 | -3.56 | 0.087 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1358 | first row, unseeded | setup fall | -125.55 | -125.55 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1358 | first row, unseeded | hold rise | 72.50 | 72.52 | 0.022 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1602 | first row, unseeded | hold rise | 84.26 | 84.28 | 0.026 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1602 | first row, unseeded | hold fall | 236.66 | 236.65 | 0.004 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1846 | first row, unseeded | setup rise | -31.29 | -31.26 | 0.030 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1846 | first row, unseeded | setup fall | -172.01 | -172.01 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2176 | first row, unseeded | setup fall | -199.41 | -199.41 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2176 | first row, unseeded | hold rise | 109.39 | 109.44 | 0.044 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2176 | first row, unseeded | hold fall | 282.51 | 282.51 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | setup rise | -65.89 | -65.87 | 0.017 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | setup fall | -224.50 | -224.50 | 0.001 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | hold rise | 122.62 | 122.71 | 0.088 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | hold fall | 306.23 | 306.23 | 0.000 | 0.1 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 18.6 | -22.86 | 18.6 | 155.813 | 2507 | 155.781 | 0.032 | 0.02 | listed miss |

### aged_5y

Worst gate error 2.29 ps. Worst first-row difference 0.086 ps.

Listed misses:

- sg13g2_dfrbpq_1 aged_5y hold rise long-hold reference at clock 18.6 ps: T_CQ 161.632 ps at D 18.6 ps against 161.319 ps at D 2507 ps, 0.313 ps against 0.02 ps

| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 88.8 | 32.6 | fixed | setup rise | 184.66 | 184.04 | 0.622 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 381.8 | fixed | setup rise | 376.83 | 376.48 | 0.348 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2176 | fixed | setup rise | 543.66 | 543.02 | 0.639 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 2176 | fixed | setup rise | 25.89 | 26.16 | 0.272 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | setup rise | 772.22 | 772.38 | 0.158 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | hold rise | -324.77 | -325.24 | 0.471 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 32.6 | fixed | hold fall | -1.55 | -0.89 | 0.653 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 122.6 | worst cell, 2.39 ps by second differences | setup rise | 370.80 | 370.92 | 0.116 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 52.35 | fixed | setup fall | 147.42 | 148.17 | 0.751 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 470.1 | fixed | setup fall | 242.74 | 242.60 | 0.140 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | setup fall | 227.56 | 227.93 | 0.370 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | hold rise | -389.15 | -389.68 | 0.528 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 2342 | fixed | hold fall | 29.45 | 29.13 | 0.317 | 3 | pass |
| sg13g2_dfrbpq_1 | 88.8 | 2342 | fixed | setup fall | -206.34 | -205.65 | 0.686 | 3 | pass |
| sg13g2_dfrbpq_1 | 2342 | 52.35 | fixed | setup fall | 554.46 | 554.42 | 0.032 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 1602 | worst cell, 2.73 ps by second differences | setup fall | 42.11 | 41.94 | 0.176 | 3 | pass |
| sg13g2_dfrbpq_1 | 67.8 | 32.6 | fixed | hold rise | -39.84 | -40.52 | 0.679 | 3 | pass |
| sg13g2_dfrbpq_1 | 801.9 | 434.4 | fixed | hold rise | -202.38 | -202.78 | 0.401 | 3 | pass |
| sg13g2_dfrbpq_1 | 67.8 | 2342 | fixed | hold rise | 75.15 | 75.12 | 0.037 | 3 | pass |
| sg13g2_dfrbpq_1 | 2011 | 1023 | worst cell, 2.81 ps by second differences | hold rise | -376.97 | -379.25 | 2.287 | 3 | pass |
| sg13g2_dfrbpq_1 | 52.35 | 32.6 | fixed | hold fall | -12.71 | -13.03 | 0.319 | 3 | pass |
| sg13g2_dfrbpq_1 | 638.8 | 470.1 | fixed | hold fall | -31.80 | -32.74 | 0.934 | 3 | pass |
| sg13g2_dfrbpq_1 | 52.35 | 2342 | fixed | hold fall | 310.44 | 310.38 | 0.062 | 3 | pass |
| sg13g2_dfrbpq_1 | 346 | 81.8 | worst cell, 2.31 ps by second differences | hold fall | -60.47 | -60.51 | 0.043 | 3 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | setup rise | 160.55 | 160.55 | 0.001 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | setup fall | 133.69 | 133.69 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | hold rise | -25.07 | -25.08 | 0.011 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 18.6 | first row, unseeded | hold fall | -5.01 | -4.96 | 0.047 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 46.6 | first row, unseeded | setup rise | 148.09 | 148.09 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 46.6 | first row, unseeded | hold rise | -16.43 | -16.42 | 0.007 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 46.6 | first row, unseeded | hold fall | 6.24 | 6.22 | 0.023 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 86.1 | first row, unseeded | setup rise | 135.36 | 135.36 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 86.1 | first row, unseeded | setup fall | 101.12 | 101.12 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 86.1 | first row, unseeded | hold rise | -4.79 | -4.80 | 0.011 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 117 | first row, unseeded | hold rise | 0.33 | 0.35 | 0.020 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 117 | first row, unseeded | hold fall | 33.22 | 33.27 | 0.043 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | setup rise | 120.94 | 120.94 | 0.001 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | setup fall | 70.32 | 70.32 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | hold rise | 2.86 | 2.85 | 0.003 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 159 | first row, unseeded | hold fall | 47.35 | 47.38 | 0.037 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | setup rise | 112.92 | 112.92 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | setup fall | 50.64 | 50.64 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | hold rise | 4.00 | 3.96 | 0.041 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 216 | first row, unseeded | hold fall | 64.15 | 64.15 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | setup rise | 104.41 | 104.41 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | setup fall | 27.91 | 27.91 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | hold rise | 6.26 | 6.28 | 0.017 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 293.4 | first row, unseeded | hold fall | 83.89 | 83.92 | 0.033 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 398.6 | first row, unseeded | setup fall | 1.89 | 1.89 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 398.6 | first row, unseeded | hold rise | 10.95 | 10.94 | 0.005 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 398.6 | first row, unseeded | hold fall | 106.91 | 106.91 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 470.1 | first row, unseeded | setup rise | 88.91 | 88.91 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 470.1 | first row, unseeded | hold rise | 14.36 | 14.36 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 541.6 | first row, unseeded | setup fall | -27.88 | -27.88 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 541.6 | first row, unseeded | hold fall | 133.28 | 133.34 | 0.063 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 638.8 | first row, unseeded | hold rise | 22.93 | 22.85 | 0.086 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 638.8 | first row, unseeded | hold fall | 149.03 | 149.06 | 0.030 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | setup rise | 69.80 | 69.80 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | setup fall | -61.98 | -61.98 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | hold rise | 27.76 | 27.79 | 0.026 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 735.9 | first row, unseeded | hold fall | 163.54 | 163.50 | 0.042 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 867.8 | first row, unseeded | hold rise | 34.41 | 34.41 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 867.8 | first row, unseeded | hold fall | 181.42 | 181.45 | 0.031 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 999.8 | first row, unseeded | setup rise | 53.41 | 53.41 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 999.8 | first row, unseeded | setup fall | -100.73 | -100.73 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1179 | first row, unseeded | hold rise | 49.17 | 49.15 | 0.020 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1179 | first row, unseeded | hold fall | 218.65 | 218.68 | 0.021 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1358 | first row, unseeded | setup rise | 33.97 | 33.97 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1358 | first row, unseeded | setup fall | -144.33 | -144.33 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1358 | first row, unseeded | hold rise | 57.16 | 57.13 | 0.029 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1602 | first row, unseeded | hold rise | 67.45 | 67.45 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1602 | first row, unseeded | hold fall | 261.79 | 261.79 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1846 | first row, unseeded | setup rise | 11.02 | 11.02 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 1846 | first row, unseeded | setup fall | -193.50 | -193.50 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2176 | first row, unseeded | setup fall | -222.32 | -222.32 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2176 | first row, unseeded | hold rise | 89.61 | 89.59 | 0.016 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2176 | first row, unseeded | hold fall | 311.88 | 311.87 | 0.015 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | setup rise | -17.59 | -17.59 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | setup fall | -248.66 | -248.66 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | hold rise | 101.35 | 101.35 | 0.000 | 0.1 | pass |
| sg13g2_dfrbpq_1 | 18.6 | 2507 | first row, unseeded | hold fall | 337.81 | 337.81 | 0.003 | 0.1 | pass |

Long-hold reference of hold rise against D's slew:

| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | difference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 18.6 | -25.07 | 18.6 | 161.632 | 2507 | 161.319 | 0.313 | 0.02 | listed miss |

### aged_10y

No library: no cell of the run works at this age (build/char records).
