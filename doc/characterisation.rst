Characterisation conditions
===========================

Every delay and transition in our libraries comes from a transient of the clock-to-output
deck (``decks/delay.sp``) with the kit's typical models (``cornerMOSlv.lib mos_tt``), 1.2 V
and 25 C. The clock is a straight ramp whose 20 to 80 percent time is the table's input
transition, and delay and transition are read at the thresholds of the kit's own Liberty
header. The index is the kit's 7 by 7 grid with loads of 6 and 12 fF added. The tables of
``make lib`` are whole, on that index and on the whole constraint index; the tables of CI are a
window of them (see The CI window). Each run first checks the cell's function, then clears the
cell and clocks in 1, 0 and 1, so that each output switches both ways and rises twice.

Time step
---------

Every transient has a fixed maximum time step, and its own error is held to a tenth of each
bound: 0.2 ps for delay and transition, 0.3 ps for setup and hold. A delay deck's step is a
tenth of the output transition expected at its load, between 2 and 4 ps. The ceiling was
20 ps, and a trial against a 1 ps step with reltol 1e-4 (fresh sg13g2_dfrbp_1, every load,
clock slews of 18.6 ps and 2.507 ns) put that at up to 1.12 ps of delay and 0.64 ps of
transition from 12 fF up; 5 ps gave at most 0.12 ps of delay and 0.14 ps of transition
there, and 2 ps at every load 0.015 ps of delay at 3.5 to 3.6 times the cost of the job.
Setup and hold decks keep a fixed 5 ps (see below).

``twilight checks step-error`` runs a fixed list of reference points once as characterise runs
them and once at a 1 ps step with reltol 1e-4: the delay deck at the fastest and slowest clock
slew with the lightest, a middle and the largest load (every output state), and the setup and
hold searches at each end of the constraint index, seeded alike from the record. ``make lib``
runs it on sg13g2_dfrbp_1 fresh and at five years, and ``reports/step_error.md`` gives every
figure.

The step error depends only on the decks and what they simulate, so it is checked once for each
set of inputs. The report ends its first line with the sha256 of those inputs and its verdict,
and lists what went in: the deck templates, the code that writes the decks and reads the
waveforms, the fresh and aged netlists of the cell (without their comments), the kit's model
files that the decks reach through ``.lib`` and ``.include``, with the kit's .spiceinit and
OSDI files, the ngspice version line, the cell's entry in cells/cells.toml, the thresholds and
indexes of the library header, the record values that seed the searches, and the cell and corner
list. ``make lib`` passes ``--if-changed``, so when the committed report holds the same hash and a
PASS the stage prints that it was skipped, with the hash and the commit of that report, and runs
no ngspice. A changed input, a missing report or one whose hash line does not read runs it again.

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
9.5 percent fresh and 10.1 percent (25.7 ps) at five years. With Q_N at the table load it is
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

Clear arcs
----------

In the three reset flip-flops RESET_B to Q is a ``timing_type : clear`` arc and RESET_B to Q_N a
``timing_type : preset`` arc, both on the same slew and load index as the clock arcs. Q falls as
RESET_B falls (``positive_unate``, tables ``cell_fall`` and ``fall_transition``), and Q_N rises
(``negative_unate``, ``cell_rise`` and ``rise_transition``). Liberty types such an arc by the edge
it drives, and OpenSTA builds no timing edge for a clear arc that drives its pin high, without a
message. ``twilight checks sta-edges`` therefore reads each written library alone in OpenSTA, with
``sta_preset_clear_arcs_enabled`` set, and fails unless every delay arc is a timing edge to each
output edge its tables give. The deck (``decks/clear.sp``) stores a 1 with a clock edge, sets the side
pins, and lets RESET_B fall as a straight ramp whose 20 to 80 percent time is the table's
slew. Each run checks the function first: the stored level must move, so a run in which the
output stays put fails the point. RESET_B is then released and the next side state follows in
the same transient.

An arc without a ``when`` condition stands for its slowest side state, which is also what
sign-off simulates. The clock level matters and D does not. In the runs of all four states of
reports/clear_knockout.md (sg13g2_dfrbp_1, RESET_B to Q, 1 fF, at 2.507 ns and 18.6 ps, made by
``scripts/clear_knockout.py`` at 38c32c7), RESET_B to Q at 2.507 ns took 741.3 ps fresh
with the clock high and 605.0 ps with it low, and 478.5 and 330.8 ps at five years, while D
moved no delay by more than 0.4 ps. Each run therefore takes both clock levels with D at 1. The main library keeps the
delay and the transition of the slower clock level with the other output unloaded. The two
levels must not be mixed there, because the slower one has the sharper edge (15.2 against
17.6 ps of Q fall transition at 2.507 ns, fresh, in the same report), and sign-off holds an arc to
its slowest side state (``signoff help models``, arcs). The fastest twin takes the least delay and the least transition of both levels and all
three other-output states, as for the clock arcs. tests/test_clear_arc.py runs
all four states at that point in a deck written apart from ours and holds our entry to it.

