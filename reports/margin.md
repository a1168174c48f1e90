<!-- twilight checks margin: a section a cell, each made by the run it names -->

# Aged tables against a flat margin

The clock-to-output delays (cell_rise, cell_fall) and the setup and hold times (rise_constraint, fall_constraint) of the fresh library are scaled by one factor with `twilight liberty scale` and held entry by entry against the aged library. Optimistic: the aged value lies above the margin, so a design timed with the margin would pass where the aged cell fails. Pessimistic: the margin lies above the aged value. Under the assumed ageing model, not foundry data.

Each cell has its own section, which names the libraries and the run that made them. Per table, clock-to-output entries are given as aged over fresh, setup and hold as aged minus fresh, since a constraint that crosses zero has no meaningful ratio.

## sg13g2_dfrbp_1

Made by `twilight checks margin --fresh build/lib/tt --aged build/lib/aged_5y --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 --factor 1.1` from the libraries of `make lib` build 20261225T023106Z-dc3727d. The clock-to-output, setup and hold tables of twilight_sg13g2_typ_1p20V_25C_fresh are scaled by 1.1 with `twilight liberty scale` and held entry by entry against twilight_sg13g2_typ_1p20V_25C_aged_5y.

**Clock to output.** A flat 10 percent is optimistic in 252 of 252 entries (worst 151.02 ps short, sg13g2_dfrbp_1 Q_N cell_fall at slew 2507.4 ps, load 300 fF) and pessimistic in 0. The least flat factor that covers every entry is 1.299, which then lies up to 199.02 ps over the aged value. The least flat adder is 270.19 ps, which lies up to 253.17 ps over the aged value.

**Setup.** A flat 10 percent is optimistic in 182 of 375 entries (worst 240.39 ps short, sg13g2_dfrbp_1 D rise_constraint at D slew 2507 ps, CLK slew 18.6 ps) and pessimistic in 193 (worst 160.06 ps over, sg13g2_dfrbp_1 D fall_constraint at D slew 2507 ps, CLK slew 2507 ps). No flat factor covers every entry, because a fresh value at or below zero grows. The least flat adder is 292.53 ps, which lies up to 417.05 ps over the aged value.

**Hold.** A flat 10 percent is optimistic in 323 of 540 entries (worst 236.73 ps short, sg13g2_dfrbp_1 D fall_constraint at D slew 2507 ps, CLK slew 293.4 ps) and pessimistic in 217 (worst 137.09 ps over, sg13g2_dfrbp_1 D rise_constraint at D slew 2507 ps, CLK slew 1846 ps). No flat factor covers every entry, because a fresh value at or below zero grows. The least flat adder is 214.00 ps, which lies up to 375.73 ps over the aged value.

| cell | pin | related | timing type | table | entries | optimistic | worst short (ps) | at | pessimistic | worst over (ps) | at | aged against fresh |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q | CLK | rising_edge | cell_fall | 63 | 63 | 119.55 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.133 to 1.287 times |
| sg13g2_dfrbp_1 | Q | CLK | rising_edge | cell_rise | 63 | 63 | 94.62 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.111 to 1.270 times |
| sg13g2_dfrbp_1 | Q_N | CLK | rising_edge | cell_fall | 63 | 63 | 151.02 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.133 to 1.281 times |
| sg13g2_dfrbp_1 | Q_N | CLK | rising_edge | cell_rise | 63 | 63 | 107.70 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.125 to 1.299 times |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | fall_constraint | 195 | 2 | 0.45 | D slew 18.6 ps, CLK slew 18.6 ps | 193 | 160.06 | D slew 2507 ps, CLK slew 2507 ps | -124.52 to +17.83 ps |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | rise_constraint | 180 | 180 | 240.39 | D slew 2507 ps, CLK slew 18.6 ps | 0 | none |  | +2.91 to +292.53 ps |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | fall_constraint | 255 | 255 | 236.73 | D slew 2507 ps, CLK slew 293.4 ps | 0 | none |  | +5.10 to +214.00 ps |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | rise_constraint | 285 | 68 | 19.46 | D slew 18.6 ps, CLK slew 2507 ps | 217 | 137.09 | D slew 2507 ps, CLK slew 1846 ps | -161.74 to +27.30 ps |

## sg13g2_dfrbp_2

Made by `twilight checks margin --fresh build/lib/tt --aged build/lib/aged_5y --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 --factor 1.1` from the libraries of `make lib` build 20261225T023106Z-dc3727d. The clock-to-output, setup and hold tables of twilight_sg13g2_typ_1p20V_25C_fresh are scaled by 1.1 with `twilight liberty scale` and held entry by entry against twilight_sg13g2_typ_1p20V_25C_aged_5y.

**Clock to output.** A flat 10 percent is optimistic in 252 of 252 entries (worst 123.20 ps short, sg13g2_dfrbp_2 Q_N cell_fall at slew 2507.4 ps, load 300 fF) and pessimistic in 0. The least flat factor that covers every entry is 1.298, which then lies up to 123.65 ps over the aged value. The least flat adder is 211.52 ps, which lies up to 194.28 ps over the aged value.

**Setup.** A flat 10 percent is optimistic in 182 of 375 entries (worst 243.83 ps short, sg13g2_dfrbp_2 D rise_constraint at D slew 2507 ps, CLK slew 18.6 ps) and pessimistic in 193 (worst 159.96 ps over, sg13g2_dfrbp_2 D fall_constraint at D slew 2507 ps, CLK slew 2507 ps). No flat factor covers every entry, because a fresh value at or below zero grows. The least flat adder is 296.35 ps, which lies up to 420.56 ps over the aged value.

