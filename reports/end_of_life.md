<!-- twilight checks end-of-life: a section a cell, each made by the run it names -->

# End of life

Under the assumed ageing model, not foundry data, each age is the first at which the clock-to-output deck (fastest clock slew, 1 fF and 300 fF, data changing half way through each high phase) fails its function check, found on a half-year grid and bisected to 0.05 years. The check asks every captured level to stand at the end of the high phase after its edge and at the next rising edge, with no extra output crossing. The library decks keep their own phases, of which the longest is given here.

At the stopped-clock end of life under the kept anchor, each TDDB resistor and each threshold shift source of the aged netlist is taken out in turn, one at a time, and the function check is run again. Under "Device that fails first", the first table names the removals that move the end of life furthest, where several within the 0.05-year resolution of the best share the place. The second lists every removal that restores function, with the device's stress, R_GD and shift at the end of life and the end of life without that part (bisected between the end of life and ten years).

Each cell has its own section, from the runs in build/runs/CELL/end_of_life of the run it names.

## sg13g2_dfrbp_1

Made by `make lib` build 20261225T121317Z-8a5d0c6: `twilight checks end-of-life --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1`.

| cell | clock | K anchor | works at 10 years | end of life (years) | first failure seen |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | stopped clock (100 ns a level) | five-year K anchor (kept) | no | 6.56 | Q crosses 0.6 V 4 times, expected 3 |
| sg13g2_dfrbp_1 | longest library phase (9.68 ns a level) | five-year K anchor (kept) | no | 6.56 | Q crosses 0.6 V 4 times, expected 3 |
| sg13g2_dfrbp_1 | stopped clock (100 ns a level) | K anchor at 5.9 years | no | 7.78 | Q crosses 0.6 V 4 times, expected 3 |
| sg13g2_dfrbp_1 | longest library phase (9.68 ns a level) | K anchor at 5.9 years | no | 7.78 | Q crosses 0.6 V 4 times, expected 3 |

### Device that fails first

| cell | end of life (years) | fails first: removals that move it furthest | to (years) |
|---|---|---|---|
| sg13g2_dfrbp_1 | 6.56 | resistor of XN13, resistor of XN12, resistor of XP10, resistor of XP12 | 6.71 |

| cell | age (years) | removed | device | TSP | R_GD | dVth (mV) | end of life without it (years) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 6.56 | TDDB resistor | XN13 | 1 | 12.8kOhm | 52.3 | 6.71 |
| sg13g2_dfrbp_1 | 6.56 | TDDB resistor | XN12 | 0.5 | 410kOhm | 60.9 | 6.69 |
| sg13g2_dfrbp_1 | 6.56 | TDDB resistor | XP10 | 0.5 | 410kOhm | 46.6 | 6.69 |
| sg13g2_dfrbp_1 | 6.56 | TDDB resistor | XP12 | 0.5 | 410kOhm | 46.6 | 6.69 |
| sg13g2_dfrbp_1 | 6.56 | shift source | XN12 | 0.5 | 410kOhm | 60.9 | 6.66 |
| sg13g2_dfrbp_1 | 6.56 | shift source | XN13 | 1 | 12.8kOhm | 52.3 | 6.66 |
| sg13g2_dfrbp_1 | 6.56 | TDDB resistor | XN14 | 0.5 | 410kOhm | 60.9 | 6.66 |
| sg13g2_dfrbp_1 | 6.56 | TDDB resistor | XN15 | 0.5 | 410kOhm | 60.9 | 6.66 |
| sg13g2_dfrbp_1 | 6.56 | shift source | XP10 | 0.5 | 410kOhm | 46.6 | 6.66 |
| sg13g2_dfrbp_1 | 6.56 | TDDB resistor | XP14 | 0.5 | 410kOhm | 46.6 | 6.66 |
| sg13g2_dfrbp_1 | 6.56 | TDDB resistor | XP15 | 0.5 | 410kOhm | 46.6 | 6.66 |
| sg13g2_dfrbp_1 | 6.56 | TDDB resistor | XN11 | 0.5 | 410kOhm | 46.6 | 6.61 |
| sg13g2_dfrbp_1 | 6.56 | TDDB resistor | XP11 | 0.25 | 13.1MegOhm | 41.5 | 6.61 |
| sg13g2_dfrbp_1 | 6.56 | shift source | XP11 | 0.25 | 13.1MegOhm | 41.5 | 6.61 |
| sg13g2_dfrbp_1 | 6.56 | 48 other removals of 62 | | | | | still fails |

## sg13g2_dfrbp_2

Made by `make lib` build 20261225T121317Z-8a5d0c6: `twilight checks end-of-life --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1`.

| cell | clock | K anchor | works at 10 years | end of life (years) | first failure seen |
|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | stopped clock (100 ns a level) | five-year K anchor (kept) | no | 6.56 | Q crosses 0.6 V 4 times, expected 3 |
| sg13g2_dfrbp_2 | longest library phase (9.68 ns a level) | five-year K anchor (kept) | no | 6.56 | Q crosses 0.6 V 4 times, expected 3 |
| sg13g2_dfrbp_2 | stopped clock (100 ns a level) | K anchor at 5.9 years | no | 7.78 | Q crosses 0.6 V 4 times, expected 3 |
| sg13g2_dfrbp_2 | longest library phase (9.68 ns a level) | K anchor at 5.9 years | no | 7.78 | Q crosses 0.6 V 4 times, expected 3 |

### Device that fails first