An aged RESET_B arc can be faster than fresh, which the specification does not allow. Before
either library of an age is written, ``twilight library`` compares every entry of each RESET_B arc,
main and twin tables alike, with the fresh record. An arc with any faster entry is left out of
both libraries of that age, so that OpenSTA reading main and twin together sees the same
groups, and the command prints the worst entry. ``twilight checks aged-vs-fresh`` then accepts
exactly the absences that signoff/pending lists (``twilight:aged-vs-fresh:CELL/CORNER/RESET_B-Q``),
and ``twilight checks sta-pair`` reads each main library and its twin in OpenSTA and fails on any
message. doc/ageing_model.rst gives the reason from our own runs.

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
capture of 0. The clear lasts 0.25 ns. At 0.1 ns a probe of the one-year sg13g2_dfrbp_2 still
depended on the probe before it: setup fall at D 18.6 ps and clock 470.1 ps, skew 0, read
T_DQ 0.19 ps higher after a probe that ended with Q at 1 than after one that ended at 0, and a
setup fitted through such samples moved by up to 0.48 ps with the order of its probes (the
first-row check of the constraint gate at one year, ``make lib`` at 86c2911). The spread of that
probe over six preceding probes was 0.0032 ps with a 0.15 ns clear, 0.001 ps with 0.2 ns and
0.0003 ps with 0.25 ns (``constraint_round`` trial runs). The decks fix the maximum step at 5 ps, a third of Q's own transition at 1 fF,
and write their times with 12 digits, because a round of probes can run past 100 ns. They
also set ``norefvalue``, since ngspice otherwise prints its progress line into the middle of
an echoed result line now and then. A larger step does not pay: at the four corners of the
index at five years, a 10 ps step moved hold by up to 2.8 ps and a 20 ps step by up to 49 ps
against a 1 ps step with reltol 1e-4, where 5 ps stayed within 0.28 ps; with ``trtol=1`` at
20 ps most setup fits missed their 0.2 ps residual (trial runs of ``constraint_point`` seeded
from the index lines, before the clock tail below).

A probe stops a fixed time after its clock edge: the clock tail, which is half the clock ramp
or 0.09 ns and an eighth of the ramp if that is less, then 0.35 ns for Q to settle. A slow clock
ramp or a slow change of D still under way at the stop is cut there, because once the clock is
past its threshold the cell has captured. At 2.507 ns of clock slew T_CQ is 0.47 ns fresh and
0.67 ns at five years, against 0.61 ns of tail and 0.35 ns after it.

Probe lengths
~~~~~~~~~~~~~

A probe is a stretch of fixed lengths around its two ramps: the clear (0.25 ns), the first
edge that stores Q's starting level and the high time after it (0.25 ns each), the quiet time
(0.35 ns), the long setup before the probed edge (0.5 ns), the clock tail and the settle
(0.35 ns). We shrank each length in turn and searched setup and hold again on both cells at the
four corners of the index (D and clock at 18.6 ps and 2.507 ns), fresh and at five years, 64
values in all, each search seeded with an unseeded search's values at today's lengths
(``scripts/probe_lengths.py``, two rounds on the eight cores with shares of 0.6 and 0.3, then
0.8 and 0.45, on the working tree that became 3a017c7, before the tail changed). A length could go only if no search failed and every value stayed
within 0.05 ps of today's:

=================  ==========  =========================================================
length             share       result
=================  ==========  =========================================================
clear              0.8, 0.6    one value moved 0.069 to 0.070 ps
clear              0.45, 0.3   moved up to 0.074 and 1.2 ps
first edge         0.8         one value moved 0.069 ps
first edge         0.6         moved up to 0.69 ps
first edge         0.45, 0.3   searches failed (Q not at its stored level at the edge)
first high         0.8         moved up to 0.25 ps
first high         0.6 to 0.3  searches failed (Q not at its stored level at the edge)
quiet time         0.8 to 0.3  moved up to 0.20 ps (0.8) to 1.34 ps (0.3)
long setup         0.8 to 0.3  moved hold rise at 18.6 ps by 1.1 to 1.2 ps at five years
settle             0.8 to 0.3  searches failed (too few capturing samples, or no capture)
clock tail         0.8, 0.3    moved up to 0.069 and 0.072 ps
clock tail         0.6         largest move 0.036 ps
clock tail         0.45        largest move 0.008 ps
=================  ==========  =========================================================

