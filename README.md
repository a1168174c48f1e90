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
ihp-sg13g2 themselves.

## Libraries

`make lib` writes one library per age into build/lib/CORNER (tt, aged_1y, aged_5y,
aged_10y). Each delay and slew entry holds the slowest of the side states we simulate
(both outputs loaded, and each output loaded alone). A twin library in
build/lib/CORNER/fastest holds the fastest side state per entry, for minimum delays in
hold checks (OpenSTA `read_liberty -min`); sign-off judges the main library. A cell that
stops working at an age is left out of that age's library, and its end-of-life age
stands in reports/end_of_life.md. A corner where no cell works gets no library.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice | every number in a library or report |
| yosys | mapping a register with reset onto each library written |
| OpenSTA (`sta`) | read by sign-off |
| `signoff` | the project's sign-off: `signoff run signoff/NAME.toml` |
| python3 (3.11 or newer), make, patch | the package, the job and the planted faults |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending with its reason, and is not a
sign-off.

## Cells

All six cells of the first release exist in the installed kit
(ihp-sg13g2, libs.ref/sg13g2_stdcell) under their own names, so no substitute is
needed.

| cell | kind | built |
|---|---|---|
| sg13g2_dfrbp_1 | flip-flop, rising, clear | clock to output, pin capacitance |
| sg13g2_dfrbp_2 | flip-flop, rising, clear, 2x output | clock to output, pin capacitance |
| sg13g2_dfrbpq_1 | flip-flop, rising, clear, Q only | not yet |
| sg13g2_sdfbbp_1 | scan flip-flop, clear and set | not yet |
| sg13g2_dlhq_1 | latch, transparent high | not yet |
| sg13g2_dllrq_1 | latch, transparent low, clear | not yet |

What is not built or not met yet stands in signoff/pending, which CI prints.

## Layout

| folder | holds |
|---|---|
| twilight/ | the Python package (`python -m twilight.cli` or `twilight`) |
| cells/ | cells.toml: pin roles, mission levels, functions |
| decks/ | SPICE deck templates |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| libs/ | committed Liberty samples of the CI sample, generated |
| reports/ | short generated reports |
| designs/ | small designs for the Yosys check |
| tests/ | unit tests, tests/cases (our inputs), tests/fixtures (taken from elsewhere), tests/faults |
| doc/ | the ageing model and the design review |
