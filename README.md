# twilight-lib

End-of-life timing for the SG13G2 flip-flops and latches inside our register-file
macros. From the kit's transistor netlist we compute how hard each transistor is
stressed in mission mode (TSP and TSwP), shift each device by the ageing model of
"Aging Effects Analysis in Flip-Flops" (Nunes, Butzen, Reis, Ribas), characterise
the fresh and aged cells in ngspice, and write Liberty that OpenSTA and Yosys read.
The ageing constants are an assumed ageing model, not foundry data
(doc/ageing_model.rst).

## On a fresh machine

    make lib     # characterise every cell built so far, fresh and at 1, 5 and 10 years, into build/lib
    make test    # unit tests, the CI sample characterised afresh, sign-off and our own checks

Each installs what it needs into a local virtual environment (.venv). Both expect
the installed ihp-sg13g2 kit under $PDK_ROOT (default /opt/pdk), and set PDK to
ihp-sg13g2 themselves. `make lib` runs one ngspice process per core unless JOBS is
set (`make lib JOBS=4`).

The CI sample is sg13g2_dfrbp_1 fresh and at five years, with setup and hold at five years
only, where the constraint gate judges them; the fresh sample holds the delay and
capacitance tables. `.ci/run` at 79d5fa3 took 3336 s on two cores (`taskset -c 0,1` on the
8-core build machine, empty HOME, clean clone, nothing else running): sample 2987 s (5594 s of
ngspice CPU in 1519 runs), unit tests 491 s beside it, sign-offs 6 and 62 s, the round trip
9 s, checks 257 s. That is inside the specification's 60 minutes and over the 45 minutes asked
of CI, which signoff/pending holds. At e16ebf7, with a `make lib JOBS=6` on the other six cores,
it took 3485 s, and a five-year setup and hold point there took 24.4 probes, 71.8 ns of simulated time and 7.6 s of ngspice CPU, against the aim of
24 probes a seeded point and 40 on average over a corner.

A direct call of a verb needs the same environment, because a login shell may name
another kit in PDK and the package then stops with "PDK is ...":

    export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
    .venv/bin/twilight stress sg13g2_dfrbp_1

The unit tests set PDK themselves, so `.venv/bin/python -m pytest tests` runs in any shell.

## Verbs

`make lib` runs them in this order. Times are for sg13g2_dfrbp_1 on this project's
8-core build machine, from the runs named in the last column.

