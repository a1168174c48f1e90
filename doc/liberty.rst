Liberty toolkit
===============

We read and write Liberty through one parser and one writer (``twilight/liberty.py``), and
build everything else on their tree: subset, merge, scale and the round-trip proof
(``twilight/toolkit.py``). The parser is a lark LALR grammar (``twilight/liberty.lark``) of
groups, simple and complex attributes, define statements, quoted strings with
backslash-newline continuations, and both kinds of comment. It keeps every name and value as
written, quotes included, so nothing is rounded or re-spelled on the way through. A group that
the toolkit has no rule for, such as a tool's own group inside a cell, is kept with everything
in it.

The writer prints one canonical layout. A group's attributes come first, then its sub-groups,
each in file order, two spaces of indent a level, and a complex attribute on one line. Comments
and the layout of the input are not kept.

Operations
----------

Each operation is a library call that returns a new tree, and a command that writes a file
whose first line names the command. No command writes over one of its inputs or into the
installed kit.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - command
     - does
   * - ``twilight liberty check FILE...``
     - parses and counts groups and cells
   * - ``twilight liberty roundtrip [--kit] FILE...``
     - the round-trip proof, with the time of each step a file; ``--kit`` adds every shipped
       sg13g2_stdcell file
   * - ``twilight liberty subset FILE --cells C... | --without C... --out OUT``
     - keeps (or drops) the named cells, with the header as written and the templates the
       kept cells name
   * - ``twilight liberty merge PART... --out OUT``
     - one library of the cells of several under their common header
   * - ``twilight liberty scale FILE [--time-unit U] [--capacitance-unit U] [--factor F --tables K...
       [--timing-types T...]] --out OUT``
     - new units with every value converted, or a flat factor on table kinds

A merge asks every part for the same library attributes, takes operating conditions and
templates once, and stops if two parts hold a template of one name with different contents or
the same cell. ``twilight library`` writes one part a cell under ``build/lib/CORNER/cells``
(and ``fastest/cells``), reads them back and merges them into the library that sign-off judges.

The timing flow of the register bank reads a subset of the kit's typical library without our
six cells, so that every register links to our cell. That subset is written under ``build/``
for the run and is never shipped.

Units
-----

A change of ``time_unit`` or ``capacitive_load_unit`` converts every number given in that unit,
so a value keeps its meaning. The toolkit knows these:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - unit
     - numbers
   * - time
     - the values of cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint and
       fall_constraint; an index whose template variable is input_net_transition,
       input_transition_time, constrained_pin_transition or related_pin_transition;
       max_transition and default_max_transition
   * - capacitance
     - an index on total_output_net_capacitance; capacitance, rise_capacitance,
       fall_capacitance and their ranges, max_capacitance, min_capacitance, the default pin
       capacitances, default_max_capacitance and default_wire_load_capacitance; the values of
       rise_power and fall_power, whose energy is in voltage_unit squared times
       capacitive_load_unit
   * - neither
     - area, leakage power, voltages, temperatures, thresholds, wire-load resistance, slope and
       fanout length, and text that reads as a number (function "1" of a tie cell)

Any other numeric attribute, table kind or template variable stops the change with its file
and line, since a number converted in the wrong unit is worse than none. Numbers are written
to ten significant digits, and the shipped typical file converted from ns and pF to ps and fF
and back gives its own text again (``tests/test_toolkit.py``).

The flat factor multiplies the values of the named table kinds and leaves the units alone. It
stands in for the usual ageing guard band and feeds ``reports/margin.md`` (below).

Round-trip proof
----------------

``twilight liberty roundtrip`` parses a file, writes it, parses the text again and compares the
two trees, every attribute value as written. A second write of the new tree must give the same
text. ``make test`` runs it on every Liberty file the sample writes (the libraries, their
fastest twins and the per-cell parts) and on the six shipped sg13g2_stdcell files, read in
place, and prints the time of each. ``make lib`` runs it on the whole build. ``twilight
library`` also holds every file it writes to the round trip before the file replaces the old
one.

A garbled, truncated or unbalanced file stops the parser with the file and line. For an
unbalanced file the message names the group whose braces are out of step with the indentation
(``tests/cases/liberty_*.lib``).

Flat margin
-----------

``twilight checks margin`` scales the fresh library's clock-to-output delays (cell_rise and
cell_fall of rising_edge and falling_edge arcs) and its setup and hold times (rise_constraint
and fall_constraint) by one factor, and holds each entry against the aged library. An entry is
optimistic where the aged value lies above the margin, and pessimistic where the margin lies
above it. Arcs are matched by pin, related pin, timing type, table and ``when``. The report
also gives, for each kind, the least flat factor that leaves no entry optimistic and the least
flat adder in ps, with how much time each then gives away. A factor moves a negative hold time
the optimistic way, so a kind with a fresh value at or below zero that grows has no covering
factor, and only its adder is given. ``make lib`` writes ``reports/margin.md`` with a factor of
1.1 against the five-year library.
