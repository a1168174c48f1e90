# twilight-lib

End-of-life timing for the SG13G2 flip-flops and latches inside our register-file macros. From
the kit's transistor netlist we compute how hard each transistor is stressed in mission mode
(TSP and TSwP), shift each device by the ageing model of "Aging Effects Analysis in Flip-Flops"
(Nunes, Butzen, Reis, Ribas), characterise the fresh and aged cells in ngspice, and write Liberty
that OpenSTA and Yosys read. The ageing constants are an assumed ageing model, not foundry data
(doc/ageing_model.rst).

## On a fresh machine

    make lib     # every cell built so far, fresh and at 1, 5 and 10 years, into build/lib
    make test    # unit tests, the CI sample characterised afresh, the merged libraries, sign-off and our own checks

Both install what they need into a local virtual environment (.venv), expect the installed
ihp-sg13g2 kit under $PDK_ROOT (default /opt/pdk), and set PDK to ihp-sg13g2 themselves.
`make lib` runs one ngspice process per core unless JOBS is set (`make lib JOBS=4`), and
`make signoff` then signs off the full libraries with the parts it wrote (Libraries, below). CI runs `make test` through `.ci/run`. The time of
each stage, with the run and machine it comes from, is in reports/timing.md.

The libraries of `make test` are a window, not a release. Each of their tables holds only the
release index points inside the ranges of cells/ci_window.toml (input transition 18.6 to
329.4 ps, load 1 to 64.8 fF, D and clock transition 18.6 to 216 ps), for sg13g2_dfrbp_1 fresh and
at five years. They go to build/ci_window under library names that end in `_ci_window`, D and
CLK carry a max_transition of 216 ps, and `make lib` and `make signoff` fail on any table whose
index is not the whole release index. Time designs with the libraries of `make lib` only.

A verb called directly needs the same environment, because a login shell may name another kit
in PDK, and the package then stops with "PDK is ...":

    export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
    .venv/bin/twilight stress sg13g2_dfrbp_1

The unit tests set PDK themselves, so `.venv/bin/python -m pytest tests` runs in any shell.

## How it works

Each stage writes a plain file that the next one reads, so any stage can be rerun alone.

1. `twilight stress` finds the static states of the cell from its switch-level model and gives
   each transistor its TSP and TSwP (reports/stress).
2. `twilight age` writes the aged subcircuit: a DC source in series with each gate for the
   threshold shift, and a TDDB resistor from gate to drain (build/netlist/aged_Ny).
3. `twilight characterise` runs the deck templates of decks/ in ngspice, one run folder a job,
   and keeps one record a cell and corner (build/char). Every run checks the cell's function
   first, so a cell that has stopped working at an age is a result, not a number.
4. `twilight library` writes one Liberty file a cell and merges them into the library of the
   corner (build/lib), with a fastest twin for hold checks.
5. Sign-off and our own checks judge the libraries; the reports go to reports/.

## Verbs

`make lib` runs them in this order from `twilight age` on. `twilight stress` writes the stress
tables that `twilight age` reads, and `make reports` rebuilds them.

