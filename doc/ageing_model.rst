The ageing model
================

Every aged netlist and library we write rests on the model below. Its constants are an
assumed ageing model, not foundry data. They come from the ageing paper ("Aging Effects
Analysis in Flip-Flops", Nunes, Butzen, Reis, Ribas) and from a calibration we chose, not
from measurements on SG13G2 silicon.

Equations
---------

Each transistor gets a threshold shift from BTI and HCI and, if it is ever under static
stress, a resistor from gate to drain that stands for the TDDB tunnelling current. We use
equations (2) and (3) of the ageing paper as they stand::

    dVth = a*(TSP*t)^n + b*(TSwP*t)^m
    R_GD = K*(TSP*t)^p

TSP is the fraction of time a device sits with its gate on and its source at the opposite
rail, and TSwP the weight of the transitions in which an NMOS switches its drain from VDD to
VSS (the ageing paper, Section II.B). Both come from our stress analysis. TSwP counts only a
drain at the full VDD level and a source at the full VSS level. A node charged through NMOS
channels alone, such as net12 behind XN10 in sg13g2_dfrbp_1, sits a threshold below VDD
(0.872 V in tests/test_stress.py), so its NMOS does not see the full drain-source voltage.
We use one a for NMOS and PMOS alike, and t is in years.

Exponents
---------

We refit n, m and p from Tables I and II of the ageing paper, which a script reads out of
the paper's text into a fixture. The text lost the paper's Fig. 2, so the tables do not say
which transistor is NMOS and which PMOS. We infer the types from the tables themselves.
HCI counts only NMOS, so every row with TSwP > 0 is NMOS. The rows with TSwP = 0 take two
shifts at each TSP, and rows 9, 10, 17 and 18 hold the lower one (a third of the other),
so we take them as NMOS too. That gives eleven devices of each type, as a transmission-gate
flip-flop built of complementary pairs should have.

With the types settled the exponents follow from ratios:

==========  ========  ==================================================================
exponent    value     from
==========  ========  ==================================================================
n           0.1667    45.81 mV over 40.81 mV, PMOS rows at TSP 0.5 and 0.25
p           -5.000    1595.5 kOhm over 51056.7 kOhm, R_GD at TSP 0.5 and 0.25
m           0.5       the HCI rows, once their NMOS BTI part is taken off
==========  ========  ==================================================================

The value of m only comes out if the NMOS a is a third of the PMOS a. Under one a the rows
with TSwP > 0, and rows 9, 10, 17 and 18, sit below their TSwP = 0 twins, and no positive
b can explain that. `twilight exponents` writes the fit report with every row of Table II,
its prediction and residual under both readings, and these exponents.

Calibration
-----------

A fully stressed device (TSP = 1) reaches 50 mV at five years, the paper's figure for five
years of degradation, so a = 0.050 V / 5^n. A device that switches in every transition
(TSwP = 1) reaches the same, so b = 0.050 V / 5^m. K is set so that Table II's R_GD holds at
five years. At TSP = 0.5 the table gives 1595.5 kOhm, so a fully stressed device at five
years has 1595.5 kOhm x 0.5^5 = 49.9 kOhm. A device with TSP = 0 gets no resistor.

`twilight exponents` writes these figures (a = 38.23 mV, b = 22.36 mV, K = 155.8 MOhm):

=========================  ============  ============  ============
quantity, fully stressed   1 year        5 years       10 years
=========================  ============  ============  ============
BTI shift at TSP = 1       38.2 mV       50.0 mV       56.1 mV
BTI shift at TSP = 0.5     34.1 mV       44.5 mV       50.0 mV
R_GD at TSP = 1            156 MOhm      49.9 kOhm     1.56 kOhm
R_GD at TSP = 0.5          4.99 GOhm     1.60 MOhm     49.9 kOhm
=========================  ============  ============  ============

One a for both types is the pessimistic choice for NMOS. An NMOS at TSP 0.5 and TSwP 0.25
gets 69.5 mV at five years, against 40.49 mV for the same stress in row 2 of Table II (from
`twilight exponents`).

Two readings of K
~~~~~~~~~~~~~~~~~

Table II does not say at what age it was taken. We read it at five years, because the paper
calls 50 mV its five-year figure. Our a, however, only reaches the paper's TSP = 0.5 shift of
45.81 mV at 5.9 years. Anchoring K there gives 116 kOhm at full stress and five years
instead of 49.9 kOhm (both from `twilight exponents`). The end-of-life scan runs both
anchors, and the later one moves the end of life of sg13g2_dfrbp_1 from 6.56 to 7.78 years
(reports/end_of_life.md). We keep the five-year anchor because it is the literal reading of
the paper and the pessimistic one.

Past the paper's range
~~~~~~~~~~~~~~~~~~~~~~

Table II stops at TSP 0.5, so TSP*t reaches 2.5 at most if the table stands for five years.
Our cells have devices gated by a pin held at its mission level (RESET_B on an NMOS to VSS,
SCE and its inverse), which gives them TSP = 1. At the 6.56-year end of life of
sg13g2_dfrbp_1, TSP*t is 2.6 times past anything the paper shows, and at ten years four
times, so the p = -5 law is an extrapolation there. It drops R_GD by 32 times for every
doubling of age, so small changes in the model move the end-of-life ages noticeably.
`twilight age` refuses ages past ten years (the last library age) for this reason.

The aged netlist
----------------

`twilight age CELL --years Y` reads the cell's subcircuit from the kit netlist and its stress
table from the stress report, and writes the subcircuit again under the same name and pins
to build/netlist/aged_Yy/CELL.sp. Each device gets its own gate node, GATE__DEVICE, with a DC
source between it and the gate net, and a resistor from the gate net to its drain where
TSP > 0. For XN1 of sg13g2_dfrbp_1 at five years::

    XN1 net10 RESET_B__XN1 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 ...
    VXN1_dvth RESET_B__XN1 RESET_B DC -0.0500
    RXN1_tddb RESET_B net10 49.9k

The source lowers an NMOS gate by dVth and raises a PMOS gate by dVth, so both types get
weaker. The resistor sits on the gate net, not on the shifted node, because the source only
stands for a change of threshold while the TDDB current leaves the real gate. Every device parameter
stays as written, except m=1, which we drop. The header names the cell, the age, the
constants, the stress report and the label "assumed ageing model, not foundry data". The
fresh netlist is the kit's subcircuit as it is.

Note that the aged netlist draws DC current into its input pins through the resistors. For
RESET_B of sg13g2_dfrbp_1 at five years the three resistors of XN1, XN7 and XN13 (49.9 kOhm
each, from RESET_B at 1.2 V to drains near VSS) sum to 72.1 uA, and the pin current run of
tests/test_ageing.py gives 69.4 uA, which that test holds to 92 to 100 percent of the sum.
Pin capacitance of an aged cell is therefore charge less that current, not charge over swing.

Cells that die before ten years
-------------------------------

In sg13g2_dfrbp_1 the RESET_B NMOS devices XN1, XN7 and XN13 have their gate at 1 and their
source at VSS for the whole mission, so TSP = 1. Their resistors run from RESET_B to the
stack nodes net10, net8 and net11:

========  ==================
age       R_GD at TSP = 1
========  ==================
5 years   49.9 kOhm
7 years   9.27 kOhm
10 years  1.56 kOhm
========  ==================

(from `twilight age sg13g2_dfrbp_1 --years 7`, and the others alike).

The cell does not stop capturing first. It stops holding what it captured. The end-of-life
scan (`twilight checks end-of-life`, in ``make lib``) runs the clock-to-output deck with the
clock held 100 ns in each level, as in a register file whose clock is gated, and asks every
captured level to stand at the end of the high phase after its edge and at the next edge.
sg13g2_dfrbp_1 and sg13g2_dfrbp_2 both fail it at 6.56 years, and with the library's own
longest phase (9.68 ns) at the same age (reports/end_of_life.md). A clock stopped for much
longer than 100 ns may lose data somewhat earlier, which we have not run. A second deck
written without our templates (``test_retention_against_a_second_simulation`` in
tests/test_end_of_life.py) shows how: at
6.6 years a stored 1 holds through the high phase and is lost during the low phase, with net11
at 0.21 V and the slave node net5 at 0.08 V at the end of it, while at 6.55 years Q is still
at 1.19 V.

To find the device that fails first, the scan takes each TDDB resistor and each threshold
shift source out of the aged netlist in turn at the end-of-life age, repeats the check, and
for each removal that restores function finds the end of life without that part. No single
device fails first. In sg13g2_dfrbp_1, 14 of the 62 removals restore function at 6.56
years, and every one of them has its gate or drain on a node of the slave latch (net5, net2
or net11), which is where the stored 1 is lost. The resistors of XN13, XN12, XP10 and XP12
move the end of life furthest, to 6.71 years (XN13) and 6.69 years (``make lib`` build
20261225T121317Z-8a5d0c6). XN13 is the only one of these with TSP = 1
(12.8 kOhm), the others have TSP = 0.5 (410 kOhm). The resistors of XN1 and XN7, which also
have TSP = 1 but sit in the input stage and the master, restore nothing. sg13g2_dfrbp_2
gives the same 14 removals. The knock-out test in tests/test_end_of_life.py holds the
sg13g2_dfrbp_1 result at 6.6 years: without XN13's resistor the cell works, without XN1's
it still fails.

The aged netlists of sg13g2_dfrbp_1 at 5, 6.55, 6.6, 7 and 10 years are kept as test cases.
sg13g2_dfrbpq_1 stops holding a stored 1 at 6.75 years (reports/end_of_life.md).
sg13g2_sdfbbp_1 and sg13g2_dllrq_1 have RESET_B devices of the same kind, but are not built yet.

Setup and hold against age
--------------------------

Setup rise of sg13g2_dfrbp_1 at the fastest slews (D and clock at 18.6 ps, the first entry of
its table) grows with age, 117.05, 131.78 and 161.63 ps at 0, 1 and 5 years, but hold
rise there does not. It moves from -18.88 ps fresh to -14.85 ps at one year and back to -18.92
ps at five years, and setup fall lies 1.6 ps lower at five years than at one.
reports/reference_point.md (the reference-point stage of ``make lib`` build 20261225T121317Z-8a5d0c6) puts the three
libraries side by side and searches that point again on each aged netlist with parts taken out,
the way the end-of-life scan takes out one part at a time:

================================================================  ==============  ===============
netlist, hold rise of sg13g2_dfrbp_1                              one year (ps)   five years (ps)
================================================================  ==============  ===============
as written                                                        -14.80          -18.92
every TDDB resistor removed                                       -14.80          -11.86
every threshold shift set to zero                                 -18.82          -24.18
the RESET_B resistors removed (XN1, XN7, XN13)                    -14.80          -12.40
the net5 resistors removed (XN12, XN14, XN15, XP12, XP14, XP15)   -14.80          -15.00
the net6 resistors removed (XN8, XP8)                             -14.80          -24.37
================================================================  ==============  ===============

Two effects pull against each other. The threshold shifts make hold rise later: without them the
one-year netlist gives nearly the fresh value (-18.82 ps), and with them alone the five-year
netlist would give -11.86 ps, 7.0 ps after fresh. The TDDB resistors pull it back at five years,
where they have come down to 49.9 kOhm at full stress from 156 MOhm at one year, and at one year
no group of them moves the point by 0.01 ps. At five years the three RESET_B resistors alone give
6.5 of the 7.1 ps: they run from RESET_B, held at 1.2 V, into the stack nodes net10, net8 and
net11 of the input stage, the master and the slave. The net5 resistors push the same way by 3.9
ps, and the resistors on the master node net6 the other way by 5.5 ps, so the groups do not add
up to the whole. A second simulation outside the project (independent decks, 1 ps maximum step,
reltol 1e-4), on the five-year netlist of the earlier stress table that still counted XN11 and
XN6 in TSwP, gave -12.10 ps with every resistor removed, 0.34 ps from our -11.76 ps on that
netlist (``make lib`` at 1505011).

The same resistors move setup rise far more: without the RESET_B resistors it is 135.76 ps at
five years instead of 161.63 ps. sg13g2_dfrbp_2 behaves alike (hold rise -17.19, -13.96 and
-17.94 ps at 0, 1 and 5 years, -11.01 ps without resistors). A hold time that stays near its fresh
value is therefore no sign that the cell has not aged, and the aged library, not a shifted fresh
one, is what to time with (reports/margin.md gives how a flat margin fares).

What the ages mean for a design
-------------------------------

A library age is safe to use when it lies before the end of life of every cell the design
uses. With the cells built so far that means the fresh, one-year and five-year libraries.
Pick the first library age at or past the design's mission age, so a design with a
four-year mission times with aged_5y. There is no ten-year library, because no built cell holds its data at ten years
under this model. A design that needs more than about 6.5 years of mission life cannot use
these cells under this model, because they lose data before then whatever the clock period.

These ages assume that RESET_B is held at VDD. At five years each cell draws 69.4 uA into
RESET_B through its TDDB resistors, which no library carries, so a RESET_B net driven by a kit
buffer sags. Eight five-year cells on one sg13g2_buf_1 fail to capture. The RESET_B driver
must hold the net near VDD against that current.

The ages are pessimistic readings of an assumed model, not predictions for silicon. Both of
our calibration choices lean the same way: one a for NMOS and PMOS gives an NMOS more shift
than the paper's rows do, and the five-year K anchor gives lower R_GD than the 5.9-year one,
which moves the end of life of sg13g2_dfrbp_1 from 7.78 to 6.56 years.

The stress tables assume that RESET_B stays at 1 for the whole mission. A design that
asserts reset in mission mode gives XN1, XN7 and XN13 a TSP below 1 and therefore a
different shift, R_GD and end of life. Our stress analysis holds a mission-level pin at one
value, so such a design is not covered by these libraries.

Clear arcs that get faster with age
-----------------------------------

The RESET_B arcs of sg13g2_dfrbp_1 (the clear arc to Q falling and the preset arc to Q_N rising) get faster with age
at slow RESET_B slews. With 1 fF on the measured output, the other output open and the slowest
of the four side states (CLK, D), the runs give:

=================  ===========  ===========  =============  =============
RESET_B slew (ps)  Q fresh      Q 5 years    Q_N fresh      Q_N 5 years
=================  ===========  ===========  =============  =============
18.6               239.2 ps     251.8 ps     192.2 ps       202.7 ps
96.6               272.3 ps     278.4 ps     225.8 ps       230.1 ps
174                301.0 ps     300.3 ps     259.3 ps       257.6 ps
329.4              357.2 ps     345.8 ps     320.1 ps       303.1 ps
640.8              448.6 ps     403.8 ps     411.2 ps       360.6 ps
1263               574.1 ps     459.8 ps     536.2 ps       415.6 ps
2507.4             741.3 ps     478.5 ps     702.4 ps       432.2 ps
=================  ===========  ===========  =============  =============

From 174 ps up both arcs are faster at five years than fresh, and at the slowest slew Q is
262.8 ps faster. The figures are from ``scripts/clear_knockout.py --jobs 2``
(reports/clear_knockout.md), run at commit 38c32c7. It writes its own deck, apart from decks/ and the characterisation
code, with each side state on an instance of its own. ``tests/test_clear_arc.py`` runs the same
deck at 2.5074 ns and 1 fF fresh and at five years and holds the clear job of the
characterisation to it within 1 percent or 1 ps, whichever is larger. There the fresh delays
of the clear job lie 1.19 ps (clock high) and at most 0.23 ps (clock low) above those of our deck, its
fresh transitions within 0.04 ps, and every figure at five years within 0.01 ps.

The two clock levels clear Q along different paths of the netlist. Read from the netlist, not
from node waveforms: with CLK high the master node net6 must be pulled high through XP7 against
the stack of XN5, XN6 and XN7, and with CLK low net2 through XP13 against XN12 and XN13. D moves
the delay by 0.4 ps at most in these runs. At 18.6 ps the CLK low state is the slower one (239.2
against 229.1 ps fresh), at 2.5074 ns the CLK high state is (741.3 against 605.3 ps).

Q crosses 50 percent with RESET_B at 0.39 V fresh and at 0.46 V at five years (from the delays
and the 4.18 ns ramp of the 2.5074 ns slew), so the aged cell switches earlier on the same
ramp. XN7 has TSP = 1 and gets both a 50 mV shift and a 49.9 kOhm resistor from RESET_B to its
drain net8. The RESET_B PMOS devices XP0, XP7 and XP13 sit with their gate at 1 for the whole
mission and get neither. Taking parts out of the five-year netlist one at a time shows that
XN7's parts carry most of the speed-up:

==============================================  ==============  ==================
run at 2.5074 ns, RESET_B to Q                  delay (ps)      gap to fresh closed
==============================================  ==============  ==================
fresh                                           741.3           100 %
every part (the five-year netlist)              478.5           0 %
every TDDB resistor removed                     736.1           98 %
every threshold shift set to zero               521.9           17 %
XN7 resistor removed                            646.8           64 %
XN7 shift set to zero                           555.6           29 %
the RESET_B devices' parts removed              694.6           82 %
only the RESET_B devices keep their parts       535.8           22 %
XN8 shift set to zero                           435.3           -16 %
==============================================  ==============  ==================

XN7 alone accounts for most of the gap, its resistor about twice as much as its shift. Our reading is that XN7 holds net6 low against XP7 for part of the ramp, and that its aged parts let go earlier; the runs show the effect of the parts, not the node voltages. The
resistors of XN1 and XN13 move the CLK high path by less than 0.3 ps. XN13 acts on the CLK low
path in the same way, where its resistor removed gives 491.8 ps against 330.8 ps aged and 605.3
ps fresh. The ordinary ageing of the path itself still slows it: without the shift of XN8,
the aged arc would be 43.2 ps faster still.

At 18.6 ps the ramp is over in 31 ps, long before Q moves. Here the arc is 12.6 ps slower at five years, as any arc
should be. The shifts slow it (every shift set to zero gives 229.1 ps, below fresh), chiefly
those of XP15, XN11, XN10 and XN16 (reports/clear_knockout.md ranks them). The
resistors speed it by 14.1 ps (every resistor removed gives 265.9 ps), and the RESET_B devices
alone give the fresh 239.2 ps. The crossover lies between 96.6 and 174 ps of RESET_B slew.

For the libraries this means that an aged RESET_B arc with any entry faster than fresh is left
out of that age's libraries, from the main library and from the fastest twin alike, and is
listed in ``signoff/pending`` under ``twilight:aged-vs-fresh:CELL/CORNER/RESET_B-PIN``. At five
years both RESET_B arcs of sg13g2_dfrbp_1 have such entries at 1 fF. In ``make lib`` build
20261225T121317Z-8a5d0c6 every RESET_B arc of sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dfrbpq_1 had such
entries at one and at five years, so those libraries hold no RESET_B arc. A design read at several ages in one OpenSTA session meets Warning
1111 where an age has lost an arc.
