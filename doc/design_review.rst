Design review
=============

Each row is a case in which the plan failed or could fail, what we did about it,
and the test or run that covers it. Rows still to be built name the part of the
library they wait for; that part stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A PMOS shift of the wrong sign still leaves sg13g2_dfrbp_1 slower than fresh at light load, because the NMOS shifts dominate; sign-off cannot see it since netlist and library flip together.
     - serious
     - The writer test checks that every PMOS source raises its gate; a one-device DC run holds aged PMOS and NMOS current below fresh; the cell point is pinned at CLK to Q rising, 18.6 ps, 300 fF.
     - ``tests/test_ageing.py`` (writer signs, one-device DC), ``tests/test_characterise.py::test_pmos_sign_point`` with ``tests/cases/r1_point.toml``; fault ``pmos_shift_sign`` in ``signoff/ci-aged.toml``
   * - R2
     - Under the p = -5 TDDB law the RESET_B NMOS of sg13g2_dfrbp_1 (TSP 1) feed RESET_B into their stack nodes, and the cell stops capturing a 1 between 6.5 and 7.5 years; a bare measure reports a delay for a dead cell.
     - serious
     - Every transient checks the function first; a dead cell is a result, left out of that age's library while the others are written; end of life by ngspice bisection over age.
     - ``tests/test_characterise.py`` (ten-year case must not work, five-year case characterises), ``tests/test_waveform.py`` (glitch and settling limits), ``make lib`` with ``reports/end_of_life.md``
   * - R3
     - Setup and hold searches must visit skews where the flip-flop does not capture.
     - serious
     - A probe reads Q's final level first. A probe that does not end within 10 percent of the stored rail is the violating side, kept in the probe log; a missing crossing on a capture, a failed run or an unread line fails the point.
     - ``tests/test_constraint.py`` (stub with a missing measure and a glitch, each edge of the capture band, the real setup search from 60 to 200 ps against a 0.5 ps sweep of ``tests/cases/setup_sweep.sp``)
   * - R4
     - The paper's setup and hold definitions do not exist for latches.
     - serious
     - Not built yet: latch rules declared per cell in ``cells/cells.toml`` (``rule = "latch"``).
     - the latches, pending
   * - R5
     - Equal weights per kept state give a latch's clock a probability of 1/3.
     - serious
     - States weigh the probability of their pin values, shared among the memory values kept for them.
     - ``tests/test_stress.py`` with the latch in ``tests/cases/latch_tg.sp``; fault ``memory_nodes_zero``
   * - R6
     - Clear arcs get faster with age, so "every aged arc at least as slow as fresh" fails.
     - serious
     - The check stays. A clear arc with any entry faster than fresh, main or twin, is left out of both libraries of that age by one verdict from the records, and stands in ``signoff/pending`` with its worst entry; doc/ageing_model.rst gives the cause from knock-out runs. Any other faster entry is named in ``signoff/pending`` with both values.
     - ``tests/test_library.py`` (verdict just past the limit, main and twin, worst of two in both orders), ``tests/test_checks.py`` (listed absences), fault ``clear_verdict_main_only``; ``make lib`` (aged-vs-fresh, sta-pair)
   * - R7
     - A 4 by 4 constraint table misses 3 ps between points.
     - serious
     - The constraint index is chosen from second differences measured on the fresh and five-year cells along six lines of 17 candidate slews over the kit's range, 1.25 ps an axis, and reused at every age: 19 D slews by 20 clock slews (``reports/constraint_index.md``, G4).
     - ``twilight checks constraint-gate`` on the CI window fresh and at five years, and on the whole tables at every age in ``make lib`` (``reports/constraint_gate.md``); ``tests/test_constraint.py`` (lookup off the grid and in the last interval, index choice just past its bound)
   * - R8
     - CI does not fit 60 minutes on two cores.
     - serious
     - CI sample of sg13g2_dfrbp_1 fresh and at five years, stage times printed, measured under ``taskset -c 0,1``. No direct reruns at grid points; the probes of a search round share one transient, brackets are seeded from the point before or from the fresh table, and the index ends at 541.6 ps.
     - ``.ci/run`` on a clean clone under ``taskset -c 0,1`` with an empty HOME; the figures of the last run are in ``reports/timing.md`` (W5)
   * - R9
     - Aged input pins draw DC current through the TDDB resistors, so charge over swing is not a capacitance.
     - serious
     - Separate fresh and aged sign-off configurations with capacitance, leakage and energy marked as differing in the aged ones; our figure subtracts the resistor current; DC pin current recorded with every pin.
     - ``tests/test_ageing.py`` (RESET_B current at five years against the resistors), ``tests/test_characterise.py::test_aged_capacitance_against_netlist_without_resistors``
   * - R10
     - Solver tables built on intrinsic capacitances miss most of the charge.
     - serious
     - Not built yet.
     - the solver, pending
   * - m1
     - The 0.2 ps parabola residual holds only at 4 ps sample spacing or less.
     - minor
     - T_DQ is sampled every 2 ps, two each side of its lowest sample.
     - ``tests/test_constraint.py::test_setup_fails_just_past_the_residual_limit``
   * - m2
     - ngspice takes two threads, and runs at 27 C, unless told otherwise.
     - minor
     - Every deck sets ``num_threads=1`` and ``.temp 25``.
     - ``decks/``
   * - m3
     - The maximum time step moves measured times by about half a picosecond.
     - minor
     - Every delay transient has a fixed maximum step, a tenth of the output slew expected at its load, between 2 and 4 ps (the ceiling was 20 ps until the step check, P2). Setup and hold runs have a fixed 5 ps, a third of Q's transition at 1 fF.
     - ``twilight checks step-error`` in ``make lib`` (``reports/step_error.md``); sign-off ``arcs`` in CI; ``tests/test_constraint.py`` (the 0.5 ps sweep and the hold deck of ``tests/cases`` run at 4 ps and 2 ps)
   * - m4
     - The kit's 7 by 7 delay index is too coarse between points for some tables.
     - minor
     - Load points 6 fF and 12 fF added to the delay index, after sign-off's between-point check missed the Q_N fall transition of sg13g2_dfrbp_1 by 7 percent at 12.2 fF.
     - ``signoff run signoff/fresh.toml`` after ``make lib``; that point's 1.885 ns slew lies outside the CI window
   * - m5
     - The budget counted six constrained pins; there are eight.
     - minor
     - Budget corrected in the plan. Measured for the one constrained pin built so far: 19.8 core seconds a point of four searches fresh (2935 probes in 608 ngspice runs for 72 points) and 21.1 at five years (2424 probes in 669 runs), in ``make sample JOBS=7``.
     - ``constraint_cost`` in each record of build/char
   * - m6
     - The solver's ten-times speed aim did not close in a probe.
     - minor
     - Not built yet.
     - the solver, pending
   * - m7
     - K anchored at five years on Table II is not the time frame of our a.
     - minor
     - Both readings in ``doc/ageing_model.rst``; the literal, pessimistic anchor is kept.
     - ``tests/test_ageing.py::test_one_a_and_late_anchor``
   * - m8
     - One a for both device types gives an NMOS a 69.5 mV shift where the paper's row 2 has 40.49 mV.
     - minor
     - Shown in ``reports/exponents.md``; the pessimistic choice is kept.
     - ``tests/test_ageing.py::test_one_a_and_late_anchor``

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A cell that the model kills before ten years would hold a pending row that no later work can clear, so no release could be cut; a ten-year corner of dead cells has nothing to sign off, and a latch-only library cannot map a register with reset.
     - serious
     - A confirmed end of life is a result in ``reports/end_of_life.md``, not a pending row. Each sign-off configuration names the cells that work at its corners, and a corner where no cell works has none. The ``aged_10y`` corner keeps one pending row, which goes once a cell that works at ten years is built and signed off there. The Yosys check applies where the library holds one of our flip-flops with clear.
     - ``make lib`` end-of-life stage; ``tests/test_checks.py`` (end of life, mapping)
   * - S2
     - Tables of the slowest side state give OpenSTA a late minimum delay, so hold slack comes out high. In the clock-to-output run of the fastest-side-state test (18.6 ps, 39 fF), CLK to Q rising of fresh sg13g2_dfrbp_1 is 280.0 ps with both outputs loaded and 290.2 ps with Q loaded alone.
     - serious
     - A twin library per corner holds the fastest side state per entry (``build/lib/CORNER/fastest``). Sign-off judges the slowest library. OpenSTA hold timing with the twin waits for the register bank.
     - ``tests/test_characterise.py::test_twin_holds_the_other_output_at_the_largest_load``, ``twilight checks fastest-twin`` in CI; register bank, pending

