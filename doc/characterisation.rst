Characterisation conditions
===========================

Every delay and transition in our libraries comes from a transient of the clock-to-output
deck (``decks/delay.sp``) with the kit's typical models (``cornerMOSlv.lib mos_tt``), 1.2 V
and 25 C. The clock is a straight ramp whose 20 to 80 percent time is the table's input
transition, and delay and transition are read at the thresholds of the kit's own Liberty
header. The index is the kit's 7 by 7 grid with loads of 6 and 12 fF added. Each run first
checks the cell's function, then clears the cell and clocks in 1, 0 and 1, so that each
output switches both ways and rises twice.

Output loading
--------------

Liberty gives a delay as a function of the measured output's load only, so a two-output
cell needs a rule for the other output. Ours is the common use, where Q_N is left open
in most mapped designs.

==============  ========================================  =====================================
state           other outputs                             used by
==============  ========================================  =====================================
open            unloaded                                  main library (slowest edge)
equal           at the table load                         fastest twin
largest         at the largest table load (300 fF)        fastest twin
==============  ========================================  =====================================

The fastest twin in ``build/lib/CORNER/fastest`` takes, per entry, the fastest edge of all
three states, for minimum delays in hold checks (OpenSTA ``read_liberty -min``). Both
library comments state their condition.

Loading Q_N speeds up both edges of Q. In the characterise run behind reports/output_loading.md,
Q_N at 300 fF brings Q rise of sg13g2_dfrbp_2 (18.6 ps, 1 fF) from 221 to 200 ps, which is
9.5 percent fresh and 10.2 percent (25.7 ps) at five years. With Q_N at the table load it is
220.4 ps, so a twin taken with both outputs equally loaded would be 20 ps late for hold
there. Delay falls steadily with the Q_N load. The hand-written deck of
``tests/cases/other_output.sp`` shows it at that point over 0, 1, 20 and 300 fF, and at every
entry the equal-load delay lies within 0.3 ps of the span between the open and largest-load
delays.

Loading Q never speeds up Q_N by more than 0.35 percent. It can slow Q_N down, by at most
0.51 percent (1.4 ps, sg13g2_dfrbp_2 at five years, Q_N fall at 18.6 ps and 39 fF with Q at
300 fF). That is how far the main table can be optimistic for setup when the other output is
heavily loaded. In that run no load of Q_N slows the Q delay, but Q_N at the table load
slows the Q transition by up to 10.1 percent (3.2 ps, sg13g2_dfrbp_2 at five years,
2.507 ns, 6 fF), so the main table's transition of Q can be optimistic for the next stage
when Q_N is loaded.

Sign-off's arcs decks (build/signoff/NAME/models) first load every output at the table
load, which is our equal state. Where that run misses the table, a second deck runs the
other output at the table load, at 1 fF and unloaded, and the item gives the range
(sg13g2_dfrbp_2 at one year, Q rise transition at 329.4 ps and 6 fF: table 29.68 ps,
ngspice 29.65 to 32.06 ps). An equal-load run sits below the main table for Q by up to 6.3
percent fresh (sg13g2_dfrbp_2, Q rise, 18.6 ps, 39 fF) and 6.7 percent at five years. At
the entries that ``signoff run signoff/fresh.toml`` sampled on the libraries of that run, the
largest error was 4.48 percent (sg13g2_dfrbp_2, Q fall, 18.6 ps, 64.8 fF, 269.6 ps against
258.0 ps). The same hand-written deck gives 269.4 ps there with Q_N open and 258.0 ps with
Q_N at 64.8 fF, so the gap is the loading, not the model.
