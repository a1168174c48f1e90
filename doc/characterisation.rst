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

Setup and hold
--------------

Setup and hold of D follow the ageing paper's definitions (Section II.A). Setup is the setup
skew at which T_DQ = T_CQ + skew is least, with D held to the end of the run. Hold is the hold
skew at which T_CQ has grown 5 percent over its value when D never changes after the edge,
with D set up long before. ``rise_constraint`` is for D rising and ``fall_constraint`` for D
falling, and Q is read with every output at the smallest table load (1 fF). Sign-off marks both
as differing in definition, so it checks that the cell works at them but does not compare
their values.

==================  ======================  ===============================  =================
constraint          Q starts                D                                probed edge stores
==================  ======================  ===============================  =================
setup rise          low                     rises at the skew before         1
setup fall          high                    falls at the skew before         0
hold rise           high                    rises at the skew after          0
hold fall           low                     falls at the skew after          1
==================  ======================  ===============================  =================

Each probe is one stretch of a transient (``decks/constraint.sp``), and the probes of one round
of a search follow one another in the same run. A stretch clears the cell, stores the level Q
must start from on a fast clock edge, and then makes the probed clock edge with the table's
clock slew and D's change with the table's D slew. The fast edge is there for every probe,
also those that start low, because T_CQ depends on what the probe before left behind. In a
trial without it, the same probe read T_CQ 0.64 ps apart after a capture of 1 and after a
capture of 0. From the netlist we take the node between XN5 and XN6 of sg13g2_dfrbp_1, which
floats while the clock is low, for the one that remembers; no run has singled it out. The decks fix the maximum step at 5 ps, a third of Q's
own transition at 1 fF, and write their times with 12 digits, because a round of probes can
run past 100 ns. They also set ``norefvalue``, since ngspice otherwise prints its progress
line into the middle of an echoed result line now and then.

A probe first reads Q's final level. Within 10 percent of the stored rail it has captured.
Anything else, metastable or not, is the violating side of the search and is kept in the
probe log (``build/runs/CELL/CORNER/constraint/clockJ/probes.json``). T_CQ is taken from the
clock's 50 percent crossing to Q's last crossing toward the stored level, so a glitch before
the real edge is not read. Q away from the other rail before the probed edge, a capture
without a crossing, a failed run or a line we cannot read fails the point.

Setup begins with a coarse sweep: 40 ps steps from -120 to 280 ps when there is no seed, 8 ps
steps three each side of a value carried over from the point before, and 4 ps steps one each
side of a value extrapolated from two points before or taken from the same point at another
age. The sweep moves until its lowest T_DQ has a higher or a failing sample on each side.
T_DQ is then sampled every 2 ps, two each side of the lowest, and the setup time is the
vertex of a parabola through the lowest five. The point fails if the vertex lies outside
those five, the residual is over 0.2 ps, the parabola opens downward or a skew among them
does not capture. Hold probes the long-hold reference and a bracket (6 ps or 1.6 ps each side
of a seed, the same two cases as above, or a 40 ps grid from -200 to 200 ps), widened by
doubling steps until it holds a violating and a meeting skew, and bisects it to 0.1 ps in at
most 24 steps. The hold time is the meeting end of the last bracket.

A characterise job is one clock slew of the constraint index with every D slew, from the
fastest. The four searches of a point run in lockstep, one ngspice run a round. An aged
corner takes its seeds from the fresh record, moved by the shift the point before took, so
``make lib`` and ``make sample`` characterise the fresh corner first.

The constraint index comes from ``twilight constraint-index`` (``make index``), which searches
setup and hold on both fresh cells along six lines of 12 candidate slews from 18.6 to
541.6 ps: each axis at the fastest, a middle and the slowest slew of the other. On each axis
the index grows from the fastest slew, each interval as wide as the second differences of
every curve allow at 1.25 ps, so both axes together take 2.5 of the 3 ps bound. In that run
(reports/constraint_index.md) it came to 8 D slews by 9 clock slews. The curvature does not
sit at the fast end only: on the clock axis the widest estimate (1.22 ps) is between 117 and
216 ps. The index ends at 541.6 ps, below the kit's 2.507 ns, for the CI time (design review,
H1); the library gives D and CLK a ``max_transition`` there, and the slow end stands in
``signoff/pending``. Every age reuses the fresh index.

``twilight checks constraint-gate`` holds each library to direct runs. At five fixed points
between index points (the middle of the first, a middle and the last interval on the
diagonal, and the first interval of one axis with the last of the other) it searches setup
and hold afresh on the corner's netlist, seeded with the library's value, and compares with
the library's value read as STA reads it, bilinear between the neighbouring index points. The
bound is 3 ps absolute. CI runs it on the sample at five years, and ``make lib`` at every age
with a library (reports/constraint_gate.md).
