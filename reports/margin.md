<!-- twilight checks margin: a section a cell, each made by the run it names -->

# Aged tables against a flat margin

The clock-to-output delays (cell_rise, cell_fall) and the setup and hold times (rise_constraint, fall_constraint) of the fresh library are scaled by one factor with `twilight liberty scale` and held entry by entry against the aged library. Optimistic: the aged value lies above the margin, so a design timed with the margin would pass where the aged cell fails. Pessimistic: the margin lies above the aged value. Under the assumed ageing model, not foundry data.

Each cell has its own section, which names the libraries and the run that made them. Per table, clock-to-output entries are given as aged over fresh, setup and hold as aged minus fresh, since a constraint that crosses zero has no meaningful ratio.

## sg13g2_dfrbp_1

Made by `twilight checks margin --fresh build/lib/tt --aged build/lib/aged_5y --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 --factor 1.1` from the libraries of `make lib` build 20261225T121317Z-8a5d0c6. The clock-to-output, setup and hold tables of twilight_sg13g2_typ_1p20V_25C_fresh are scaled by 1.1 with `twilight liberty scale` and held entry by entry against twilight_sg13g2_typ_1p20V_25C_aged_5y.

**Clock to output.** A flat 10 percent is optimistic in 252 of 252 entries (worst 151.00 ps short, sg13g2_dfrbp_1 Q_N cell_fall at slew 2507.4 ps, load 300 fF) and pessimistic in 0. The least flat factor that covers every entry is 1.299, which then lies up to 199.05 ps over the aged value. The least flat adder is 270.17 ps, which lies up to 253.15 ps over the aged value.

**Setup.** A flat 10 percent is optimistic in 182 of 375 entries (worst 237.77 ps short, sg13g2_dfrbp_1 D rise_constraint at D slew 2507 ps, CLK slew 18.6 ps) and pessimistic in 193 (worst 159.94 ps over, sg13g2_dfrbp_1 D fall_constraint at D slew 2507 ps, CLK slew 2507 ps). No flat factor covers every entry, because a fresh value at or below zero grows. The least flat adder is 289.91 ps, which lies up to 414.31 ps over the aged value.

**Hold.** A flat 10 percent is optimistic in 323 of 540 entries (worst 233.98 ps short, sg13g2_dfrbp_1 D fall_constraint at D slew 2507 ps, CLK slew 293.4 ps) and pessimistic in 217 (worst 137.11 ps over, sg13g2_dfrbp_1 D rise_constraint at D slew 2507 ps, CLK slew 1846 ps). No flat factor covers every entry, because a fresh value at or below zero grows. The least flat adder is 211.81 ps, which lies up to 373.56 ps over the aged value.

| cell | pin | related | timing type | table | entries | optimistic | worst short (ps) | at | pessimistic | worst over (ps) | at | aged against fresh |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q | CLK | rising_edge | cell_fall | 63 | 63 | 119.55 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.133 to 1.287 times |
| sg13g2_dfrbp_1 | Q | CLK | rising_edge | cell_rise | 63 | 63 | 94.62 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.111 to 1.270 times |
| sg13g2_dfrbp_1 | Q_N | CLK | rising_edge | cell_fall | 63 | 63 | 151.00 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.133 to 1.281 times |
| sg13g2_dfrbp_1 | Q_N | CLK | rising_edge | cell_rise | 63 | 63 | 107.70 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.125 to 1.299 times |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | fall_constraint | 195 | 2 | 0.45 | D slew 18.6 ps, CLK slew 18.6 ps | 193 | 159.94 | D slew 2507 ps, CLK slew 2507 ps | -124.40 to +17.83 ps |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | rise_constraint | 180 | 180 | 237.77 | D slew 2507 ps, CLK slew 18.6 ps | 0 | none |  | +1.50 to +289.91 ps |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | fall_constraint | 255 | 255 | 233.98 | D slew 2507 ps, CLK slew 293.4 ps | 0 | none |  | +5.01 to +211.81 ps |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | rise_constraint | 285 | 68 | 19.45 | D slew 18.6 ps, CLK slew 2507 ps | 217 | 137.11 | D slew 2507 ps, CLK slew 1846 ps | -161.75 to +27.29 ps |

## sg13g2_dfrbp_2

Made by `twilight checks margin --fresh build/lib/tt --aged build/lib/aged_5y --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 --factor 1.1` from the libraries of `make lib` build 20261225T121317Z-8a5d0c6. The clock-to-output, setup and hold tables of twilight_sg13g2_typ_1p20V_25C_fresh are scaled by 1.1 with `twilight liberty scale` and held entry by entry against twilight_sg13g2_typ_1p20V_25C_aged_5y.

**Clock to output.** A flat 10 percent is optimistic in 252 of 252 entries (worst 123.18 ps short, sg13g2_dfrbp_2 Q_N cell_fall at slew 2507.4 ps, load 300 fF) and pessimistic in 0. The least flat factor that covers every entry is 1.298, which then lies up to 123.71 ps over the aged value. The least flat adder is 211.50 ps, which lies up to 194.26 ps over the aged value.

**Setup.** A flat 10 percent is optimistic in 182 of 375 entries (worst 240.96 ps short, sg13g2_dfrbp_2 D rise_constraint at D slew 2507 ps, CLK slew 18.6 ps) and pessimistic in 193 (worst 159.84 ps over, sg13g2_dfrbp_2 D fall_constraint at D slew 2507 ps, CLK slew 2507 ps). No flat factor covers every entry, because a fresh value at or below zero grows. The least flat adder is 293.49 ps, which lies up to 417.57 ps over the aged value.

