<!-- twilight checks output-loading: a section a cell, each made by the run it names -->

# Loading the other output

Each output of a two-output cell was run at the table load with every other output unloaded (open, the main library), at the table load (equal) and at the largest table load (largest). Per table: speeds is the largest drop of the least value over the edges from open, which the fastest twin takes; slows is the largest rise of the largest value over open, which the main library leaves out; over equal is the largest drop of the largest value from open to equal, which is how far the main table lies above a run that loads every output equally, as sign-off's direct runs do. Percent is of the open value. Outside is how far the equal-load value lies beyond the open and largest-load values, worst entry.

Each cell has its own section, which names the characterisation records it was read from and the run.

## sg13g2_dfrbp_1

Made by `make lib` build 20261225T121317Z-8a5d0c6: `twilight checks output-loading --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 --corners tt aged_1y aged_5y aged_10y`, from the characterisation records in build/char, written by `twilight characterise`, the characterise stage of `make lib`.

| cell | corner | pin | table | speeds | at | slows | at | over equal | at | outside (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | Q | cell_rise | 5.79 % (10.5 ps) | 18.6 ps, 1 fF, largest | none |  | 4.10 % (8.8 ps) | 18.6 ps, 12 fF, equal | 0.00 |
| sg13g2_dfrbp_1 | tt | Q | rise_transition | 6.97 % (1.3 ps) | 329.4 ps, 1 fF, largest | 4.63 % (0.9 ps) | 2507.4 ps, 1 fF, equal | 0.12 % (0.1 ps) | 640.8 ps, 12 fF, equal | 0.91 |
| sg13g2_dfrbp_1 | tt | Q | cell_fall | 3.57 % (5.7 ps) | 18.6 ps, 1 fF, largest | none |  | 2.61 % (4.9 ps) | 18.6 ps, 12 fF, equal | 0.00 |
| sg13g2_dfrbp_1 | tt | Q | fall_transition | 4.22 % (0.6 ps) | 1263 ps, 1 fF, largest | 1.88 % (0.3 ps) | 640.8 ps, 1 fF, equal | 0.21 % (0.1 ps) | 1263 ps, 12 fF, equal | 0.28 |
| sg13g2_dfrbp_1 | tt | Q_N | cell_rise | 0.10 % (0.1 ps) | 18.6 ps, 1 fF, largest | 0.23 % (0.4 ps) | 18.6 ps, 12 fF, equal | 0.00 % (0.0 ps) | 18.6 ps, 1 fF, equal | 0.02 |
| sg13g2_dfrbp_1 | tt | Q_N | rise_transition | 0.43 % (0.1 ps) | 18.6 ps, 1 fF, largest | 1.16 % (0.5 ps) | 96.6 ps, 6 fF, largest | 0.24 % (0.4 ps) | 2507.4 ps, 39 fF, equal | 0.09 |
| sg13g2_dfrbp_1 | tt | Q_N | cell_fall | 0.10 % (0.1 ps) | 18.6 ps, 1 fF, largest | 0.41 % (0.8 ps) | 18.6 ps, 12 fF, largest | 0.00 % (0.0 ps) | 18.6 ps, 1 fF, equal | 0.02 |
| sg13g2_dfrbp_1 | tt | Q_N | fall_transition | 0.46 % (0.7 ps) | 2507.4 ps, 39 fF, largest | 1.78 % (1.1 ps) | 2507.4 ps, 6 fF, largest | 0.45 % (0.6 ps) | 2507.4 ps, 39 fF, equal | 0.08 |
| sg13g2_dfrbp_1 | aged_1y | Q | cell_rise | 5.78 % (11.5 ps) | 18.6 ps, 1 fF, largest | none |  | 4.11 % (9.7 ps) | 18.6 ps, 12 fF, equal | 0.00 |
| sg13g2_dfrbp_1 | aged_1y | Q | rise_transition | 6.38 % (1.2 ps) | 174 ps, 1 fF, largest | 4.57 % (0.9 ps) | 2507.4 ps, 1 fF, equal | 0.06 % (0.0 ps) | 174 ps, 12 fF, equal | 0.93 |
| sg13g2_dfrbp_1 | aged_1y | Q | cell_fall | 3.66 % (6.5 ps) | 18.6 ps, 1 fF, largest | none |  | 2.67 % (5.6 ps) | 18.6 ps, 12 fF, equal | 0.00 |
| sg13g2_dfrbp_1 | aged_1y | Q | fall_transition | 3.99 % (0.6 ps) | 329.4 ps, 1 fF, largest | 1.90 % (0.3 ps) | 640.8 ps, 1 fF, equal | 0.20 % (0.1 ps) | 2507.4 ps, 12 fF, equal | 0.30 |
| sg13g2_dfrbp_1 | aged_1y | Q_N | cell_rise | 0.10 % (0.2 ps) | 18.6 ps, 6 fF, largest | 0.23 % (0.4 ps) | 18.6 ps, 12 fF, largest | 0.01 % (0.0 ps) | 18.6 ps, 6 fF, equal | 0.02 |
| sg13g2_dfrbp_1 | aged_1y | Q_N | rise_transition | 0.41 % (0.1 ps) | 96.6 ps, 1 fF, largest | 1.19 % (0.6 ps) | 329.4 ps, 6 fF, largest | 0.25 % (0.4 ps) | 640.8 ps, 39 fF, equal | 0.10 |
| sg13g2_dfrbp_1 | aged_1y | Q_N | cell_fall | 0.09 % (0.1 ps) | 18.6 ps, 1 fF, largest | 0.40 % (0.8 ps) | 18.6 ps, 12 fF, largest | 0.00 % (0.0 ps) | 18.6 ps, 1 fF, equal | 0.04 |
| sg13g2_dfrbp_1 | aged_1y | Q_N | fall_transition | 0.44 % (0.5 ps) | 2507.4 ps, 23.4 fF, equal | 1.82 % (1.1 ps) | 2507.4 ps, 6 fF, largest | 0.44 % (0.5 ps) | 2507.4 ps, 23.4 fF, equal | 0.08 |
| sg13g2_dfrbp_1 | aged_5y | Q | cell_rise | 6.30 % (13.0 ps) | 18.6 ps, 1 fF, largest | none |  | 4.41 % (10.8 ps) | 18.6 ps, 12 fF, equal | 0.00 |
| sg13g2_dfrbp_1 | aged_5y | Q | rise_transition | 8.15 % (1.7 ps) | 174 ps, 1 fF, largest | 4.97 % (1.1 ps) | 2507.4 ps, 1 fF, equal | 0.17 % (0.1 ps) | 18.6 ps, 12 fF, equal | 1.12 |
| sg13g2_dfrbp_1 | aged_5y | Q | cell_fall | 3.99 % (7.3 ps) | 18.6 ps, 1 fF, largest | none |  | 2.82 % (6.1 ps) | 18.6 ps, 12 fF, equal | 0.00 |
| sg13g2_dfrbp_1 | aged_5y | Q | fall_transition | 4.60 % (0.8 ps) | 329.4 ps, 1 fF, largest | 1.84 % (0.3 ps) | 2507.4 ps, 1 fF, equal | 0.29 % (0.2 ps) | 2507.4 ps, 12 fF, equal | 0.31 |
| sg13g2_dfrbp_1 | aged_5y | Q_N | cell_rise | 0.26 % (0.4 ps) | 18.6 ps, 6 fF, largest | 0.24 % (0.5 ps) | 18.6 ps, 12 fF, equal | 0.01 % (0.0 ps) | 18.6 ps, 6 fF, equal | 0.28 |
| sg13g2_dfrbp_1 | aged_5y | Q_N | rise_transition | 0.87 % (0.2 ps) | 18.6 ps, 1 fF, largest | 1.27 % (0.7 ps) | 2507.4 ps, 6 fF, largest | 0.25 % (0.5 ps) | 2507.4 ps, 39 fF, equal | 0.12 |
| sg13g2_dfrbp_1 | aged_5y | Q_N | cell_fall | 0.34 % (0.5 ps) | 18.6 ps, 1 fF, largest | 0.44 % (1.0 ps) | 18.6 ps, 12 fF, largest | 0.00 % (0.0 ps) | 18.6 ps, 1 fF, equal | 0.03 |
| sg13g2_dfrbp_1 | aged_5y | Q_N | fall_transition | 0.66 % (0.2 ps) | 18.6 ps, 1 fF, largest | 2.02 % (1.4 ps) | 2507.4 ps, 6 fF, largest | 0.48 % (0.6 ps) | 2507.4 ps, 23.4 fF, equal | 0.12 |

sg13g2_dfrbp_1 at aged_10y does not work: build/runs/sg13g2_dfrbp_1/aged_10y/clock_to_output/slew0/load0_0.txt: Q crosses 0.6 V 13 times, expected 3

## sg13g2_dfrbp_2

Made by `make lib` build 20261225T121317Z-8a5d0c6: `twilight checks output-loading --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 --corners tt aged_1y aged_5y aged_10y`, from the characterisation records in build/char, written by `twilight characterise`, the characterise stage of `make lib`.

| cell | corner | pin | table | speeds | at | slows | at | over equal | at | outside (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | tt | Q | cell_rise | 9.53 % (21.1 ps) | 18.6 ps, 1 fF, largest | none |  | 6.28 % (17.7 ps) | 18.6 ps, 39 fF, equal | 0.00 |
| sg13g2_dfrbp_2 | tt | Q | rise_transition | 4.45 % (0.9 ps) | 96.6 ps, 1 fF, largest | 8.78 % (2.5 ps) | 2507.4 ps, 6 fF, equal | none |  | 2.51 |
| sg13g2_dfrbp_2 | tt | Q | cell_fall | 6.54 % (12.3 ps) | 18.6 ps, 1 fF, largest | none |  | 4.40 % (10.6 ps) | 18.6 ps, 39 fF, equal | 0.00 |
| sg13g2_dfrbp_2 | tt | Q | fall_transition | 3.28 % (0.6 ps) | 2507.4 ps, 1 fF, largest | 4.22 % (1.0 ps) | 1263 ps, 6 fF, equal | none |  | 1.01 |
| sg13g2_dfrbp_2 | tt | Q_N | cell_rise | 0.10 % (0.2 ps) | 18.6 ps, 12 fF, largest | 0.27 % (0.5 ps) | 18.6 ps, 39 fF, equal | 0.02 % (0.0 ps) | 18.6 ps, 12 fF, equal | 0.10 |
| sg13g2_dfrbp_2 | tt | Q_N | rise_transition | 0.26 % (0.6 ps) | 96.6 ps, 108 fF, equal | 0.92 % (0.6 ps) | 1263 ps, 23.4 fF, largest | 0.26 % (0.6 ps) | 96.6 ps, 108 fF, equal | 0.09 |
| sg13g2_dfrbp_2 | tt | Q_N | cell_fall | 0.09 % (0.2 ps) | 18.6 ps, 12 fF, largest | 0.48 % (1.1 ps) | 18.6 ps, 39 fF, largest | 0.01 % (0.0 ps) | 18.6 ps, 12 fF, equal | 0.01 |
| sg13g2_dfrbp_2 | tt | Q_N | fall_transition | 0.53 % (1.0 ps) | 2507.4 ps, 108 fF, equal | 1.60 % (1.2 ps) | 640.8 ps, 23.4 fF, largest | 0.53 % (1.0 ps) | 2507.4 ps, 108 fF, equal | 0.10 |
| sg13g2_dfrbp_2 | aged_1y | Q | cell_rise | 9.43 % (23.0 ps) | 18.6 ps, 1 fF, largest | none |  | 6.24 % (19.2 ps) | 18.6 ps, 39 fF, equal | 0.00 |
| sg13g2_dfrbp_2 | aged_1y | Q | rise_transition | 4.08 % (0.9 ps) | 18.6 ps, 1 fF, largest | 8.73 % (2.6 ps) | 2507.4 ps, 6 fF, equal | none |  | 2.62 |
| sg13g2_dfrbp_2 | aged_1y | Q | cell_fall | 6.61 % (13.7 ps) | 18.6 ps, 1 fF, largest | none |  | 4.46 % (11.8 ps) | 18.6 ps, 39 fF, equal | 0.00 |
| sg13g2_dfrbp_2 | aged_1y | Q | fall_transition | 3.11 % (0.6 ps) | 2507.4 ps, 1 fF, largest | 4.24 % (1.1 ps) | 329.4 ps, 6 fF, equal | none |  | 1.09 |
| sg13g2_dfrbp_2 | aged_1y | Q_N | cell_rise | 0.09 % (0.2 ps) | 18.6 ps, 12 fF, largest | 0.27 % (0.6 ps) | 18.6 ps, 39 fF, largest | 0.02 % (0.0 ps) | 18.6 ps, 12 fF, equal | 0.10 |
| sg13g2_dfrbp_2 | aged_1y | Q_N | rise_transition | 0.26 % (0.6 ps) | 2507.4 ps, 108 fF, equal | 0.94 % (0.7 ps) | 640.8 ps, 23.4 fF, largest | 0.26 % (0.6 ps) | 2507.4 ps, 108 fF, equal | 0.10 |
| sg13g2_dfrbp_2 | aged_1y | Q_N | cell_fall | 0.08 % (0.2 ps) | 18.6 ps, 12 fF, largest | 0.48 % (1.2 ps) | 18.6 ps, 39 fF, largest | 0.01 % (0.0 ps) | 18.6 ps, 12 fF, equal | 0.02 |
| sg13g2_dfrbp_2 | aged_1y | Q_N | fall_transition | 0.53 % (1.1 ps) | 2507.4 ps, 108 fF, equal | 1.60 % (1.3 ps) | 1263 ps, 23.4 fF, largest | 0.53 % (1.1 ps) | 2507.4 ps, 108 fF, equal | 0.11 |
| sg13g2_dfrbp_2 | aged_5y | Q | cell_rise | 10.14 % (25.7 ps) | 18.6 ps, 1 fF, largest | none |  | 6.67 % (21.4 ps) | 18.6 ps, 39 fF, equal | 0.00 |
| sg13g2_dfrbp_2 | aged_5y | Q | rise_transition | 6.01 % (1.4 ps) | 18.6 ps, 1 fF, largest | 10.16 % (3.3 ps) | 2507.4 ps, 6 fF, equal | none |  | 3.27 |
| sg13g2_dfrbp_2 | aged_5y | Q | cell_fall | 7.11 % (15.3 ps) | 18.6 ps, 1 fF, largest | none |  | 4.71 % (12.9 ps) | 18.6 ps, 39 fF, equal | 0.00 |
| sg13g2_dfrbp_2 | aged_5y | Q | fall_transition | 3.90 % (0.7 ps) | 174 ps, 1 fF, largest | 4.57 % (1.2 ps) | 18.6 ps, 6 fF, equal | none |  | 1.23 |
| sg13g2_dfrbp_2 | aged_5y | Q_N | cell_rise | 0.27 % (0.5 ps) | 18.6 ps, 12 fF, largest | 0.28 % (0.6 ps) | 18.6 ps, 39 fF, equal | 0.02 % (0.0 ps) | 18.6 ps, 12 fF, equal | 0.23 |
| sg13g2_dfrbp_2 | aged_5y | Q_N | rise_transition | 0.61 % (0.2 ps) | 18.6 ps, 1 fF, largest | 0.99 % (0.8 ps) | 2507.4 ps, 23.4 fF, largest | 0.26 % (0.7 ps) | 640.8 ps, 108 fF, equal | 0.12 |
| sg13g2_dfrbp_2 | aged_5y | Q_N | cell_fall | 0.33 % (0.5 ps) | 18.6 ps, 1 fF, largest | 0.53 % (1.4 ps) | 18.6 ps, 39 fF, largest | 0.01 % (0.0 ps) | 18.6 ps, 12 fF, equal | 0.00 |
| sg13g2_dfrbp_2 | aged_5y | Q_N | fall_transition | 0.53 % (1.2 ps) | 2507.4 ps, 108 fF, equal | 1.76 % (1.5 ps) | 640.8 ps, 23.4 fF, largest | 0.53 % (1.2 ps) | 2507.4 ps, 108 fF, equal | 0.15 |

sg13g2_dfrbp_2 at aged_10y does not work: build/runs/sg13g2_dfrbp_2/aged_10y/clock_to_output/slew0/load0_0.txt: Q crosses 0.6 V 13 times, expected 3

## sg13g2_dfrbpq_1

Made by `make lib` build 20261225T121317Z-8a5d0c6: `twilight checks output-loading --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 --corners tt aged_1y aged_5y aged_10y`, from the characterisation records in build/char, written by `twilight characterise`, the characterise stage of `make lib`.

sg13g2_dfrbpq_1 has one output, so there is no other output to load and no other-output state to report. Its fastest twin comes from the same runs as its main table: the fastest of the captured edges of a clock arc, and of the two clock levels of a clear arc, where the main table takes the slowest.