| cell | end of life (years) | fails first: removals that move it furthest | to (years) |
|---|---|---|---|
| sg13g2_dfrbp_2 | 6.56 | resistor of XN12, resistor of XN13, resistor of XP10, resistor of XP12, shift of XN12, shift of XN13, resistor of XN14, resistor of XN15, shift of XP10, resistor of XP14, resistor of XP15 | 6.69 |

| cell | age (years) | removed | device | TSP | R_GD | dVth (mV) | end of life without it (years) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 6.56 | TDDB resistor | XN12 | 0.5 | 410kOhm | 60.9 | 6.69 |
| sg13g2_dfrbp_2 | 6.56 | TDDB resistor | XN13 | 1 | 12.8kOhm | 52.3 | 6.69 |
| sg13g2_dfrbp_2 | 6.56 | TDDB resistor | XP10 | 0.5 | 410kOhm | 46.6 | 6.69 |
| sg13g2_dfrbp_2 | 6.56 | TDDB resistor | XP12 | 0.5 | 410kOhm | 46.6 | 6.69 |
| sg13g2_dfrbp_2 | 6.56 | shift source | XN12 | 0.5 | 410kOhm | 60.9 | 6.66 |
| sg13g2_dfrbp_2 | 6.56 | shift source | XN13 | 1 | 12.8kOhm | 52.3 | 6.66 |
| sg13g2_dfrbp_2 | 6.56 | TDDB resistor | XN14 | 0.5 | 410kOhm | 60.9 | 6.66 |
| sg13g2_dfrbp_2 | 6.56 | TDDB resistor | XN15 | 0.5 | 410kOhm | 60.9 | 6.66 |
| sg13g2_dfrbp_2 | 6.56 | shift source | XP10 | 0.5 | 410kOhm | 46.6 | 6.66 |
| sg13g2_dfrbp_2 | 6.56 | TDDB resistor | XP14 | 0.5 | 410kOhm | 46.6 | 6.66 |
| sg13g2_dfrbp_2 | 6.56 | TDDB resistor | XP15 | 0.5 | 410kOhm | 46.6 | 6.66 |
| sg13g2_dfrbp_2 | 6.56 | TDDB resistor | XN11 | 0.5 | 410kOhm | 46.6 | 6.61 |
| sg13g2_dfrbp_2 | 6.56 | TDDB resistor | XP11 | 0.25 | 13.1MegOhm | 41.5 | 6.61 |
| sg13g2_dfrbp_2 | 6.56 | shift source | XP11 | 0.25 | 13.1MegOhm | 41.5 | 6.61 |
| sg13g2_dfrbp_2 | 6.56 | 48 other removals of 62 | | | | | still fails |

## sg13g2_dfrbpq_1

Made by `make lib` build 20261225T121317Z-8a5d0c6: `twilight checks end-of-life --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1`.

| cell | clock | K anchor | works at 10 years | end of life (years) | first failure seen |
|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | stopped clock (100 ns a level) | five-year K anchor (kept) | no | 6.75 | Q crosses 0.6 V 4 times, expected 3 |
| sg13g2_dfrbpq_1 | longest library phase (9.68 ns a level) | five-year K anchor (kept) | no | 6.75 | Q crosses 0.6 V 4 times, expected 3 |
| sg13g2_dfrbpq_1 | stopped clock (100 ns a level) | K anchor at 5.9 years | no | 7.97 | Q crosses 0.6 V 4 times, expected 3 |
| sg13g2_dfrbpq_1 | longest library phase (9.68 ns a level) | K anchor at 5.9 years | no | 7.97 | Q crosses 0.6 V 4 times, expected 3 |

### Device that fails first

| cell | end of life (years) | fails first: removals that move it furthest | to (years) |
|---|---|---|---|
| sg13g2_dfrbpq_1 | 6.75 | resistor of XN11, resistor of XN12, shift of XN12, resistor of XN13, shift of XN13, resistor of XN14, resistor of XP10, shift of XP10, resistor of XP12, resistor of XP14 | 6.80 |

| cell | age (years) | removed | device | TSP | R_GD | dVth (mV) | end of life without it (years) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 6.75 | TDDB resistor | XN11 | 0.5 | 356kOhm | 46.8 | 6.80 |
| sg13g2_dfrbpq_1 | 6.75 | TDDB resistor | XN12 | 0.5 | 356kOhm | 61.4 | 6.80 |
| sg13g2_dfrbpq_1 | 6.75 | shift source | XN12 | 0.5 | 356kOhm | 61.4 | 6.80 |
| sg13g2_dfrbpq_1 | 6.75 | TDDB resistor | XN13 | 1 | 11.1kOhm | 52.6 | 6.80 |
| sg13g2_dfrbpq_1 | 6.75 | shift source | XN13 | 1 | 11.1kOhm | 52.6 | 6.80 |
| sg13g2_dfrbpq_1 | 6.75 | TDDB resistor | XN14 | 0.5 | 356kOhm | 61.4 | 6.80 |
| sg13g2_dfrbpq_1 | 6.75 | TDDB resistor | XP10 | 0.5 | 356kOhm | 46.8 | 6.80 |
| sg13g2_dfrbpq_1 | 6.75 | shift source | XP10 | 0.5 | 356kOhm | 46.8 | 6.80 |
| sg13g2_dfrbpq_1 | 6.75 | TDDB resistor | XP12 | 0.5 | 356kOhm | 46.8 | 6.80 |
| sg13g2_dfrbpq_1 | 6.75 | TDDB resistor | XP14 | 0.5 | 356kOhm | 46.8 | 6.80 |
| sg13g2_dfrbpq_1 | 6.75 | 48 other removals of 58 | | | | | still fails |