Only the clock tail could shrink, so its fixed part went from 0.2 to 0.09 ns (0.45 of it). The
0.069 ps that several variants share is one value, hold fall of sg13g2_dfrbp_2 fresh at both
slews 2.507 ns, which the 0.8 tail moved by 0.069 ps and the 0.45 tail by less than 0.008 ps.
The runs measured CPU too, and each of these lengths is a small share of a probe: the tail at
0.45 saved 4 percent of the searches' ngspice CPU in its round, while the same searches at
today's lengths took 157 s in one round and 172 s in the other.

The clock-low time before a hold probe's edge grows with D's slew, since D must sit at its
stored level when its slow change begins. At five years that time moves T_CQ: the node between
XN5 and XN6 of sg13g2_dfrbp_1 floats while the clock is low and leaks through XN6's TDDB
resistor, and T_CQ of hold rise at 18.6 ps falls from 181.45 to 180.86 ps as the low time grows
from 0.5 ns to 10 ns (0.05 ps fresh). So each hold search takes its own long-hold reference,
placed as one of its probes at the search's first skew, and a point never compares its probes
with a reference of another clock-low time. The reference of D at 2.507 ns then lies 0.45 ps
below that of D at 18.6 ps, which stands in ``signoff/pending`` as a listed miss of the 0.02 ps
the design asks.

A probe first reads Q's final level. Within 10 percent of the stored rail it has captured.
Anything else, metastable or not, is the violating side of the search and is kept in the
probe log (``build/runs/CELL/CORNER/constraint/clockJ/probes.json``). T_CQ is taken from the
clock's 50 percent crossing to Q's last crossing toward the stored level, so a glitch before
the real edge is not read. Q away from the other rail before the probed edge, a capture
without a crossing, a failed run or a line we cannot read fails the point.

Setup probes T_DQ at its seed and 4 ps each side on a 2 ps lattice. When the seed's sample
is the lowest of the three, the samples 2 ps each side of it complete five, and the setup time
is the vertex of a parabola through them: five probes in two rounds. A seed that is not the
lowest is poor. Its bracket is widened downhill by doubling steps (a sample that does not
capture counts as higher, and three that all fail move up) and closed by golden section on
the lattice, and then the lowest sample takes its four neighbours as before. Without a seed a
40 ps grid from -120 to 280 ps finds the first bracket. The point fails if the vertex lies
outside the five, the residual is over 0.2 ps, the parabola opens downward or one of the five
does not capture. Each stage has a limit by count: eight widening rounds, 16 golden-section
steps and eight fine rounds.

Hold probes the long-hold reference and a bracket about the seed (1.6 ps each side of a near
seed, 6 ps of a seed carried over from the point before, or a 40 ps grid from -200 to 200 ps
without one), widened by doubling steps until it holds a violating and a meeting skew. A root
finder on the growth of T_CQ over the reference then closes it to 0.1 ps in at most 24 steps:
each step probes two skews 0.1 ps apart about the Illinois estimate, and bisects instead where
the violating end did not capture or the step before did not halve the bracket. The hold time
is the meeting end of the last bracket. A near seed takes five probes in two rounds when its
estimate lands within 0.05 ps.

A characterise job of the constraint tables is the first row (the fastest D slew at every
clock slew) or one clock slew's column over every D slew. The first row runs first, and each
column starts from its value there, so that every column of an age starts from a point
searched at that age. Along a line a point is seeded from the points before it: carried over
from one, on a line through two, on a parabola through three. An aged line takes the fresh
values of the same points, moved by the shift from fresh extrapolated in the same way (the
first point of the aged row takes the fresh value as it is), so ``make lib`` and ``make sample``
characterise the fresh corner first. The four searches of a point run in lockstep, one ngspice
run a round, and each record gives per point and per search the probes, the simulated
nanoseconds and the ngspice CPU seconds (``constraint_cost`` in build/char/CORNER/CELL.json).

