"""Characterises clock-to-output and clear arcs, setup and hold of D, and input pin capacitance of flip-flops in ngspice.

A delay job is one ngspice process: one clock slew of one cell at one corner, looping over
the loads, one clear-pin slew looping over the loads, or one input pin with its side states. A constraint job is the first row of the
constraint index or one clock slew's column, one ngspice run a search round. Each renders a
template from decks/ into its own folder build/runs/CELL/CORNER/ARC/POINT, and its
waveforms are measured after the function check. Each arc kind has a module of its own
(delay, clear, setup_hold, capacitance) beside the corners, the deck pieces, the jobs and the
records.
"""

from .capacitance import SETTLE, capacitance_job, resistors_on, side_states
from .clear import SIDES, clear_edges, clear_job, clear_pin, clear_plan, side_name
from .corners import (ADDED_LOADS, AXES, BUILD, CORNER, DECKS, INDEX_FILE, ROOT, TABLES, VDD, WINDOW_AXES,
                      CharacteriseError, Corner, Setup, constraint_index, corner, index_groups, load_toml, read_window, section, setup_from_header,
                      tree, windowed, with_tables)
from .decks import (RETRIES, STEP_LIMITS, alter_block, clear_pins, level_lines, load_lines, max_step, ports, pwl,
                    ramp_points, render, run_transients, run_with_retry, source_name)
from .delay import (EQUAL, LARGEST, OPEN, OTHER_STATES, clock_to_output_job, delay_plan, half_period, output_loads,
                    run_loads)
from .jobs import (DECK_FILES, RESULT_FILE, ROW, Outcome, characterise, check_netlists,
                   check_request, decode, encode, fresh_seeds, has_clear, has_constraints, head_of, job_folder, job_key, jobs_for,
                   run_job, save_result, setup_of, sha256, sources, stored_result, take_sources)
from .inputs import CODE, InputError, code_digests, code_files, job_kinds, part_hash, part_inputs
from .records import (capacitance_of, clear_arcs_of, command, constraints_of, entry_states, job_count, other_output_of, register,
                      tables_of, write_results)
from .setup_hold import (column_points, constraint_job, constraint_line, constraint_output, constraint_point,
                         constraint_round, cost_of, extrapolate, line_seeds, point_cost, point_seeds, row_job, row_points)