| verb | writes |
|---|---|
| `twilight stress CELL` | the stress table as CSV, or `--report reports/stress/CELL.md` |
| `twilight age CELL --years Y` | build/netlist/aged_Yy/CELL.sp |
| `twilight characterise --cells C... --corners tt aged_1y ...` | runs in build/runs/CELL/CORNER, records in build/char/CORNER/CELL.json; with `--window ci_window` both under build/ci_window |
| `twilight library --corner CORNER --cells C...` | build/lib/CORNER/NAME.lib, its parts in cells/, and with `--fastest` the twin in fastest/ |
| `twilight parts copy --cells C...` | libs/parts/CORNER/CELL.lib and fastest/CELL.lib from one build's parts (`make parts`) |
| `twilight parts merge --corners tt aged_1y ...` | build/lib/CORNER/NAME.lib and its fastest twin from the current parts, the stale ones held against signoff/pending (`make merge`) |
| `twilight checks release-index FILE...` | fails on a table whose index is not the whole release index |
| `twilight liberty roundtrip --kit FILE...` | the round-trip proof of each file and of the six shipped files |
| `twilight checks margin` | reports/margin.md: five-year tables against fresh ones under a flat 10 percent |
| `twilight checks output-loading` | reports/output_loading.md: what loading the other output does |
| `twilight checks reference-point` | reports/reference_point.md: setup and hold at the fastest slews at 0, 1 and 5 years, with TDDB knock-outs |
| `twilight checks constraint-gate` | reports/constraint_gate.md: setup and hold against direct searches within 3 ps, and two listed cases |
| `twilight checks end-of-life --cells C...` | reports/end_of_life.md: the age at which each cell stops holding data |
| `twilight checks step-error` | reports/step_error.md: our time step against a 1 ps step, with the hash of its inputs; with `--if-changed` (as in `make lib`) it runs only when that hash or a pass is missing |

`twilight constraint-index` (`make index`, outside `make lib`) chooses the index of each
constraint table (setup and hold, D rising and falling) into cells/constraint_index.toml and
reports/constraint_index.md; with `--own` it chooses one cell's own index, written under the
cell's name (sg13g2_dfrbpq_1, reports/constraint_index_sg13g2_dfrbpq_1.md). The other checks
(`aged-vs-fresh`, `fastest-twin`, `sta-pair`, `sta-edges`, `yosys-map`, `pending`) read libraries and print their
verdicts; `make lib` runs the first four on every library it wrote, and `make merge` the last two of them. The Liberty toolkit (`twilight liberty check`, `subset`, `merge`, `scale`) reads any
Liberty file and writes a new one whose first line names the command (doc/liberty.rst).
`twilight VERB --help` lists every option.

A characterise job leaves its result in its run folder. A stopped run started again takes the
finished jobs from there, and a changed netlist, ageing constant, deck or measurement code makes
every job run again.

## Libraries

The full libraries are merged from per-cell parts committed in libs/parts, one file a cell and
age (libs/parts/CORNER/CELL.lib) with its fastest twin (libs/parts/CORNER/fastest/CELL.lib):

    make merge      # build/lib/CORNER/NAME.lib and build/lib/CORNER/fastest/NAME_fastest.lib, no ngspice run

No sitting characterises every cell, so `make lib CELLS="..."` builds some cells, `make parts
CELLS="..."` copies that build's parts into libs/parts in place of the cells' older parts, and
`make signoff CELLS="..."` merges the libraries and signs them off, with the new parts held
against the committed ones. Each part's first comment names its command, commit and build and the
sha256 of what its numbers depend on: the netlist ngspice read, the deck templates, the code that
runs, measures, reduces and writes, the kit's model files, the ngspice release, the cell's entry
and indexes and the kit header (twilight/characterise/inputs.py). A part whose sha256 differs from
what the checkout computes is stale: `make merge` leaves it out and fails unless it stands in
signoff/pending (`full-fresh:liberty:CELL/tt/present` or `full-aged:liberty:CELL/CORNER/present`,
with its sha256), and `make lib` of that cell rebuilds it. CI merges the current parts and signs
them off whole (signoff/full-fresh.toml, signoff/full-aged.toml).

libs/parts holds the parts of sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dfrbpq_1 at 0, 1 and 5
years, built at 8a5d0c6 in one build (20261225T121317Z-8a5d0c6), and every one of them is current:
`make merge` lists none as stale. Every age where a cell works has a
library.

| corner | library | why |
|---|---|---|
| tt | yes | fresh |
| aged_1y | yes | every built cell works |
| aged_5y | yes | every built cell works while RESET_B is held at VDD. Eight cells on one sg13g2_buf_1 fail to capture (doc/ageing_model.rst). |
| aged_10y | no | sg13g2_dfrbp_1 and sg13g2_dfrbp_2 stop holding a stored 1 at 6.56 years, sg13g2_dfrbpq_1 at 6.75 years (reports/end_of_life.md, `make lib` build 20261225T121317Z-8a5d0c6) |