Review of the end-of-life, side-state and twin-library changes
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The end-of-life age belongs to one deck: a cell near its end still captures when data is set up earlier, so the age moves with the deck's setup margin.
     - serious
     - The age is taken with the characterisation deck itself (data 1.5 half periods before each edge), so the library and the report agree; the report says so.
     - ``reports/end_of_life.md``
   * - E2
     - A deck or cell-list fault that kills a cell could pass as an end of life.
     - serious
     - A fresh cell that fails its function is an error, and so is a cell that works again after failing; the report names the first failure seen.
     - ``tests/test_characterise.py::test_fresh_cell_that_fails_its_function_is_an_error``, ``tests/test_checks.py`` (end of life)
   * - E3
     - A regression that kills a cell early would drop it from the libraries, and a configuration built from what works would shrink with it.
     - serious
     - The configurations are committed and name their cells, so sign-off fails on a cell missing from a library; ``ci-aged.toml`` always names the sample at five years.
     - ``signoff run signoff/ci-aged.toml`` in CI
   * - E4
     - If the Yosys check decided from the library alone, a writer that drops the clear would turn a flip-flop library into N/A.
     - serious
     - The check decides from ``cells/cells.toml`` and fails when one of our flip-flops with clear lost it. Registers on another cell and generic cells left (read from Yosys statistics, inverters included) fail.
     - ``tests/test_checks.py`` (mapping)
   * - E5
     - The twin library is judged by no sign-off check and could pick the wrong state unseen.
     - serious
     - Every twin entry must be at most its main entry over the same tables, and one point is compared with a hand-written deck.
     - ``twilight checks fastest-twin`` in CI, ``tests/test_characterise.py::test_twin_holds_the_other_output_at_the_largest_load``
   * - E6
     - Hold tables in the twin taken from the fastest state would be optimistic, since OpenSTA reads hold from the minimum library.
     - serious
     - Not built yet: the twin copies the constraint groups of the main library unchanged.
     - setup and hold, pending
   * - E7
     - Side states beyond the output loads (SET_B, SCE, SCD, the clear arcs) must be the same set for the slowest and the fastest table, and for direct-run checks.
     - minor
     - Not built yet: one set of side states per arc, slowest for the main library, fastest for the twin, slowest for direct runs.
     - clear and preset arcs, sg13g2_sdfbbp_1, setup and hold, pending
   * - E8
     - The end-of-life age under the other reading of the K anchor is about a year later.
     - minor
     - One anchor is kept (m7); the report labels the assumed ageing model.
     - ``doc/ageing_model.rst``

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The end-of-life age of sg13g2_dfrbp_1 was right but its explanation was not. The cell captures, then its slave latch loses a stored 1 while the clock is low, with net11 lifted through XN13's resistor (12.8 kOhm at the end of life, not 2 kOhm). The age also depends on how long the clock stays still.
     - serious
     - The function check asks every captured level to stand at the end of both clock phases after its edge. The end-of-life scan runs a stopped clock (100 ns a level) and the library's longest phase, under both K anchors, and takes each TDDB resistor and shift source out in turn to name the device that fails first. The ageing notes now say only what these runs show.
     - ``tests/test_end_of_life.py::test_xn13_resistor_fails_first``, ``test_retention_against_a_second_simulation`` (hand-written deck at 6.55 and 6.6 years), ``tests/test_waveform.py`` (retention limits); ``reports/end_of_life.md`` from ``make lib``
   * - L2
     - A ten-year corner row that waits for a cell working at ten years could never clear, since every cell may die before then, and would block every release.
     - serious
     - A confirmed end of life before ten years is a result. The ten-year row stands per cell only while the cell is unbuilt or its end of life is unconfirmed.
     - ``signoff/pending``, ``reports/end_of_life.md``
   * - L3
     - Bad inputs were accepted or stopped with a bare exception: a non-numeric or suffixed width, an age of a million years, a cell-list pin the subcircuit lacks, an unknown corner, a table row of the wrong length, a stale result record, a killed run that left ngspice running and restarted from nothing.
     - serious
     - Each stops with the file and line, or the cell, pin or value, before writing anything. SPICE numbers are read with their scale suffixes, the model stops at ten years, records carry hashes of their netlist, constants and decks, and finished jobs resume after a kill while ngspice ends with its parent.
     - ``tests/test_netlist.py``, ``test_cells.py``, ``test_ageing.py``, ``test_stress.py``, ``test_cli.py``, ``test_characterise.py``, ``test_library.py``, ``test_resume.py``
   * - L4
     - Thirteen random mutants survived the unit tests, and one hung the end-of-life bisection, which had no step limit.
     - minor
     - The bisection stops after a fixed count of steps and fails. Each real survivor has a test that kills it.
     - ``tests/test_end_of_life.py::test_bisection_stops_at_its_step_limit`` and the tests listed with L3
   * - L5
     - A login shell that names another kit in PDK failed 19 unit tests and errored 11.
     - minor
     - The tests set PDK themselves, and the README says what a direct call needs.
     - ``tests/conftest.py``

Review of the two-output tables
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - On-grid error against sign-off's direct runs of up to 4.48 percent, half a point from the bound (sg13g2_dfrbp_2, CLK to Q fall, 18.6 ps, 64.8 fF, 269.6 ps against 258.0 ps). Sign-off's decks load every output at the table load, and Q is slower with Q_N open. A hand-written deck gives 269.4 ps with Q_N open and 258.0 ps with Q_N at 64.8 fF.
     - serious
     - The main tables keep every other output unloaded, the common use and the slow side for Q, and both library comments state the condition. The gap is the loading, not the model, and is reported per table (up to 6.3 percent fresh and 6.7 percent at five years, at entries sign-off did not sample). Where sign-off's first run misses, its decks run the other output again at the table load, at 1 fF and unloaded, and the item's range holds our open state (sg13g2_dfrbp_2 at one year, Q rise transition, 329.4 ps, 6 fF: table 29.68 ps, ngspice 29.65 to 32.06 ps).
     - ``tests/test_characterise.py::test_open_and_equal_states_against_a_second_simulation`` (each output edge with the other open, and Q fall with Q_N equal, within 0.5 percent); ``reports/output_loading.md``; ``signoff run signoff/fresh.toml`` after ``make lib``
   * - T2
     - A twin taken with both outputs at the table load is 20 ps late for hold (sg13g2_dfrbp_2, Q rise, 18.6 ps, 1 fF: 220.4 ps, against 200.2 ps with Q_N at 300 fF).
     - serious
     - The twin takes, per entry, the fastest edge of the other output unloaded, at the table load and at the largest table load.
     - ``tests/test_characterise.py::test_twin_holds_the_other_output_at_the_largest_load``, ``twilight checks fastest-twin`` in CI
   * - T3
     - A twin built from the two ends of the other output's load misses a dip in between.
     - minor
     - The equal-load run is in the twin at every entry. The report gives how far it lies outside the two ends (at most 0.3 ps), and one point is swept over 0, 1, 20 and 300 fF. A dip between other loads is not looked for.
     - ``tests/test_characterise.py::test_twin_holds_the_other_output_at_the_largest_load``, ``reports/output_loading.md``
   * - T4
     - The plan's figure that loading Q_N equally slows Q fall by 4.5 percent at 64.8 fF has the wrong sense. 4.5 percent is our table, taken with Q_N open (269.6 ps), over sign-off's run with Q_N loaded (258.0 ps). Q_N at the table load speeds Q fall there by 4.2 percent.
     - minor
     - The documents give the measured sense.
     - ``tests/test_characterise.py::test_open_and_equal_states_against_a_second_simulation``
   * - T5
     - Loading the other output also moves transitions, so the main table's transition can be optimistic for the next stage when Q_N is loaded.
     - minor
     - Reported per table. Q_N at the table load slows the Q transition by up to 10.1 percent (3.2 ps, sg13g2_dfrbp_2 at five years, 2.507 ns, 6 fF). No table holds the loaded transition for maximum timing.
     - ``reports/output_loading.md``