**Hold.** A flat 10 percent is optimistic in 326 of 540 entries (worst 239.49 ps short, sg13g2_dfrbp_2 D fall_constraint at D slew 2507 ps, CLK slew 216 ps) and pessimistic in 214 (worst 131.77 ps over, sg13g2_dfrbp_2 D rise_constraint at D slew 2507 ps, CLK slew 2507 ps). No flat factor covers every entry, because a fresh value at or below zero grows. The least flat adder is 214.26 ps, which lies up to 369.53 ps over the aged value.

| cell | pin | related | timing type | table | entries | optimistic | worst short (ps) | at | pessimistic | worst over (ps) | at | aged against fresh |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | Q | CLK | rising_edge | cell_fall | 63 | 63 | 105.90 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.134 to 1.280 times |
| sg13g2_dfrbp_2 | Q | CLK | rising_edge | cell_rise | 63 | 63 | 97.65 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.120 to 1.266 times |
| sg13g2_dfrbp_2 | Q_N | CLK | rising_edge | cell_fall | 63 | 63 | 123.20 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.138 to 1.285 times |
| sg13g2_dfrbp_2 | Q_N | CLK | rising_edge | cell_rise | 63 | 63 | 97.71 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.126 to 1.298 times |
| sg13g2_dfrbp_2 | D | CLK | setup_rising | fall_constraint | 195 | 2 | 0.35 | D slew 18.6 ps, CLK slew 18.6 ps | 193 | 159.96 | D slew 2507 ps, CLK slew 2507 ps | -124.21 to +18.03 ps |
| sg13g2_dfrbp_2 | D | CLK | setup_rising | rise_constraint | 180 | 180 | 243.83 | D slew 2507 ps, CLK slew 18.6 ps | 0 | none |  | +3.67 to +296.35 ps |
| sg13g2_dfrbp_2 | D | CLK | hold_rising | fall_constraint | 255 | 255 | 239.49 | D slew 2507 ps, CLK slew 216 ps | 0 | none |  | +5.65 to +214.26 ps |
| sg13g2_dfrbp_2 | D | CLK | hold_rising | rise_constraint | 285 | 71 | 20.32 | D slew 18.6 ps, CLK slew 2507 ps | 214 | 131.77 | D slew 2507 ps, CLK slew 2507 ps | -155.27 to +28.45 ps |

## sg13g2_dfrbpq_1

Made by `twilight checks margin --fresh build/lib/tt --aged build/lib/aged_5y --cells sg13g2_dfrbpq_1 --factor 1.1` from the libraries of `make lib` build 20261225T015946Z-dc3727d. The clock-to-output, setup and hold tables of twilight_sg13g2_typ_1p20V_25C_fresh are scaled by 1.1 with `twilight liberty scale` and held entry by entry against twilight_sg13g2_typ_1p20V_25C_aged_5y.

**Clock to output.** A flat 10 percent is optimistic in 126 of 126 entries (worst 118.90 ps short, sg13g2_dfrbpq_1 Q cell_fall at slew 2507.4 ps, load 300 fF) and pessimistic in 0. The least flat factor that covers every entry is 1.295, which then lies up to 188.99 ps over the aged value. The least flat adder is 229.96 ps, which lies up to 209.88 ps over the aged value.

**Setup.** A flat 10 percent is optimistic in 182 of 375 entries (worst 237.03 ps short, sg13g2_dfrbpq_1 D rise_constraint at D slew 2507 ps, CLK slew 18.6 ps) and pessimistic in 193 (worst 158.86 ps over, sg13g2_dfrbpq_1 D fall_constraint at D slew 2507 ps, CLK slew 2507 ps). No flat factor covers every entry, because a fresh value at or below zero grows. The least flat adder is 288.62 ps, which lies up to 412.28 ps over the aged value.

**Hold.** A flat 10 percent is optimistic in 316 of 527 entries (worst 232.11 ps short, sg13g2_dfrbpq_1 D fall_constraint at D slew 2507 ps, CLK slew 18.6 ps) and pessimistic in 211 (worst 139.66 ps over, sg13g2_dfrbpq_1 D rise_constraint at D slew 2507 ps, CLK slew 1602 ps). No flat factor covers every entry, because a fresh value at or below zero grows. The least flat adder is 212.24 ps, which lies up to 378.13 ps over the aged value.

| cell | pin | related | timing type | table | entries | optimistic | worst short (ps) | at | pessimistic | worst over (ps) | at | aged against fresh |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | Q | CLK | rising_edge | cell_fall | 63 | 63 | 118.90 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.133 to 1.295 times |
| sg13g2_dfrbpq_1 | Q | CLK | rising_edge | cell_rise | 63 | 63 | 92.43 | slew 2507.4 ps, load 300 fF | 0 | none |  | 1.110 to 1.281 times |
| sg13g2_dfrbpq_1 | D | CLK | setup_rising | fall_constraint | 195 | 2 | 0.95 | D slew 18.6 ps, CLK slew 18.6 ps | 193 | 158.86 | D slew 2507 ps, CLK slew 2507 ps | -123.66 to +18.01 ps |
| sg13g2_dfrbpq_1 | D | CLK | setup_rising | rise_constraint | 180 | 180 | 237.03 | D slew 2507 ps, CLK slew 18.6 ps | 0 | none |  | +9.46 to +288.62 ps |
| sg13g2_dfrbpq_1 | D | CLK | hold_rising | fall_constraint | 255 | 255 | 232.11 | D slew 2507 ps, CLK slew 18.6 ps | 0 | none |  | +4.63 to +212.24 ps |
| sg13g2_dfrbpq_1 | D | CLK | hold_rising | rise_constraint | 272 | 61 | 20.15 | D slew 18.6 ps, CLK slew 2507 ps | 211 | 139.66 | D slew 2507 ps, CLK slew 1602 ps | -165.89 to +27.54 ps |