Each of the four constraint tables (setup and hold, D rising and falling) has its own index,
from ``twilight constraint-index`` (``make index``). It searches setup and hold on both cells,
fresh and at five years, along lines of candidate slews (19 of D and 20 of the clock, the grid
that every table shared before, 18.6 ps to 2.507 ns), each axis at five slews of the other
(18.6, 216, 638.8, 1358 and 2507 ps). For each table and axis the index grows from the fastest
slew, each interval as wide as the second differences of that table's own curves allow at
1.25 ps, so both axes together take 2.5 of the 3 ps bound. 18.6, 216 and 2507 ps stay points of
every index, for the kit's ends and the CI window. The tables are curved in different places:
hold rise needs 19 clock slews, while setup rise needs 12. In the run of reports/constraint_index.md
the indexes came to these sizes:

==========  =======  ===========  ======  =======
table       D slews  clock slews  points  before
==========  =======  ===========  ======  =======
setup rise  15       12           180     380
setup fall  15       13           195     380
hold rise   15       19           285     380
hold fall   17       15           255     380
==========  =======  ===========  ======  =======

That is 915 searches a cell and age against 1520, at 350 points against 380. A point is searched
only for the tables whose index holds it, and an aged search takes its seeds from the fresh
value of the same table at the same point. The same report replays each table of ``make lib`` at
1505011 (every table then on the shared 19 by 20 grid) between the chosen points as STA reads
it, against its own value at every grid point: the worst error is 1.75 ps (hold fall of
sg13g2_dfrbp_2 at one year, D 735.9 ps and clock 159 ps), and the gate's chord estimate on the
chosen indexes is at most 2.75 ps. Each table is written with its own template
(``setup_rise_15x12`` and so on). Every age reuses the indexes, and D and CLK keep the kit's
``max_transition`` of 2.5074 ns, the index end.

sg13g2_dfrbpq_1 has indexes of its own, chosen by the same method from its own lines
(``twilight constraint-index --cells sg13g2_dfrbpq_1 --own``, reasons in
reports/constraint_index_sg13g2_dfrbpq_1.md). They sit under its name in
cells/constraint_index.toml, start and end at the same slews as the shared ones, and come to
15 by 12, 15 by 13, 16 by 17 and 17 by 15 points (902 searches an age). Its templates carry the
cell's name (``sg13g2_dfrbpq_1_setup_rise_15x12``), so that two cells of one library never give
one template name two indexes.

``twilight checks constraint-gate`` holds each library to direct runs. At five fixed points
between the points of each table's own index (the middle of the first, a middle and the last
interval on the diagonal, and the first interval of one axis with the last of the other) and at
the middle of each table's worst cell by its own second differences, it searches setup and hold
afresh on the corner's netlist, seeded with the library's value, and compares with the library's value read
as STA reads it, bilinear between the neighbouring index points. The bound is 3 ps absolute. At
an age it also searches every point of the first row unseeded, and the library's value there
should equal it within 0.1 ps, which shows that the seeds do not move the answers. At every
corner the long-hold reference of hold rise at the fastest clock slew is also placed at the
fastest and at the slowest D slew of the index, and the two T_CQ should agree within 0.02 ps. These
two are listed cases: a miss is written into the report and into ``signoff/pending`` with its
point and values, and leaves the check passing, while a miss of the 3 ps gate, a search that
fails or a result that does not read fails it. CI runs the gate on the window libraries fresh
and at five years, and ``make lib`` at every age with a library (reports/constraint_gate.md).

First-row misses at one year
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two one-year first-row points of ``make lib`` (at 1505011, reports/constraint_gate.md) miss the
0.1 ps of the seeded-against-unseeded case. ``scripts/first_row_step.py`` searches both again seeded (with the seeds of the
characterise job, from the fresh row) and unseeded, at the decks' 5 ps step and at a 1 ps step
with reltol 1e-4 (reports/first_row_step.md):

=======================================================  ==========  ==========
point                                                    at 5 ps     at 1 ps
=======================================================  ==========  ==========
sg13g2_dfrbp_1, hold rise, D 18.6 ps, clock 216 ps       0.169 ps    0.016 ps
sg13g2_dfrbp_2, setup rise, D 18.6 ps, clock 46.6 ps     0.180 ps    0.114 ps
=======================================================  ==========  ==========

At 1 ps the hold point agrees within 0.1 ps, so the time step's noise is its cause. The same
hold probe read 269.592 ps of T_CQ first in its run and after probes that left Q at 0 and at 1,
so the probe before it plays no part there.

