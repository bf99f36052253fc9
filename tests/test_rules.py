import sys
from pathlib import Path

import klayout.db as db
import pytest


sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import check_rules  # noqa: E402


def write(tmp_path, shapes, name="case.gds"):
    """A one-cell GDS from (layer, (left, bottom, right, top) in um) pairs."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, box in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def counts(path):
    return {name.split()[0] + " " + name.split()[2]: count
            for name, count, _ in check_rules.check(path, "top")}


def total(path):
    return sum(count for _, count, _ in check_rules.check(path, "top"))


def lines(layer, width, space, run, other=0.3):
    """A line of the given width and another beside it, both over the same run."""
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, width + space + other))]


def test_wide_metal2_too_close_fails(tmp_path):
    path = write(tmp_path, lines(check_rules.METALS["Metal2"], 0.5, 0.22, 2.0))
    assert counts(path)["Metal2 0.24"] == 1


def test_wide_metal2_at_its_space_passes(tmp_path):
    path = write(tmp_path, lines(check_rules.METALS["Metal2"], 0.5, 0.25, 2.0))
    assert total(path) == 0


def test_narrow_lines_and_short_runs_pass(tmp_path):
    narrow = write(tmp_path, lines(check_rules.METALS["Metal3"], 0.3, 0.22, 5.0), "narrow.gds")
    short = write(tmp_path, lines(check_rules.METALS["Metal3"], 0.5, 0.22, 0.8), "short.gds")
    assert total(narrow) == 0
    assert total(short) == 0


def test_wide_metal1_too_close_fails(tmp_path):
    path = write(tmp_path, lines(check_rules.METALS["Metal1"], 0.35, 0.2, 2.0))
    assert counts(path)["Metal1 0.22"] == 1


def test_very_wide_line_needs_its_larger_space(tmp_path):
    close = write(tmp_path, lines(check_rules.METALS["Metal4"], 11.0, 0.5, 12.0), "close.gds")
    apart = write(tmp_path, lines(check_rules.METALS["Metal4"], 11.0, 0.6, 12.0), "apart.gds")
    assert counts(close)["Metal4 0.6"] == 1
    assert total(apart) == 0


def test_topmetal2_long_run_fails_and_short_run_passes(tmp_path):
    long_run = write(tmp_path, lines(check_rules.METALS["TopMetal2"], 6.0, 4.0, 60.0, 2.0), "l.gds")
    short_run = write(tmp_path, lines(check_rules.METALS["TopMetal2"], 6.0, 4.0, 40.0, 2.0), "s.gds")
    assert counts(long_run)["TopMetal2 5"] == 1
    assert total(short_run) == 0


def tie_case(distance, in_well=False):
    """A substrate tie and an N+ strip from `distance` to `distance` + 2 um right of it."""
    shapes = [(check_rules.ACTIV, (distance + 1, 0, distance + 3, 1)),
              (check_rules.ACTIV, (0, 0, 1, 1)), (check_rules.PSD, (-0.2, -0.2, 1.2, 1.2))]
    if in_well:
        shapes.append((check_rules.NWELL, (distance, -1, distance + 4, 2)))
    return shapes


def test_nplus_far_from_a_tie_fails(tmp_path):
    path = write(tmp_path, tie_case(24.0))
    assert counts(path)["LU.b within"] == 1


def test_nplus_partly_beyond_reach_fails(tmp_path):
    # the strip starts 19 um from the tie and ends 21 um from it
    path = write(tmp_path, tie_case(19.0))
    assert counts(path)["LU.b within"] == 1


def test_nplus_near_a_tie_or_in_a_well_passes(tmp_path):
    near = write(tmp_path, tie_case(15.0), "near.gds")
    well = write(tmp_path, tie_case(30.0, in_well=True), "well.gds")
    assert total(near) == 0
    assert total(well) == 0


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(check_rules.RuleError):
        check_rules.check(tmp_path / "none.gds", "top")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(check_rules.RuleError):
        check_rules.check(garbled, "top")
    path = write(tmp_path, tie_case(15.0))
    with pytest.raises(check_rules.RuleError):
        check_rules.check(path, "other")
    assert check_rules.main([str(tmp_path / "none.gds"), "top"]) == 2
