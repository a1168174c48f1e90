"""The CI sample's window: its points on the release index, and window files that must fail."""

from pathlib import Path

import pytest

from twilight import characterise
from twilight.characterise import CharacteriseError

CASES = Path(__file__).parent / "cases"
PS, FF = 1e-12, 1e-15


def test_window_keeps_the_release_points_of_its_ranges():
    release = characterise.setup_from_header()
    window = characterise.setup_from_header(window="ci_window")
    assert window.window == "ci_window" and release.window == ""
    assert window.slews == pytest.approx([18.6 * PS, 96.6 * PS, 174 * PS, 329.4 * PS])
    assert window.loads == pytest.approx([1 * FF, 6 * FF, 12 * FF, 23.4 * FF, 39 * FF, 64.8 * FF])
    assert window.d_slews == pytest.approx([18.6 * PS, 86.1 * PS, 117 * PS, 159 * PS, 216 * PS])
    assert window.clock_slews == pytest.approx([18.6 * PS, 46.6 * PS, 86.1 * PS, 117 * PS, 159 * PS, 216 * PS])
    # every point is the release's own, at its place
    for name in ("slews", "loads", "d_slews", "clock_slews"):
        whole, cut = getattr(release, name), getattr(window, name)
        assert whole[:len(cut)] == cut


def test_window_ends_are_points_of_every_constraint_index():
    d_slews, clock_slews = characterise.constraint_index()
    for index in (d_slews, clock_slews):
        for end in (18.6 * PS, 216 * PS):
            assert any(abs(point - end) < 1e-6 * end for point in index), (end, index)


@pytest.mark.parametrize("case, message", [
    ("window_past_a_point.toml", "constrained_pin_transition end 2.161e-10 is not a point of the index"),
    ("window_one_point.toml", r"total_output_net_capacitance must be \[first, last\] with 0 < first < last"),
    ("window_missing_range.toml", "expected the ranges input_net_transition, total_output_net_capacitance"),
    ("window_garbled.toml", "window_garbled.toml: "),
    ("window_reversed.toml", r"related_pin_transition must be \[first, last\] with 0 < first < last"),
    ("window-with-hyphens.toml", "a window's name must be a lower-case word"),
    ("window_not_there.toml", "window missing"),
])
def test_window_that_is_not_a_piece_of_the_release_index_fails(case, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.setup_from_header(window=CASES / case)


def test_window_is_taken_by_name_from_cells():
    with pytest.raises(CharacteriseError, match="window missing: .*cells/nokit_window.toml"):
        characterise.read_window("nokit_window")