Review of setup and hold
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - The plan's seven or eight points an axis miss 3 ps over the kit's range. Second differences measured along the index lines at 1.25 ps an axis asked for 17 by 13 points up to 2.507 ns (lines to 2.507 ns, five of the six lines of each cell), 11 by 11 up to 999.8 ps and 8 by 9 up to 541.6 ps. A CI run on two cores with the 11 by 11 index, while a ``make lib`` of five jobs shared the machine, had finished 6 of the 21 jobs of the fresh sample after 18 minutes, on course for well over 60 minutes, and was stopped.
     - serious
     - The index first ended at 541.6 ps with a max_transition there. It now spans the kit's range (G4), at 19 by 20 points.
     - ``reports/constraint_index.md``; ``twilight checks constraint-gate``
   * - H2
     - A probe's T_CQ depends on the probe before it. In a trial without a first edge for the probes that start low, the same probe read 0.64 ps apart after a capture of 1 and after a capture of 0, too rough for the 0.2 ps residual. The netlist suggests the node between XN5 and XN6, which floats while the clock is low; no run has singled it out.
     - serious
     - Every probe clears the cell and stores its starting level on a fast clock edge of its own, including the probes that start low.
     - ``tests/test_constraint.py::test_probe_does_not_depend_on_the_probe_before``
   * - H3
     - Many probes side by side in one transient, one instance each, take the union of every instance's time points, and one transient a probe pays an ngspice start and an operating point each time.
     - minor
     - The probes of a round follow one another in one transient of one instance.
     - cost per point in the records (``constraint_cost``) and in ``reports/constraint_index.md``
   * - H4
     - A round of probes runs past 100 ns, where PWL times written with six digits round to 1 ps and D lands off its skew.
     - serious
     - The constraint decks write times with 12 digits.
     - ``tests/test_constraint.py::test_probe_times_keep_their_digits_late_in_a_run``
   * - H5
     - ngspice now and then prints its progress line into the middle of an echoed result line ("RESULT ru Reference value : ..."), which the run reader refuses.
     - minor
     - Every deck sets ``norefvalue``.
     - ``decks/``
   * - H6
     - The operating point under the clear has floating nodes; ngspice warns of a singular matrix and solves it by gmin stepping, and the run reader took the warning as fatal.
     - minor
     - The reader passes exactly that warning when the next two notes say gmin stepping started and completed.
     - ``tests/test_spice.py`` (gmin stepping finished, not finished, a singular matrix elsewhere)
   * - H7
     - With the first clock edge 0.12 ns after the clear, the five-year sg13g2_dfrbp_1 has not yet taken D into its master and stores nothing, which read as a cell that does not work.
     - serious
     - The first edge comes 0.25 ns after the clear, and a probe whose Q is not at its starting rail fails the point instead of declaring the cell dead, so only the function check of the delay runs decides whether a cell works at an age.
     - ``make sample``; ``tests/test_constraint.py::test_probe_fails_when_q_does_not_start_at_the_other_rail``
   * - H8
     - A parabola through five samples 2 ps apart reads a lopsided T_DQ late: 0.3 ps on the stub of the search test, whose least T_DQ lies at 110 ps.
     - minor
     - None; the definition fixes the fit. The stub test holds the result to 0.5 ps.
     - ``tests/test_constraint.py::test_setup_search_on_a_stub_with_a_missing_measure_and_a_glitch``

Review of the constraint searches and the range
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The cost figures did not agree with each other (3513 s for a CI run, 1730 s in another run of the same code), so no lever could be priced.
     - serious
     - Every stage prints its wall time, the CPU time of all its processes and the ngspice CPU time of its runs, and each record gives probes, simulated nanoseconds and ngspice CPU seconds per constraint point and search. The baseline, at 3a72556 on a clean clone under ``taskset -c 0,1`` with an empty HOME: sample 1437 s (ngspice 2436 s CPU in 1303 runs), unit 371 s beside it, sign-offs 7 and 42 s and checks 22 s, about 1520 s in all; 40.8 probes, 76.9 ns simulated and 8.8 s ngspice CPU a point fresh, 33.7, 65.0 ns and 7.8 s at five years. The 3513 s was not reproduced and its cause was not found.
     - ``scripts/stage`` lines of ``.ci/run`` and ``make lib``; ``constraint_cost`` in the records
   * - G2
     - Probes went to poor seeds: the first point of an aged column started from the fresh value unshifted.
     - serious
     - A first row (the fastest D slew) is searched at each age before the columns, which start from it. Setup keeps the lattice path (the seed and 4 ps each side, then 2 ps, five probes) and falls back to downhill widening and golden section on the 2 ps lattice; hold closes with Illinois and two probes 0.1 ps apart about each estimate, bisecting where the violating end did not capture or a step did not halve the bracket. Points along a line are seeded on a parabola through the three before. An aged line seeded from fresh values moved by the shift of the point before took 32.7 probes and 10.9 s a point at five years (``make sample JOBS=8``); moved by the shift extrapolated along the line, 22.6 probes and 7.0 s. In the CI run at the landing commit: 24.4 probes, 68.1 ns and 7.0 s ngspice CPU a point at five years.
     - ``tests/test_constraint.py`` (five probes for a good seed, poor seeds, a case just past each step limit, shifts along a line); the records
   * - G3
     - A hold probe's clock-low time before the edge grows with D's slew, and at five years T_CQ depends on it: hold rise of sg13g2_dfrbp_1 at 18.6 ps, long-hold T_CQ 181.45 ps at a 0.5 ns low time and 180.86 ps at 10 ns; the hold itself moved from -18.91 to -22.19 ps with 2.6 ns more low time for probes and reference alike.
     - serious
     - Each hold search takes its own long-hold reference, placed as its probes at the search's first skew. A fixed short low time with D's slow change begun while the clock is high was tried and dropped: it moved hold at D 2.507 ns by 73 ps at five years. The case that the five-year reference agrees within 0.02 ps between D at 18.6 ps and at 2.507 ns fails at 0.45 ps and stays as a listed miss.
     - ``tests/test_constraint.py::test_five_year_reference_holds_between_fast_and_slow_d`` (listed miss, ``signoff/pending``); ``test_long_hold_reference_is_placed_as_a_probe_at_its_skew``
   * - G4
     - The index stopped at 541.6 ps, and was chosen from fresh curvature alone.
     - serious
     - ``twilight constraint-index`` runs its lines on both cells fresh and at five years over the kit's whole range; at 1.25 ps an axis it asks for 19 D slews by 20 clock slews, the five-year curves setting most intervals, and D and CLK keep the kit's max_transition of 2.5074 ns. The gate adds the middle of each five-year table's worst cell by its own second differences (estimates up to 1.40 ps) to its five fixed points. Worst gate error 1.09 ps in the CI run.
     - ``reports/constraint_index.md``; ``twilight checks constraint-gate``; ``tests/test_constraint.py`` (worst cell in both places, gate points)
   * - G5
     - A seeded search whose bracket is centred on its seed returns the seed's digits for any root just below it, so an aged point could look unmoved (hold rise at 18.6 ps read -18.8281 ps fresh and at five years).
     - serious
     - At every age the gate searches each first-row point again unseeded and holds the library to it within 0.1 ps; worst 0.054 ps at five years in the CI run. The point itself was not stuck: the search of the earlier code gave -18.91 ps unseeded at five years. A second simulation outside the project gave -20.25 ps; with our decks T_CQ grows 4.989 percent at -18.83 ps and 5.157 percent at -20.25 ps, so 0.3 ps of T_CQ between the two sets of decks makes the gap.
     - ``twilight checks constraint-gate`` (first row, unseeded) in CI and ``make lib``
   * - G6
     - The whole range costs too much for CI: the sample fresh and at five years took 6674 s of ngspice CPU in ``make sample JOBS=8`` with the new searches, about 56 minutes of two cores before the unit tests and the gate. A longer maximum step is no way out: 10 ps moved hold by up to 2.8 ps and 20 ps by up to 49 ps, and shorter fixed probe times made a setup fit miss its residual.
     - serious
     - The probe stops a fixed clock tail after its edge (half the clock ramp, or 0.2 ns and an eighth of it if less), cutting a slow clock or D ramp that is still running. CI characterises setup and hold at five years only, where the gate judges them, and its fresh sample holds delay and capacitance; ``make lib`` and ``make signoff`` keep setup and hold at every age. CI took 2417 s on two cores (sample 2102 s, unit 323 s beside it, sign-offs 51 s, checks 249 s).
     - ``.ci/run`` on a clean clone under ``taskset -c 0,1``; ``tests/test_constraint.py::test_slow_ramps_are_cut_where_their_probe_stops``

