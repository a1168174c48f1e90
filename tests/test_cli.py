"""The twilight command: errors and the --trace option."""

import pytest

from twilight import cells, cli


def test_error_is_one_line(capsys):
    assert cli.main(["age", "sg13g2_nosuch_1", "--years", "5"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("twilight age: ") and "unknown cell sg13g2_nosuch_1" in lines[0]


def test_trace_raises(capsys):
    with pytest.raises(cells.CellError, match="unknown cell sg13g2_nosuch_1"):
        cli.main(["--trace", "age", "sg13g2_nosuch_1", "--years", "5"])
    assert capsys.readouterr().err == ""


def test_trace_is_an_option_of_the_command(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--help"])
    assert stop.value.code == 0
    assert "--trace" in capsys.readouterr().out