**Hold.** A flat 10 percent is optimistic in 326 of 540 entries (worst 235.79 ps short, sg13g2_dfrbp_2 D fall_constraint at D slew 2507 ps, CLK slew 216 ps) and pessimistic in 214 (worst 131.79 ps over, sg13g2_dfrbp_2 D rise_constraint at D slew 2507 ps, CLK slew 2507 ps). No flat factor covers every entry, because a fresh value at or below zero grows. The least flat adder is 210.56 ps, which lies up to 365.85 ps over the aged value.

| cell | pin | related | timing type | table | entries | optimistic | worst short (ps) | at | pessimistic | worst over (ps) | at | aged against fresh |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | Q | CLK | rising_edge | cell_fall | 63 | 63 | 105.90 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.134 to 1.280 times |
| sg13g2_dfrbp_2 | Q | CLK | rising_edge | cell_rise | 63 | 63 | 97.63 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.120 to 1.266 times |
| sg13g2_dfrbp_2 | Q_N | CLK | rising_edge | cell_fall | 63 | 63 | 123.18 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.138 to 1.285 times |
| sg13g2_dfrbp_2 | Q_N | CLK | rising_edge | cell_rise | 63 | 63 | 97.71 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.126 to 1.298 times |
| sg13g2_dfrbp_2 | D | CLK | setup_rising | fall_constraint | 195 | 2 | 0.35 | D slew 18.6 ps, CLK slew 18.6 ps | 193 | 159.84 | D slew 2507 ps, CLK slew 2507 ps | -124.09 to +18.03 ps |
| sg13g2_dfrbp_2 | D | CLK | setup_rising | rise_constraint | 180 | 180 | 240.96 | D slew 2507 ps, CLK slew 18.6 ps | 0 | none |  | +2.36 to +293.49 ps |
| sg13g2_dfrbp_2 | D | CLK | hold_rising | fall_constraint | 255 | 255 | 235.79 | D slew 2507 ps, CLK slew 216 ps | 0 | none |  | +5.44 to +210.56 ps |
| sg13g2_dfrbp_2 | D | CLK | hold_rising | rise_constraint | 285 | 71 | 20.31 | D slew 18.6 ps, CLK slew 2507 ps | 214 | 131.79 | D slew 2507 ps, CLK slew 2507 ps | -155.29 to +28.44 ps |

## sg13g2_dfrbpq_1

Made by `twilight checks margin --fresh build/lib/tt --aged build/lib/aged_5y --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 --factor 1.1` from the libraries of `make lib` build 20261225T121317Z-8a5d0c6. The clock-to-output, setup and hold tables of twilight_sg13g2_typ_1p20V_25C_fresh are scaled by 1.1 with `twilight liberty scale` and held entry by entry against twilight_sg13g2_typ_1p20V_25C_aged_5y.

**Clock to output.** A flat 10 percent is optimistic in 126 of 126 entries (worst 118.90 ps short, sg13g2_dfrbpq_1 Q cell_fall at slew 2507.4 ps, load 300 fF) and pessimistic in 0. The least flat factor that covers every entry is 1.295, which then lies up to 189.00 ps over the aged value. The least flat adder is 229.96 ps, which lies up to 209.88 ps over the aged value.

**Setup.** A flat 10 percent is optimistic in 182 of 375 entries (worst 234.90 ps short, sg13g2_dfrbpq_1 D rise_constraint at D slew 2507 ps, CLK slew 86.1 ps) and pessimistic in 193 (worst 158.74 ps over, sg13g2_dfrbpq_1 D fall_constraint at D slew 2507 ps, CLK slew 2507 ps). No flat factor covers every entry, because a fresh value at or below zero grows. The least flat adder is 286.28 ps, which lies up to 409.81 ps over the aged value.

**Hold.** A flat 10 percent is optimistic in 316 of 527 entries (worst 230.93 ps short, sg13g2_dfrbpq_1 D fall_constraint at D slew 2507 ps, CLK slew 18.6 ps) and pessimistic in 211 (worst 139.68 ps over, sg13g2_dfrbpq_1 D rise_constraint at D slew 2507 ps, CLK slew 1602 ps). No flat factor covers every entry, because a fresh value at or below zero grows. The least flat adder is 211.05 ps, which lies up to 376.96 ps over the aged value.

| cell | pin | related | timing type | table | entries | optimistic | worst short (ps) | at | pessimistic | worst over (ps) | at | aged against fresh |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | Q | CLK | rising_edge | cell_fall | 63 | 63 | 118.90 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.133 to 1.295 times |
| sg13g2_dfrbpq_1 | Q | CLK | rising_edge | cell_rise | 63 | 63 | 92.43 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.110 to 1.281 times |
| sg13g2_dfrbpq_1 | D | CLK | setup_rising | fall_constraint | 195 | 2 | 0.95 | D slew 18.6 ps, CLK slew 18.6 ps | 193 | 158.74 | D slew 2507 ps, CLK slew 2507 ps | -123.53 to +18.02 ps |
| sg13g2_dfrbpq_1 | D | CLK | setup_rising | rise_constraint | 180 | 180 | 234.90 | D slew 2507 ps, CLK slew 86.1 ps | 0 | none |  | +7.66 to +286.28 ps |
| sg13g2_dfrbpq_1 | D | CLK | hold_rising | fall_constraint | 255 | 255 | 230.93 | D slew 2507 ps, CLK slew 18.6 ps | 0 | none |  | +4.57 to +211.05 ps |
| sg13g2_dfrbpq_1 | D | CLK | hold_rising | rise_constraint | 272 | 61 | 20.15 | D slew 18.6 ps, CLK slew 2507 ps | 211 | 139.68 | D slew 2507 ps, CLK slew 1602 ps | -165.91 to +27.53 ps |