The setup point still misses at 1 ps, and its cause is the probe before. At 120 ps skew the same
setup rise probe reads 278.546 ps of T_CQ as the first probe of its run, 278.531 ps after a probe
that left Q at 1 and 278.579 ps after one that left Q at 0. The stack nodes net9 (between XN5 and
XN6) and net3 (between XP10 and XP11) reach the probed edge at 0.324, 0.324 and 0.351 V and at
0.291, 0.456 and 0.450 V in those three runs, so neither the clear nor the first edge sets them.
T_DQ is flat there: the seeded search read 398.546 ps at 120 ps and 398.608 ps at 122 ps, the
unseeded one, which reached 120 ps after other probes, 398.653 and 398.623 ps. The lowest sample
moves from 120 to 122 ps, the five samples of the parabola move by 2 ps with it, and the vertex
moves by 0.18 ps. Both points stay listed misses in ``signoff/pending`` and the 0.1 ps bound
stays. A lead-in that sets net9 and net3 the same way before every probe is the fix we would try,
at the price of a longer probe; the one-year case
``tests/test_constraint.py::test_setup_rise_probe_at_one_year_does_not_remember_the_probe_before``
holds the same probe to 0.01 ps over the probe before and stands as a listed miss until then.

With each table on its own index and the 0.09 ns tail (``make lib`` at 8368e83), three one-year
first-row points miss: the setup point above by the same 0.180 ps, the hold point by 0.105 ps
(the unseeded search now reads 16.879 ps), and setup rise of sg13g2_dfrbp_2 at clock 2507 ps by
0.125 ps (-62.688 ps seeded against -62.564 ps). Run again by ``scripts/first_row_step.py``
(at 8368e83, its rows searched per table as characterise searches them), that point reads
-62.688 ps seeded, as the library does, and at 1 ps the two searches agree within 0.004 ps
(-62.361 against -62.357 ps), so the time step's noise is its cause too. Its T_DQ differs by
0.02 ps or less between -64 and -62 ps of skew, and the same probe reads T_CQ between 692.464 and
692.527 ps with the probe before it (reports/first_row_step.md).

The CI window
-------------

CI cannot afford the whole tables, so ``make test`` characterises sg13g2_dfrbp_1 fresh and at
five years on a window of them. The window is the file cells/ci_window.toml, one range a table
variable, and each table keeps the release index points inside its range:

=============================  ===================  =================  ==================
variable                       range                points             release points
=============================  ===================  =================  ==================
input_net_transition           18.6 to 329.4 ps     4                  7
total_output_net_capacitance   1 to 64.8 fF         6                  9
constrained_pin_transition     18.6 to 216 ps       3, 3, 4 and 5      15, 15, 15 and 17
related_pin_transition         18.6 to 216 ps       5, 4, 6 and 4      12, 13, 19 and 15
=============================  ===================  =================  ==================

The constraint rows give setup rise, setup fall, hold rise and hold fall in that order, because
each table keeps the points of its own index inside the range (71 searches a cell and corner,
against 120 on the shared index).

Both ends of each range must be points of the release index, or ``twilight characterise
--window`` stops, so a window table is a corner of the release table, with the same values at the
same points. A unit test holds 18.6 and 216 ps as points of both axes of every constraint table. The runs,
records and libraries go to build/ci_window, and each library's name ends in ``_ci_window``
(twilight_sg13g2_typ_1p20V_25C_aged_5y_ci_window, whose comment says it is not a release
library). The committed samples in libs/ are these libraries.

A window must never pass for a release library, because OpenSTA reads past the end of a
constraint table with no warning: with the five-year tables cut to a 5 by 6 window, hold at
D 2.507 ns came out 474 ps optimistic (design review H1). So D carries a ``max_transition`` of
216 ps, the window's end, and a slower D is a max-slew violation in STA. CLK carries 216 ps as
well, the end of its constraint window, although its delay tables run to 329.4 ps, because a
wider limit would let a clock slew between 216 and 329.4 ps read the setup and hold tables past
their end unseen. Sign-off does not go by ``max_transition``: it takes its points from the
tables, and in ``.ci/run`` at 9053e80 it simulated CLK to Q_N at a 251.7 ps clock slew, between
the last two points of the delay window. ``twilight checks release-index`` runs in ``make lib``
and ``make signoff`` and fails on any table whose index is not the whole release index, so a
window library under build/lib stops both.

The constraint gate runs on the window libraries in CI, fresh and at five years. Its fixed
points are those of the window's own index: the middle of the first, a middle and the last
interval of each axis, so the window's last interval is checked in both axes, and the middle of
each table's worst cell. The long-hold reference case there compares D at 18.6 ps with D at
216 ps.