Review of the characterise package, the time step, the end-of-life cost and the probe's clear
---------------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - ``twilight/characterise.py`` held 1005 lines (corners and index, decks, the delay job, constraint rounds, capacitance, job keys and cache, records and the command), and the clear, preset, scan and latch arcs to come would all have landed in it.
     - minor
     - ``twilight/characterise/`` has a module a concern (corners, decks, delay, setup_hold, capacitance, jobs, records); the largest is ``jobs.py`` at 367 lines. The two sample libraries of ``make sample`` rebuilt byte for byte at the split, before any step changed.
     - the unit tests; the sample libraries in ``libs/``
   * - P2
     - A delay deck's step of up to 20 ps moved delay by up to 1.12 ps and transition by 0.64 ps from 12 fF up, against a 1 ps step with reltol 1e-4.
     - serious
     - Delay steps are a tenth of the expected output transition between 2 and 4 ps, and ``twilight checks step-error`` holds a fixed list of points to a tenth of each bound. Worst errors in ``make lib`` at 86c2911: delay 0.084 ps, transition 0.080 ps, setup 0.080 ps, hold 0.205 ps (bounds 0.2, 0.2, 0.3, 0.3 ps); at e16ebf7, with the 0.25 ns clear, the same but hold 0.203 ps (``reports/step_error.md``).
     - ``twilight checks step-error`` in ``make lib`` (``reports/step_error.md``); ``tests/test_step_error.py`` (a case just past each bound, a missing reference run)
   * - P3
     - The end-of-life scan cost about 4100 s of ngspice CPU a cell, 2900 s of it in 50 longest-phase checks at the delay deck's step.
     - serious
     - The longest-phase check runs at a 20 ps step, and the knock-out bisections gallop up from the end of life. In ``make lib`` at 86c2911 the scan of both cells took 2591 s of ngspice CPU in 404 runs (about 1300 s a cell, 400 s wall on 8 cores). Every age of ``reports/end_of_life.md`` stayed the same under both K anchors and both clocks (6.56 and 7.78 years for both cells), the same 14 removals restore function, and the ages without each moved by at most 0.02 years. At e16ebf7 the same scan took 2311 s in 404 runs, its first minutes beside the end of the gate stage and ``make signoff``, and gave the same report.
     - ``tests/test_end_of_life.py`` (the gallop); the end-of-life stage of ``make lib``
   * - P4
     - ``make lib`` of the two cells is over the 60 minutes on 8 cores: at 86c2911, 4855 s (netlists 2 s; fresh 1372 s wall, 9483 s ngspice CPU in 3017 runs; aged 2273 s, 16984 s in 5355 runs; library 7 s; constraint gate 330 s, 1987 s in 926 runs; end of life 400 s, 2591 s in 404 runs; step check 453 s, 1728 s in 39 runs; the gate stopped that run at one year (P5), and its last two stages then ran with the same commands outside make).
     - serious
     - None yet; it stands in ``signoff/pending`` with the stage figures and the next levers. Setup and hold take about 75 percent of the characterise stages (3094 s of 4129 s ngspice CPU for the fresh sg13g2_dfrbp_1, 380 points at 24.2 probes and 8.1 s a point).
     - ``scripts/stage`` lines of ``make lib``; ``signoff/pending``
   * - P5
     - The first-row check of the constraint gate failed at one year in ``make lib`` at 86c2911: 14 of 160 seeded first-row values lay more than 0.1 ps from the unseeded search, up to 0.478 ps (setup fall of sg13g2_dfrbp_2 at clock 470.1 ps). A probe read T_DQ 0.19 ps higher after a probe that ended with Q at 1 than after one that ended at 0, with the 0.1 ns clear (trial rounds; which node carries it was not run down), and a setup fitted through such samples moves with the order of its probes. At five years the same check passed at 0.068 ps.
     - serious
     - The clear lasts 0.25 ns; over six preceding probes the same probe then spreads by 0.0003 ps (0.0032 ps at 0.15 ns, 0.001 ps at 0.2 ns). In ``make lib`` at e16ebf7 the one-year first row then agreed within 0.001 ps for setup fall (0.478 ps before) and 0.098 ps for hold fall; two of its 160 points still miss 0.1 ps, setup rise of sg13g2_dfrbp_2 at clock 46.6 ps by 0.180 ps and hold rise of sg13g2_dfrbp_1 at clock 216 ps by 0.169 ps (0.165 ps at 86c2911, so not the clear). They stand in ``signoff/pending`` as a listed miss; the 3 ps gate itself passed at every age (worst 1.34 ps). ``make lib`` no longer stops on a listed miss (W2), and their causes are in W3.
     - ``tests/test_constraint.py::test_probe_does_not_remember_the_last_q_of_the_probe_before_at_one_year``; ``twilight checks constraint-gate`` in ``make lib``
   * - P6
     - The same commit (9878bc8) characterised fresh in 1145 s wall and 7909 s of ngspice CPU on one 8-core machine and in 2040 s and 13836 s on another, with equal probe counts, so a figure from one run says little about another machine.
     - minor
     - Every figure in the README and here names its run and commit; the budgets are read off one run.
     - ``scripts/stage`` lines
   * - P7
     - A mutant draw of seed 20261230 left twelve behaviours alive (constraint seeds along a line and across ages, index candidates and splits, the line job's stored result, the clear ramp, the loading report's unit and tie, the stress round limit, the clock pin and the capacitance unit).
     - minor
     - A short test for each, each seen to fail on its mutant applied to a copy of the package. A new draw of 40 mutants, seed 20261227, over every module (operators, comparisons and constants changed one at a time, each run against the test files that import its module, at e16ebf7) killed 20. Tests for five of the survivors (the hold bracket widening down from its lowest skew, the index file read back, the first run's folder and the retry's, the ff group, the output pins' direction) each failed on their mutant, which makes 25 of 40. Of the other 15, ten change only message, report or log text or an argparse word that no test parses, two move a float comparison onto equality, and three stay open: the capacitance deck's level after the stop for a pin that rests high, the number of clock slews in the end-of-life deck, and the index measurement's test for the fastest line, which no unit test runs.
     - ``tests/test_constraint.py``, ``tests/test_characterise.py``, ``tests/test_loading.py``, ``tests/test_stress.py``, ``tests/test_library.py``
   * - P8
     - CI is over the 45 minutes asked of it: 3485 s on two cores at e16ebf7 (sample 3119 s, 5825 s of ngspice CPU in 1519 runs; unit tests 387 s beside it; sign-offs 66 s; checks 282 s), while a ``make lib`` of six jobs had the other six cores; 2417 s at 69d8591 before the shorter delay steps and the longer clear, with nothing on the other cores; the share of each in the growth was not measured. At 578a508 on eight cores with nothing else running, CI took 1248 s. At 79d5fa3, on two cores with nothing else running, it took 3336 s (sample 2987 s, 5594 s of ngspice CPU), so the other cores' load made little of the difference. The specification's 60 minutes hold, with little to spare.
     - serious
     - The CI sample's tables became a window of the release tables (W1); W5 gives the time of ``.ci/run`` after it.
     - ``.ci/run`` on a clean clone under ``taskset -c 0,1``
   * - P9
     - ``twilight checks reference-report`` stopped on sign-off's reference table once the libraries held setup and hold: sign-off writes constraint rows there, whose kit values can be zero or negative, and the reader refused every row without a positive kit value.
     - minor
     - Constraint rows are read apart and reported as ours minus the kit's in ps (median and worst per timing type and table), beside the percent histograms of the delay and transition tables; a kit value that is not positive is still refused in a delay table.
     - ``tests/test_checks.py`` (both orders, zero and negative kit values, a short constraint row)

Review of the Liberty toolkit
-----------------------------

A fresh review of the toolkit's plan, given the specification and the plan only.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - A library or part from an earlier run outlives a build that stopped (a failed point, a stale record), and sign-off or a timing run then reads the older file; a cell dead at an age keeps its part, or its twin keeps it.
     - serious
     - ``twilight library`` deletes the library and the parts of every named cell when it stops for any reason, deletes the part of a cell that does not work, and deletes the library where no cell works. The main library and its twin are built by the same code from the same records, and ``twilight checks fastest-twin`` fails on a named cell that is missing from either (run on a twin subset to sg13g2_dfrbp_1 alone). A library merges exactly the parts written in the same call, for the named cells.
     - ``tests/test_library.py`` (a build that stops, a cell that stops working, the merge of its parts)
   * - K2
     - The round trip reads the file and its written text with the same parser, so a parser that misreads the input (a value split in two, a lost token) writes and reads its own mistake back unchanged.
     - serious
     - A second reading with a plain tokenizer and a brace stack, outside the lark grammar, compares each group's statements in the input and in the written text, which the proof then needs as well. An OpenSTA comparison of both files was not taken up: in the review's trial run OpenSTA's written Liberty left out the ff, statetable and wire-load groups, which the statement reading covers.
     - ``tests/test_toolkit.py`` (a parser that misreads its input, the tokenizer on a split value); fault ``liberty_writer_first_name``
   * - K3
     - A table with a letter in a number, a short row, a falling index or an undefined template parses and round-trips, since values are kept as text; in the review's trial runs OpenSTA only warned and Yosys read it.
     - serious
     - Every toolkit command and the round trip check each table (plain decimal numbers, rows and columns as the table's or template's indices, each index rising, a template that exists or scalar) and stop with the file and line; every file a command writes is checked before it is written.
     - ``tests/test_toolkit.py`` with ``tests/cases/liberty_table_*.lib``
   * - K4
     - Comments are not kept, so a notice written as a file comment would be lost in a merge.
     - serious
     - None needed: the notice is the library's and every aged cell's ``comment`` attribute, which the parser keeps as written.
     - ``tests/test_library.py::test_aged_library_and_its_cells_carry_the_notice_after_the_merge``
   * - K5
     - A flat factor on a setup or hold table that crosses zero moves the negative entries the optimistic way, and an aged-over-fresh ratio near zero sets any covering factor.
     - serious
     - Ratios and the covering factor use only entries whose fresh value is above zero, the report says when no factor covers a kind, and it gives the least flat adder in ps beside the factor.
     - ``tests/test_margin.py``
   * - K6
     - A margin report of clock to output and setup alone reads as if the factor covered ageing, while a hold time moved 15.2 ps in five years in the plan's review (G2).
     - serious
     - Hold is compared under the same factor and reported with its adder.
     - ``tests/test_margin.py``; ``reports/margin.md``
   * - K7
     - Two clock-to-output arcs of one pin that differ only in ``when`` would be matched against each other's aged twin.
     - minor
     - The margin's key holds ``when``; an arc in one library and not the other, a repeated key, another index or another size stops the report.
     - ``tests/test_margin.py``
   * - K8
     - A scaled library keeps its templates' indices in the old unit.
     - minor
     - Scale converts template indices by their variables, and refuses an unknown variable.
     - ``tests/test_toolkit.py`` (one unit alone, both units); fault ``scale_load_axis_in_time``
   * - K8
     - A scaled library keeps its templates' indices in the old unit.
     - minor
     - Scale converts template indices by their variables, and refuses an unknown variable.
     - ``tests/test_toolkit.py`` (one unit alone, both units); fault ``scale_load_axis_in_time``
   * - K9
     - A part that keeps the kit's ``default_wire_load`` without its wire-load groups names a group that is not there.
     - minor
     - None needed for our parts, whose header takes no wire-load attribute; a kit subset keeps every group outside the cells except unused templates.
     - ``tests/test_toolkit.py::test_subset_of_the_shipped_library_without_our_cells``


Review of the CI window and a ``make lib`` that runs to its end
----------------------------------------------------------------

Findings of the review runs after the toolkit landing, and of our own runs while repairing them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - A sample library passes for a release one. The fresh CI sample held no setup and hold, and the platform's gcd timed with it linked all 35 registers to our cell with no setup check and a setup slack of 0.391 ns; a windowed library under the release name was extrapolated by OpenSTA with no warning, 474 ps optimistic for hold at D 2.507 ns (H1).
     - serious
     - The CI sample characterises a window of every table (cells/ci_window.toml, by range, whose ends must be points of the release index), fresh and at five years, with setup and hold at both. Its runs, records and libraries go to build/ci_window under names ending in ``_ci_window``, D and CLK carry the constraint window's end (216 ps) as max_transition, and ``twilight checks release-index`` in ``make lib`` and ``make signoff`` fails on any table whose index is not the whole release index. CLK keeps 216 ps rather than its delay window's 329.4 ps, so that no clock slew reads a constraint table past its end; sign-off takes its points from the tables, not from max_transition (it simulated CLK to Q_N at 251.7 ps in the CI run). ``signoff/ci-fresh.toml`` marks setup and hold as differing again.
     - ``tests/test_window.py``; ``tests/test_library.py`` (window name, folder and comment, records of another window, the release index, the committed window samples); ``.ci/run``
   * - W2
     - ``make lib`` stopped at its gate stage on a listed miss (two one-year first-row points past 0.1 ps), so the end-of-life and step stages never ran from the README's command.
     - serious
     - The two listed cases of the constraint gate, the first row seeded against unseeded and the long-hold reference across D slews (now run by the gate at every corner), write a miss into ``reports/constraint_gate.md`` and ``signoff/pending`` with its point and values and leave the stage passing; a 3 ps gate miss, a failed run and an unreadable result still fail it. ``make lib`` at 1505011 ran from an empty build/ to its last stage in 6742 s on six cores (``reports/timing.md``), listing the same two one-year first-row points and the reference case at every age, and ``make signoff`` passed on its libraries (SIGNOFF PASS fresh and aged).
     - ``tests/test_constraint.py`` (a first-row difference just past 0.1 ps and a gate error just past 3 ps, each with the search above and below the library; a reference difference just past 0.02 ps; a failed search or reference run)
   * - W3
     - The cause of the two one-year first-row misses was not known.
     - serious
     - ``scripts/first_row_step.py`` searched both points again seeded and unseeded at 5 ps and at 1 ps (``reports/first_row_step.md``). Hold rise of sg13g2_dfrbp_1 at clock 216 ps differs by 0.169 ps at 5 ps and 0.016 ps at 1 ps, so the step's noise is its cause. Setup rise of sg13g2_dfrbp_2 at clock 46.6 ps differs by 0.180 ps and still 0.114 ps at 1 ps: a probe's T_CQ depends on the probe before it in the same run (278.531 to 278.579 ps at 120 ps skew), with the stack nodes net9 and net3 reaching the probed edge at different levels, and on a T_DQ that is flat within 0.06 ps this moves the lowest sample and the five-point fit by 2 ps. No fix yet: the bound stays, both stay listed misses, and a lead-in that sets net9 and net3 alike before every probe is the lever (doc/characterisation.rst).
     - ``reports/first_row_step.md``; ``tests/test_constraint.py::test_setup_rise_probe_at_one_year_does_not_remember_the_probe_before`` (listed miss, ``signoff/pending``)
   * - W4
     - Hold rise of sg13g2_dfrbp_1 at the fastest slews is not monotonic in age (-18.80, -15.14 and -19.31 ps at 0, 1 and 5 years in a second simulation), and the documents did not say why.
     - minor
     - ``twilight checks reference-point`` (a stage of ``make lib``) puts setup and hold at the fastest slews at 0, 1 and 5 years side by side and searches them again with every TDDB resistor, every shift, or the resistors of each gate net taken out. The shifts move hold rise 4.1 ps later at one year and 7.1 ps later at five; at five years the resistors pull it back by 7.1 ps, 6.5 ps of it through the three RESET_B resistors. Without any resistor it is -11.76 ps, against -12.10 ps in the second simulation. doc/ageing_model.rst gives the figures.
     - ``reports/reference_point.md``; ``tests/test_reference_point.py``
   * - W5
     - CI had no room left: 3336 s on two cores at 79d5fa3 and 4097 s at 06f28d4 with one sample cell, of which about 2900 s of ngspice CPU went to the 380 five-year setup and hold points.
     - serious
     - The CI sample's tables are a window (W1): delay and transition 4 by 6, setup and hold 5 by 6, fresh and at five years, 30 constraint points a corner against 380. ``.ci/run`` at 9053e80 took 805 s on two cores (``taskset -c 0,1``, empty HOME, clean clone, nothing else running): venv 18 s, unit tests 429 s beside the sample of 605 s (806 s of ngspice CPU in 326 runs), sign-offs 8 and 55 s, round trip 12 s, checks 107 s with the gate fresh and at five years (``reports/timing.md``). That is inside the 25 minutes asked, and leaves about 11 minutes of the 25 for the cell kinds still to join.
     - ``.ci/run`` on a clean clone under ``taskset -c 0,1``; ``reports/timing.md``
   * - W6
     - The README had become a ledger of runs and cores, and checks.py and margin.py imported each other.
     - minor
     - The README keeps the design, the two commands, the verbs with what each writes, and the libraries. Stage times move to ``reports/timing.md``, whose sections ``scripts/timing`` generates from the stage lines a run printed, each row naming its run. Both checks and the margin report read a library folder through ``liberty.read_folder``.
     - ``tests/test_timing.py``; ``tests/test_checks.py``
   * - W7
     - A mutant draw of seed 20261224 (40 mutants over every module) left ten alive.
     - minor
     - Tests for seven, each seen to fail on its mutant applied to a copy of the package: Q's level before the probed edge just past 0.12 V, the constraint cost's point count and its seconds in hundredths, the summed seconds of a job's results, the gate's inner fixed points on indexes of eight and six slews, and the ages the end-of-life command prints. Three are equivalent. The retry loop raises at attempt RETRIES whatever its range, so ``range(RETRIES + 2)`` never runs another try (a test pins three tries). Every probe's CPU share is set by its round, so the default of ``Probe.cpu`` is never read (a test holds the shares to the run's ledger line). The margin report stops unless a library holds exactly one cell of the name, so ``found[0]`` and ``found[-1]`` are the same group.
     - ``tests/test_constraint.py``, ``tests/test_characterise.py``, ``tests/test_library.py``, ``tests/test_end_of_life.py``

