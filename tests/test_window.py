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
    # every point is the release's own, at its place, table by table
    for name in ("slews", "loads", "d_slews", "clock_slews"):
        whole, cut = getattr(release, name), getattr(window, name)
        assert whole[:len(cut)] == cut
    for table in characterise.TABLES:
        for whole, cut in zip(release.grid(table), window.grid(table)):
            assert cut == [x for x in whole if x <= 216.0001 * PS] and cut[0] == 18.6 * PS and cut[-1] == 216 * PS


def test_window_ends_are_points_of_every_constraint_index():
    for table, axes in characterise.constraint_index().items():
        for index in axes:
            for end in (18.6 * PS, 216 * PS):
                assert any(abs(point - end) < 1e-6 * end for point in index), (table, end, index)


def test_window_cuts_each_table_to_its_own_points(tmp_path):
    text = "".join(f"[{name}]\nconstrained_pin_transition = [18.6, {d}, 216, 2507]\n"
                   f"related_pin_transition = [18.6, {c}, 216, 2507]\n"
                   for name, d, c in (("setup_rise", 86.1, 159), ("setup_fall", 117, 46.6),
                                      ("hold_rise", 159, 86.1), ("hold_fall", 86.1, 117)))
    path = tmp_path / "index.toml"
    path.write_text(text)
    window = characterise.setup_from_header(index=path, window="ci_window")
    d_slews, clock_slews = window.grid("setup fall")
    assert d_slews == pytest.approx([18.6 * PS, 117 * PS, 216 * PS])
    assert clock_slews == pytest.approx([18.6 * PS, 46.6 * PS, 216 * PS])
    assert window.d_slews == pytest.approx([18.6 * PS, 86.1 * PS, 117 * PS, 159 * PS, 216 * PS])
    assert window.names_at(117 * PS, 46.6 * PS) == ["setup fall"]
    assert window.names_at(86.1 * PS, 86.1 * PS) == []
    assert window.names_at(18.6 * PS, 216 * PS) == list(characterise.TABLES)


def test_window_end_that_one_table_lacks_fails(tmp_path):
    text = "".join(f"[{name}]\nconstrained_pin_transition = [18.6, {'200' if name == 'hold_fall' else '216'}, 2507]\n"
                   "related_pin_transition = [18.6, 216, 2507]\n"
                   for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"))
    path = tmp_path / "index.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match="hold fall: constrained_pin_transition end 2.16e-10 is not a point"):
        characterise.setup_from_header(index=path, window="ci_window")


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
