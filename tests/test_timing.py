"""The stage-time table of reports/timing.md, read from what a run printed."""

import importlib.machinery
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "timing"
loader = importlib.machinery.SourceFileLoader("timing", str(SCRIPT))
spec = importlib.util.spec_from_loader("timing", loader)
timing = importlib.util.module_from_spec(spec)
loader.exec_module(timing)

LOG = """stage install: 3 s
stage venv: 15.2 s wall, 12 s CPU in all its processes, ngspice 0 s CPU in 0 runs (exit 0)
characterise: 3/14 runs done
stage sample: 662.2 s wall, 902 s CPU in all its processes, ngspice 889 s CPU in 326 runs (exit 0)
stage unit: 481.7 s wall, 352 s CPU in all its processes, ngspice 237 s CPU in 51 runs (exit 1)
ci: total 679 s, exit 2
"""


def test_rows_of_every_stage_line_in_order():
    assert timing.rows_of(LOG, "log") == [("install", "3", "", "", "", ""), ("venv", "15", "12", "0", "0", "0"),
                                          ("sample", "662", "902", "889", "326", "0"),
                                          ("unit", "482", "352", "237", "51", "1"), ("total", "679", "", "", "", "2")]


@pytest.mark.parametrize("text, message", [
    ("stage sample: 662.2 s wall, 902 s CPU in all its processes (exit 0)\n", "log:1: cannot read"),
    ("ci: total 679 seconds\n", "log:1: cannot read"),
    ("characterise: 3/14 runs done\n", "log: no stage line"),
    ("", "log: no stage line"),
])
def test_garbled_or_missing_stage_lines_fail(text, message):
    with pytest.raises(SystemExit, match=message):
        timing.rows_of(text, "log")