| verb | writes | about | run |
|---|---|---|---|
| `twilight stress CELL` | CSV to standard output, or `--report reports/stress/CELL.md` | 0.4 s | `time twilight stress sg13g2_dfrbp_1` |
| `twilight age CELL --years Y` | build/netlist/aged_Yy/CELL.sp | 0.4 s | `time twilight age sg13g2_dfrbp_1 --years 5` |
| `twilight characterise --cells CELL --corners tt`, then the aged corners | build/runs/CELL/CORNER (decks, logs, waveforms), build/char/CORNER/CELL.json | about 23 min for both cells fresh with `--jobs 8`: 4130 s of ngspice CPU a cell, of which 3094 s for the 380 setup and hold points (24.2 probes and 8.1 s a point); 38 min for both cells at one and five years | the characterise stages of `make lib JOBS=8` at 86c2911, 1372 s fresh and 2273 s aged, with the probe's clear at 0.1 ns, beside a mutant run at nice 19 |
| `twilight constraint-index --cells CELL...` | cells/constraint_index.toml, reports/constraint_index.md; runs in build/runs/CELL/CORNER/constraint_index | 17 min for both cells fresh and at five years with `--jobs 6` (4059 s of ngspice CPU) | the run that wrote reports/constraint_index.md, `scripts/stage constraint-index twilight constraint-index --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 --jobs 6` on six of the eight cores, while a CI run had the other two; `make index` runs it, `make lib` does not |
| `twilight library --corner CORNER --cells CELL` | build/lib/CORNER/cells/CELL.lib, one a cell, and their merge build/lib/CORNER/*.lib; with `--fastest` the same under build/lib/CORNER/fastest | 3 s | `time twilight library --corner tt --cells sg13g2_dfrbp_1` |
| `twilight liberty roundtrip --kit FILE...` | the time of each file's round trip, on standard output | 9.8 s for the 18 files of the two cells' libraries and the six shipped files, 1.4 to 1.7 s a shipped file of 1.7 MB (typical 1.42 s: parse 0.65, write 0.01, parse again 0.55, second reading 0.21) | the round-trip stage on the libraries of `make lib`, at 1e9940a on one core while CI had two others |
| `twilight checks margin --fresh build/lib/tt --aged build/lib/aged_5y --cells CELL... --factor 1.1` | reports/margin.md | 0.3 s for both cells | the same libraries, at 4b481d5 |
| `twilight checks end-of-life --cells CELL` | reports/end_of_life.md, runs in build/runs/CELL/end_of_life (about 200 ngspice runs a cell) | 400 s for both cells with `--jobs 8`, about 1300 s of ngspice CPU a cell (2591 s in 404 runs), against about 4100 s a cell before the longest-phase check ran at 20 ps | the end-of-life stage at 86c2911, run after `make lib JOBS=8` on the same build, beside short trial runs and a mutant run at nice 19 |
| `twilight checks step-error --cell CELL --corners tt aged_5y` | reports/step_error.md, runs in build/runs/CELL/CORNER/step_error | 453 s with `--jobs 8` (1728 s of ngspice CPU in 39 runs) | the step-error stage at 86c2911, after the end-of-life stage |

`make lib` of both cells took 4855 s on the 8-core build machine at 86c2911 (JOBS=8, beside a mutant run at nice 19 and, in its last two stages, short trial runs), stage by stage
in doc/design_review.rst (P4): over the specification's 60 minutes, which signoff/pending
holds with the next levers.

`make lib` then holds every Liberty file it wrote and the six shipped sg13g2_stdcell files to
the round trip (`twilight liberty roundtrip --kit`, 1.4 to 1.7 s a shipped file in the run the table above names), and writes
reports/margin.md (`twilight checks margin`), which holds the five-year clock-to-output,
setup and hold tables against the fresh ones under a flat 10 percent margin.

The Liberty toolkit (`twilight liberty check`, `roundtrip`, `subset`, `merge`, `scale`) reads
any Liberty file and writes a new one whose first line names the command, never over its input
or into the kit. doc/liberty.rst gives the operations and the units that scale converts.

The other checks (`twilight checks aged-vs-fresh`, `fastest-twin`, `yosys-map`,
`pending`) read libraries and print their verdicts, each in a few seconds.
`twilight checks output-loading` reads the records in build/char and writes
reports/output_loading.md in under a second. `twilight checks constraint-gate` searches
setup and hold afresh at five fixed points between the constraint index points of each
library and at the middle of each table's worst cell, and holds the library's value to 3 ps;
at an age it also searches the first row unseeded and holds the library to it within 0.1 ps
(reports/constraint_gate.md).

Every stage of `make lib` and `make test` prints its wall time, the CPU time of all its
processes and the ngspice CPU time of the runs that went through twilight's run reader
(`scripts/stage`, with a ledger a stage in build/stages).

A characterise job leaves its result in its run folder once it has finished. If a run is
stopped or killed, the same command started again takes the finished jobs from there and
runs only the others, and its ngspice processes end with it. A changed netlist, ageing
constant, deck or measurement code makes every job run again, and `twilight library`
refuses a result whose netlist, constants or decks have changed since.

## Libraries

`make lib` writes one library per age into build/lib/CORNER, as the merge of one file a cell
in build/lib/CORNER/cells, and sign-off reads the merged library. Each delay and transition
entry is taken with the measured output at the table load and every other output unloaded,
the common use of Q_N. A twin library in build/lib/CORNER/fastest holds per entry the
fastest of the other output unloaded, at the table load and at the largest table load
(300 fF), for minimum delays in hold checks (OpenSTA `read_liberty -min`). Sign-off
judges the main library. Loading Q_N speeds up Q, which the twin covers. Loading Q slows
Q_N by at most 0.51 percent (1.4 ps), which is how optimistic the main table can be for setup when
the other output is heavily loaded. doc/characterisation.rst gives the conditions, and
reports/output_loading.md the figures per table from its characterise stage.

| corner | library | why |
|---|---|---|
| tt | yes | fresh |
| aged_1y | yes | every built cell works |
| aged_5y | yes | every built cell works |
| aged_10y | no | sg13g2_dfrbp_1 and sg13g2_dfrbp_2 stop holding a stored 1 at 6.56 years, so no built cell works at ten years |

Setup and hold of D follow the ageing paper's definitions (Section II.A), with every output
at 1 fF, on a constraint index of 19 D slews by 20 clock slews over the kit's whole range,
18.6 ps to 2.507 ns, chosen from the second differences of the fresh and five-year cells
(reports/constraint_index.md). D and CLK carry the kit's max_transition of 2.5074 ns, the
index end. doc/characterisation.rst gives the probes and searches.

A cell that stops working at an age is left out of that age's library, and a corner
where no cell works gets no library. The end-of-life ages, the device that fails first,
and what they mean for a design are in reports/end_of_life.md and doc/ageing_model.rst.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice | every number in a library or report |
| yosys | mapping a register with reset onto each library written |
| OpenSTA (`sta`) | read by sign-off |
| `signoff` | the project's sign-off: `signoff run signoff/NAME.toml` |
| python3 (3.11 or newer), make, patch | the package, the job and the planted faults |
| setpriv (util-linux) | starts each ngspice run with a death signal, so it ends with a killed `twilight` |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending with its reason, and is not a
sign-off.

## Cells

All six cells of the first release exist in the installed kit
(ihp-sg13g2, libs.ref/sg13g2_stdcell) under their own names, so no substitute is
needed.

| cell | kind | built |
|---|---|---|
| sg13g2_dfrbp_1 | flip-flop, rising, clear | clock to output, setup and hold of D, pin capacitance |
| sg13g2_dfrbp_2 | flip-flop, rising, clear, 2x output | clock to output, setup and hold of D, pin capacitance |
| sg13g2_dfrbpq_1 | flip-flop, rising, clear, Q only | not yet |
| sg13g2_sdfbbp_1 | scan flip-flop, clear and set | not yet |
| sg13g2_dlhq_1 | latch, transparent high | not yet |
| sg13g2_dllrq_1 | latch, transparent low, clear | not yet |

What is not built or not met yet stands in signoff/pending, which CI prints.

## Layout

| folder | holds |
|---|---|
| twilight/ | the Python package (`python -m twilight.cli` or `twilight`) |
| cells/ | cells.toml: pin roles, mission levels, functions; constraint_index.toml, generated |
| decks/ | SPICE deck templates |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| libs/ | committed Liberty samples of the CI sample, generated |
| reports/ | short generated reports |
| designs/ | small designs for the Yosys check |
| tests/ | unit tests, tests/cases (our inputs), tests/fixtures (taken from elsewhere), tests/faults |
| doc/ | the ageing model, the characterisation conditions, the Liberty toolkit and the design review |