Review of the cost of a release
-------------------------------

Findings of our own runs on the cost of ``make lib``, and of a fresh review of the plan given the
specification and the plan only (C6 to C13).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The four constraint tables shared one 19 by 20 index, set on each axis by whichever table was most curved there, so every table paid for the points of the others (380 searches a table, cell and age).
     - serious
     - Each table (setup and hold, D rising and falling) has its own index from its own second differences, 1.25 ps an axis, chosen by ``twilight constraint-index`` from five lines an axis on the fresh and five-year cells, with 18.6, 216 and 2507 ps kept on every index. Each table has its own template and carries its index inline; the gate takes each table's own fixed points and worst cell, the CI window cuts each table by range, and an aged search takes its seed from the same table. The indexes hold 180, 195, 285 and 255 points (915 searches a cell and age against 1520). A replay of ``make lib`` at 1505011 between the chosen points puts the worst bilinear error at 1.75 ps, and the gate in ``make lib`` at 8368e83 passed at every age (worst 1.60, 1.71 and 1.70 ps fresh, at one and at five years).
     - ``reports/constraint_index.md``; ``tests/test_constraint.py`` (each table keeps its own curves' points, forced slews, replay, gate points per table); ``tests/test_window.py``; ``tests/test_library.py``; ``make lib`` at 8368e83
   * - C2
     - Fewer searches did not cut the CPU in proportion. The ngspice runs of a point are set by its slowest search, and they did not fall (3110 fresh against 3033). A table that skips its neighbours' slews seeds a search from further away: in the CI window, setup rise at D 159 ps, whose seed the column carries over from D 18.6 ps, took 14 to 15 probes against 5 to 6 on the shared index.
     - serious
     - No fix yet. In ``make lib`` at 8368e83 the simulated time of the constraint searches fell by 36 percent fresh and 39 percent at one and five years, and their ngspice CPU by 19 and 25 percent. The next levers are seeds across a gap and fewer runs a point: a fit of the points' CPU to their runs and simulated time gives about 0.3 s a run beside 0.09 s a simulated nanosecond (make lib at 1505011, fresh).
     - ``constraint_cost`` of the records; ``reports/timing.md``
   * - C3
     - A probe's fixed lengths (clear, first edge, first high, quiet time, long setup, tail and settle) had never been measured for what they cost and how far each could shrink.
     - minor
     - Each was shrunk in turn to 0.8, 0.6, 0.45 and 0.3 of its length, at the four corners of the index on both cells, fresh and at five years. Only the clock tail kept every value within 0.05 ps, and it went from 0.2 to 0.09 ns, about 4 percent of the searches' CPU. The others failed searches or moved values by up to 1.34 ps.
     - doc/characterisation.rst (Probe lengths); ``scripts/probe_lengths.py``
   * - C4
     - The step check ran in every ``make lib`` (1829 s of ngspice CPU at 1505011), although its inputs change far less often than the library is built.
     - serious
     - The report records the sha256 of its inputs (deck templates, measurement code, fresh and aged netlists, the kit's model files, .spiceinit and OSDI files, the ngspice version line, the cell's entry, the indexes and thresholds, the record seeds, the cell and corners) and its verdict. ``make lib`` passes ``--if-changed`` and skips the stage, printing the hash and the commit of the report, when the hash is equal and the verdict a pass; a missing or garbled report or any changed input runs it.
     - ``tests/test_step_error.py`` (each kind of input, one table's own index, a clone elsewhere, a missing or garbled report, a failed check); ``make lib`` at 8368e83 ran it, since the report had no hash, and the stage's command run again in that clone skipped it in 1.2 s
   * - C5
     - Two-cell ``make lib`` stays over the 20,000 s of ngspice CPU aimed at.
     - serious
     - Measured at 33,265 s in ``make lib`` at 8368e83 (table below). Every clock-to-output job at clock slews 2, 4, 5 and 6 stopped on "Timestep too small" in a few of its 43 transients and was run again whole with a smaller step, at every age and in both runs: the 24 repeated jobs took 5032 s of the later run's CPU. Now only the transients that stopped are run again, in a retry folder, and the others are read from the first run. For sg13g2_dfrbp_1 at tt these four jobs (three or four stopped transients each), run alone on three cores with the code at d8a473c and at 1598675, went from 1600 to 879 s of ngspice CPU, and the rerun transients' delays and slews equal those of the whole-deck retry. A whole cell: characterising sg13g2_dfrbpq_1 took 2350 s of ngspice CPU fresh and 4637 s aged in ``make lib`` at dc3727d (six cores, unit tests and a CI run on the other two), against 4197 s and 7376 s in a review run at ce983cf (five cores, other runs on the other three), and the three flip-flops 37,305 s in all against 51,132 s at b2fcddc (``reports/timing.md``). C2's is the next lever.
     - ``signoff/pending`` (``twilight:budget:make-lib-time``); ``tests/test_retry.py``
   * - C6
     - An index chosen from five lines an axis cannot see a bend between the lines, and one year is not among its inputs.
     - serious
     - The dense replay reads each table of ``make lib`` at 1505011, on every point of the old 19 by 20 grid at 0, 1 and 5 years, between the chosen points: worst 1.75 ps (hold fall of sg13g2_dfrbp_2 at one year). The gate's direct runs at every age check the libraries themselves. Not taken: choosing the index from that older build, whose decks had the longer tail.
     - ``reports/constraint_index.md``; ``reports/constraint_gate.md``
   * - C7
     - The gate's chord estimate reaches 2.75 ps on the chosen indexes, which with the step error (0.3 ps) and the seed tolerance (0.1 ps) could pass 3 ps, and a worst cell from a coarse table's own second differences cannot show a bend inside a wide interval.
     - minor
     - The estimate only says where the gate searches. The gate compares the library with a direct ngspice search, which holds the step error, and passed at every age in ``make lib`` at 8368e83 (worst 1.71 ps). The inner fixed interval is the middle one of each axis by rule. Not taken: a 2.5 ps limit on the estimate.
     - ``tests/test_constraint.py`` (gate points); ``reports/constraint_gate.md``
   * - C8
     - The plan read as if aged searches took the fresh value at the same point as their seed, which lands on the non-capturing side where setup moves by more than its capture margin.
     - minor
     - The plan was short there. Each aged first row is searched at its own age, and a column is seeded with the fresh value moved by the shift extrapolated along the aged column, per table. The first row is compared with unseeded searches at every age as a listed case (0.1 ps).
     - ``tests/test_characterise.py`` and ``tests/test_constraint.py`` (line seeds, aged jobs); ``reports/constraint_gate.md``
   * - C9
     - The step check's hash could miss an input (a hold index, the probe lengths, the step and reltol) or change on every run (absolute paths, unordered lists, CPU figures), so that the stage runs on stale figures or never skips.
     - serious
     - The hash takes the whole index of every table, the code that holds the probe lengths, and the deck templates that hold step and reltol. Files are named by their place in the checkout or under PDK_ROOT, lists are sorted, and the seeds are the record's values only. The stage skips only on a pass.
     - ``tests/test_step_error.py`` (one table's own index, the same hash in another checkout, a failed check reruns)
   * - C10
     - The six-cell projection scales two near-identical flip-flops to scan and latch cells whose searches (SCE at both data values, the latch rules) have no measured cost.
     - minor
     - Taken as a label: the projection below is an estimate by stage with its drivers, to be replaced by stage figures once the clear arcs land.
     - projection table below
   * - C11
     - Templates named by table and size (``hold_rise_15x19``) can collide when cells with indexes of their own are merged into one library.
     - minor
     - sg13g2_dfrbpq_1 has an index of its own, and its template names carry the cell (``sg13g2_dfrbpq_1_setup_rise_15x12``); the shared templates keep their names.
     - ``tests/test_library.py::test_own_constraint_index_names_its_templates_after_the_cell``, ``tests/test_constraint.py`` (own index read and written)
   * - C12
     - Tables on different indexes err by different amounts and signs at the same slews, and nothing reports the sign or checks hold in STA against our own interpolation.
     - minor
     - Not taken now: the replay reports the size and place of each table's worst error. The STA check of hold waits for the register bank.
     - ``signoff/pending`` (``twilight:build:register-bank``)
   * - C13
     - The shorter clock tail was tried with seeded searches at the four index corners only, fresh and at five years.
     - minor
     - The gate of ``make lib`` at 8368e83 searched each table afresh with the new tail at its own points at 0, 1 and 5 years, and unseeded first rows at one and five years. Not taken: a rerun of the tail trials with unseeded searches.
     - ``reports/constraint_gate.md``

ngspice CPU of two-cell ``make lib`` by stage, in s. Before is ``make lib JOBS=6`` at 1505011 and after is ``make lib JOBS=6`` at 8368e83, each from an empty build/ in a clean clone on cores 2 to 7 (``reports/timing.md``). During the first 26 minutes of the later run's fresh stage a CI run used the other two cores. The delay jobs did the same work in both runs and took 17 percent more CPU in the later one, so CPU figures of different runs differ by that much without any change of work. Simulated time of the setup and hold searches does not depend on the machine, and it is given beside them.

.. list-table::
   :header-rows: 1

   * - Stage
     - Before
     - After
     - Why it moved
   * - characterise fresh: delay tables
     - 3132
     - 3818
     - same jobs; machine load
   * - characterise fresh: setup and hold
     - 5847 (53,620 ns simulated)
     - 4757 (34,410 ns)
     - per-table index, shorter tail
   * - characterise aged: delay tables (1, 5 and 10 years)
     - 7108
     - 8154
     - same jobs; machine load
   * - characterise aged: setup and hold (1 and 5 years)
     - 12,642 (101,048 ns)
     - 9436 (61,732 ns)
     - per-table index, shorter tail
   * - characterise: pin capacitance, ten-year setup and hold
     - 34
     - 42
     - same jobs
   * - reference point
     - 441
     - 418
     - same searches
   * - constraint gate
     - 2686
     - 2008
     - a first row a table (59 unseeded searches an age against 80)
   * - end of life
     - 2702
     - 2798
     - same runs; no change made
   * - step check
     - 1829
     - 1836
     - runs once for a set of inputs; 0 s in a ``make lib`` whose inputs equal those of the report
   * - total
     - 36,420
     - 33,265
     -

Six-cell projection, in ngspice CPU seconds, from the after column. The delay tables scale with the transients of the delay decks a slew and corner: 43 for a deck of a two-output cell (five load states a table load) and 9 for a one-output cell. Today's two cells have two such decks (86 transients); the six cells have seven two-output decks (CLK of sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_sdfbbp_1, RESET_B of all three, SET_B of sg13g2_sdfbbp_1) and seven one-output decks (CLK and RESET_B of sg13g2_dfrbpq_1, GATE and D of sg13g2_dlhq_1, GATE_N, D and RESET_B of sg13g2_dllrq_1), 364 transients, 4.23 times today's. Setup and hold, the reference point and the gate scale with the constrained pins, SCE counted twice for its two data values: 9 against 2. End of life and the per-cell checks scale with the cells, 6 against 2. The points per table are taken as today's, every cell is assumed dead by ten years, and the latch searches are costed as the flip-flop ones, none of which is measured yet. Core use in the after run was 0.90 (ngspice CPU over six cores' wall time).

.. list-table::
   :header-rows: 1

   * - Stage
     - Two cells (after)
     - Driver
     - Six cells
   * - delay tables (0, 1 and 5 years)
     - 11,711
     - transients, x 4.23
     - 49,570
   * - setup and hold (0, 1 and 5 years)
     - 14,193
     - constrained pins, x 4.5
     - 63,870
   * - ten-year checks and capacitance
     - 303
     - cells, x 3
     - 910
   * - reference point
     - 418
     - constrained pins, x 4.5
     - 1880
   * - constraint gate
     - 2008
     - constrained pins, x 4.5
     - 9040
   * - end of life
     - 2798
     - cells, x 3
     - 8390
   * - total, step check skipped
     - 31,431
     -
     - 133,660 (37.1 core-hours; 5.2 h wall on 8 cores, 20.6 h on 2)

Review of sg13g2_dfrbpq_1 and the clear arcs
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - A clear arc has no ``when``, so sign-off simulates its slowest side state; the clock level moves RESET_B to Q of sg13g2_dfrbp_1 by 136 ps (2.507 ns, 1 fF, fresh, reports/clear_knockout.md), so a table from one clock level can be 20 percent fast.
     - serious
     - Each run takes both clock levels; the main table keeps the slower, the twin the faster.
     - ``tests/test_clear.py`` (both orders), ``tests/test_clear_arc.py`` (four states in a deck written apart)
   * - A2
     - D is held at 1 in our runs. Its level moved no delay by more than 0.4 ps in the four-state runs of reports/clear_knockout.md (RESET_B slews 18.6 ps and 2.507 ns at 1 fF, fresh and at five years); at other points it was not run.
     - minor
     - Open; the second simulation runs all four states at 2.507 ns and 1 fF fresh and at five years, and sign-off's arcs check takes its own slowest state at the points it samples.
     - ``tests/test_clear_arc.py``, ``make signoff``
   * - A3
     - At the end of a slow RESET_B ramp ngspice cut its step below the printed resolution and wrote one time many times over; the waveform reader refused the file, and the first ``make lib`` of the clear arcs stopped on four fresh jobs.
     - serious
     - The reader keeps the last sample written at a time, and still refuses a time that goes back or a file of one time.
     - ``tests/test_waveform.py`` (the written shape, and a file of one time)
   * - A4
     - Main and twin of an age hold different groups where the verdict is taken apart for each; OpenSTA then prints Warning 1111 and a minimum delay comes from the main table.
     - serious
     - One verdict from the records, read by both library builds; ``twilight checks sta-pair`` reads each pair and fails on any message.
     - ``tests/test_library.py`` (both builds), ``tests/test_checks.py`` (a twin without a group of its main fails), ``make lib``, ``make checks``
   * - A5
     - A small hand-written library pair without an ff group gave no Warning 1111 in OpenSTA for a missing clear group, in either order, so a test on it would pass a broken pair.
     - minor
     - The pair test cuts the timing of Q_N out of the committed window library, where OpenSTA warns.
     - ``tests/test_checks.py::test_twin_without_a_group_of_its_main_library_fails_in_opensta``
   * - A6
     - A job key hashed the files that only gather finished results into records, so a change there ran every job again without a changed result.
     - minor
     - ``records.py`` and the package's ``__init__.py`` are left out of the key; everything that writes decks or reads waveforms stays in.
     - ``twilight/characterise/jobs.py`` (``GATHERING``), ``tests/test_resume.py``
   * - A7
     - A one-output cell has no other output to load; its twin differs from its main table only by the fastest captured edge and clock level.
     - minor
     - The output-loading report says so for sg13g2_dfrbpq_1 rather than leaving it out silently.
     - ``reports/output_loading.md``
   * - A8
     - Taking the largest delay and the largest transition of the side states apart pairs the clock-high delay of RESET_B to Q with the clock-low transition (17.6 against 15.2 ps at 2.507 ns and 1 fF, fresh), 16 percent off the state sign-off runs.
     - serious
     - The main table takes delay and transition from the one side state whose delay is slowest; the twin keeps the least of each.
     - ``tests/test_clear.py::test_main_takes_the_transition_of_its_slowest_side_state`` (both orders)

   * - A9
     - Every clear arc of the three cells has entries faster than fresh at one and at five years (worst 277 ps at five years, RESET_B to Q_N of sg13g2_dfrbp_1, 2.507 ns, 1 fF), so the aged libraries hold no clear arc at all and STA of an aged design does not time RESET_B to the outputs.
     - serious
     - None in the model: the knock-out runs put the cause on the TDDB resistor and shift of the RESET_B NMOS, which win the race against the master's pull-up at slow slews. The arcs stand in ``signoff/pending`` by cell, arc and age until they pass.
     - ``make lib`` (aged-vs-fresh, sta-pair), reports/clear_knockout.md

ngspice CPU of three-cell ``make lib`` by stage, in s, from ``make lib JOBS=7`` at b2fcddc from an
empty build/ (``reports/timing.md``), and the six-cell release projected from it. Each stage is
scaled by what drives its work: the transients a slew of the clock arcs (95 for these three
cells, 174 with the scan flip-flop and the two latches, whose D to Q arcs double their runs),
the transients a slew of the clear and preset arcs (99, and 198 with the scan flip-flop's clear
and preset and the latch's clear), the constrained pins (3, and 9 with D, SCD and SCE at both
data values of the scan flip-flop and D of each latch) and the cells (3 and 6). The step check
is left out, since it runs only when its inputs change.

.. list-table::
   :header-rows: 1
   :widths: 34 16 24 26

   * - Stage
     - Three cells
     - Driver
     - Six cells
   * - clock arcs (0, 1 and 5 years)
     - 13,239
     - transients, x 1.83
     - 24,250
   * - clear arcs (0, 1 and 5 years)
     - 6127
     - transients, x 2.0
     - 12,250
   * - setup and hold (0, 1 and 5 years)
     - 22,008
     - constrained pins, x 3
     - 66,020
   * - ten-year checks and capacitance
     - 336
     - cells, x 2
     - 670
   * - reference point
     - 660
     - constrained pins, x 3
     - 1980
   * - constraint gate
     - 3437
     - constrained pins, x 3
     - 10,310
   * - end of life
     - 3396
     - cells, x 2
     - 6790
   * - total, step check skipped
     - 49,202
     -
     - 122,270 (34.0 core-hours; 4.2 h wall on 8 cores, 17.0 h on 2)


Review of the full libraries from per-cell parts
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - J1
     - A part's hash that misses the netlist writer reads current after a fix to the shift's sign, while every aged number moves; sign-off never compares setup and hold values.
     - serious
     - The hash takes the netlist text ngspice read for the cell and age (the aged netlist, or the kit's subcircuit fresh), the deck templates with the kit files they pull in, and every module of the code list in ``twilight/characterise/inputs.py`` that renders, measures, searches, reduces, writes netlists or writes a part. The job key takes the same list.
     - ``tests/test_parts.py`` (aged netlist, deck, measurement module, writer, model file, ngspice release, cell entry, index); fault ``part_hash_fresh_netlist`` in ``signoff/ci-aged.toml``
   * - J2
     - One rebuilt cell makes the set of parts unmergeable until every cell is rebuilt, and stale aged parts fail sign-off against the checkout's netlists.
     - serious
     - A stale part is left out of the merge and stands in ``signoff/pending`` under sign-off's own key (``full-fresh:liberty:CELL/tt/present``, ``full-aged:liberty:CELL/CORNER/present``) with its sha256; ``make merge`` fails when the stale set and those rows differ.
     - ``tests/test_parts.py`` (stale part not listed, listed part current, row without the part's sha256); ``make merge`` in ``.ci/run``
   * - J3
     - The release configurations name netlists and rebuilt files that CI does not write, and a rebuilt check on merged parts compares them with themselves.
     - serious
     - ``signoff/full-fresh.toml`` and ``signoff/full-aged.toml`` read the merged libraries, CI writes every aged netlist first (no ngspice) and runs both whole; their rebuilt check is left out with the reason in the file. ``signoff/fresh.toml`` and ``aged.toml`` include them and add the rebuilt check of the parts of the cells ``make lib CELLS=...`` has just built (``make signoff``).
     - ``.ci/run`` (stages ``merge``, ``signoff-full-fresh``, ``signoff-full-aged``)
   * - J4
     - A rebuild that stops at one year leaves the old one-year part beside a new fresh part, and an aged table faster than fresh ships unseen.
     - serious
     - The merge takes a cell only when all its parts name one build, and ``make parts`` copies the parts of one build, replacing all earlier parts of the cell. The merge runs the aged-against-fresh entry check on the merged tables.
     - ``tests/test_parts.py`` (parts of two builds, in the merge and in the copy; an aged entry 0.1 percent below and above fresh)
   * - J5
     - The CI budgets did not add up once the merged sign-off joined the sample.
     - serious
     - One budget, 45 minutes on two cores for ``.ci/run`` in all, each stage's time printed by ``scripts/stage``.
     - Stage times of ``.ci/run`` in ``reports/timing.md`` (ci-ba7e517: 1083 s on two cores with nothing else running, the full sign-off 47 s)
   * - J6
     - A missing part reads like a dead cell.
     - moderate
     - The merge fails on a cell and age with neither a part nor an end-of-life age at or before it in ``reports/end_of_life.md``, and on a part past the end of life.
     - ``tests/test_parts.py::test_merge_wants_a_part_or_an_end_of_life_at_every_corner``
   * - J7
     - Two cells' templates of one name with different load points read one cell's tables on the other's loads.
     - moderate
     - The merge refuses same-named templates with different indexes, and headers that differ beyond the first comment, naming the part.
     - ``tests/test_parts.py`` (templates, headers, first comment alone)
   * - J8
     - A hash of the ngspice and OSDI binaries reads stale on another install, and CI's stale set drifts from the list.
     - moderate
     - The hash takes the ngspice release number from ``ngspice --version`` and the kit's model, ``.spiceinit`` and OSDI files by their names under the kit; CI fails when its stale set differs from ``signoff/pending``.
     - ``tests/test_parts.py`` (release number, unreadable version lines, another clone)
   * - J9
     - One hash for all ages marks fresh parts stale when an ageing constant changes.
     - moderate
     - One hash a cell and age: the fresh part reads neither the aged netlist nor the netlist writer.
     - ``tests/test_parts.py`` (a changed ageing module or aged netlist moves the aged hashes alone)

Review of faults found after the full libraries
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - RESET_B to Q_N was typed clear, so OpenSTA silently built no edge and timed no path through it.
     - serious
     - Typed preset; ``twilight checks sta-edges`` fails on any written delay arc without its edge.
     - ``tests/test_checks.py`` (parts, case library); ``make merge``
   * - K2
     - TSwP counted XN11 and XN6, whose drains sit a threshold below VDD, so both shifted 12.5 mV too much at five years.
     - moderate
     - TSwP counts only drains at full VDD and sources at full VSS.
     - ``tests/test_stress.py`` (ngspice levels, hand cases)
   * - K3
     - Five-year cells draw 69.4 uA each into RESET_B, which no library carries; eight on one sg13g2_buf_1 fail to capture.
     - moderate
     - None until TDDB leakage tables; the README and ageing model note say the ages assume RESET_B at VDD.
     - ``signoff/pending`` (``twilight:later:tddb-leakage``)