Each delay and transition entry has the measured output at the table load and every other
output unloaded, the common use of Q_N. The fastest twin in build/lib/CORNER/fastest holds per
entry the fastest of the other output unloaded, at the table load and at the largest table load,
for minimum delays in hold checks (OpenSTA `read_liberty -min`). Setup and hold of D follow the
ageing paper's definitions (Section II.A), each table on its own index of
cells/constraint_index.toml, which spans the kit's whole range, 18.6 ps to 2.507 ns.

RESET_B to Q is a clear arc and RESET_B to Q_N a preset arc, each with the slower clock level in
the main library and the faster in the twin. An aged RESET_B arc with any entry faster than fresh is left out of both
libraries of that age (main and twin), and stands in signoff/pending with its worst entry.
Read main and twin of one age together, as `make lib` does with `twilight checks sta-pair`, and
OpenSTA sees the same groups in both. A design read at several ages in one OpenSTA session
meets the same warning, OpenSTA's Warning 1111, where one age has lost an arc that another
holds: reading the fresh and five-year libraries of `make lib` build 20261225T121317Z-8a5d0c6 as two
corners (`define_corners fresh aged`, `read_liberty -corner`) prints it for RESET_B to Q of every
cell and for RESET_B to Q_N of sg13g2_dfrbp_1 and sg13g2_dfrbp_2. doc/characterisation.rst gives the
conditions, and reports/end_of_life.md and doc/ageing_model.rst what the ages mean for a design.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice | every number in a library or report |
| yosys | mapping a register with reset onto each library written |
| OpenSTA (`sta`) | read by sign-off |
| `signoff` | the project's sign-off: `signoff run signoff/NAME.toml` |
| python3 (3.11 or newer), make, patch | the package, the job and the planted faults |
| setpriv (util-linux) | starts each ngspice run with a death signal, so it ends with a killed `twilight` |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending with its reason, and is not a sign-off.

## Cells

All six cells of the first release exist in the installed kit (ihp-sg13g2,
libs.ref/sg13g2_stdcell) under their own names, so no substitute is needed.

| cell | kind | built |
|---|---|---|
| sg13g2_dfrbp_1 | flip-flop, rising, clear | clock to output, clear (RESET_B to Q and Q_N), setup and hold of D, pin capacitance |
| sg13g2_dfrbp_2 | flip-flop, rising, clear, 2x output | clock to output, clear, setup and hold of D, pin capacitance |
| sg13g2_dfrbpq_1 | flip-flop, rising, clear, Q only | clock to Q, clear, setup and hold of D on its own index, pin capacitance |
| sg13g2_sdfbbp_1 | scan flip-flop, clear and set | not yet |
| sg13g2_dlhq_1 | latch, transparent high | not yet |
| sg13g2_dllrq_1 | latch, transparent low, clear | not yet |

What is not built or not met yet stands in signoff/pending, which CI prints.

## Layout

| folder | holds |
|---|---|
| twilight/ | the Python package (`python -m twilight.cli` or `twilight`) |
| cells/ | cells.toml (pin roles, mission levels, functions), constraint_index.toml (generated), ci_window.toml |
| decks/ | SPICE deck templates |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| libs/ | the per-cell parts of the full libraries (libs/parts), and the CI window libraries of the last CI run, generated |
| reports/ | short generated reports, and timing.md with the stage times |
| designs/ | small designs for the Yosys check |
| scripts/ | the stage timer, the stage-time table, the paper-table reader and the first-row investigation |
| tests/ | unit tests, tests/cases (our inputs), tests/fixtures (taken from elsewhere), tests/faults |
| doc/ | the ageing model, the characterisation conditions, the Liberty toolkit and the design review |
