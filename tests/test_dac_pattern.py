import re
from collections import Counter
from pathlib import Path

import pytest


SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "xtal_dac.tcl"

MIRROR = {"R": 25, "D": 25, "C": 12, "0": 8, "1": 16, "2": 32, "3": 64, "4": 128, "X": 9}
CASCODE = {"R": 6, "D": 6, "C": 3, "0": 2, "1": 4, "2": 8, "3": 16, "4": 32, "X": 16}


def pattern(name, text=None):
    """Rows of one array pattern as written in the layout script."""
    text = SCRIPT.read_text() if text is None else text
    match = re.search(r"set %s \{([^}]*)\}" % name, text)
    if not match:
        raise ValueError("no pattern %s" % name)
    return match.group(1).split()


def centroids(rows):
    """Count and centroid offset from the centre slot of each group."""
    if len({len(row) for row in rows}) != 1:
        raise ValueError("rows of unequal length")
    middle_row, middle_column = (len(rows) - 1) / 2, (len(rows[0]) - 1) / 2
    sums = {}
    for r, row in enumerate(rows):
        for c, group in enumerate(row):
            count, dr, dc = sums.get(group, (0, 0.0, 0.0))
            sums[group] = (count + 1, dr + r - middle_row, dc + c - middle_column)
    return {group: (count, dr / count, dc / count) for group, (count, dr, dc) in sums.items()}


@pytest.mark.parametrize("name, expected", [("mirror_pattern", MIRROR), ("cascode_pattern", CASCODE)])
def test_every_group_is_centred(name, expected):
    print("checking", name)
    found = centroids(pattern(name))
    assert {group: count for group, (count, _, _) in found.items()} == expected
    for group, (_, dr, dc) in found.items():
        assert dr == pytest.approx(0, abs=1e-9) and dc == pytest.approx(0, abs=1e-9), group


def test_switch_row_counts():
    row = re.search(r"set switch_pattern (\S+)", SCRIPT.read_text()).group(1)
    assert Counter(row) == Counter({"R": 3, "D": 3, "C": 1, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16})


def test_moved_finger_is_off_centre():
    rows = [list(row) for row in pattern("mirror_pattern")]
    rows[0][0], rows[0][1] = rows[0][1], rows[0][0]
    found = centroids(["".join(row) for row in rows])
    moved = [group for group, (_, dr, dc) in found.items() if abs(dr) + abs(dc) > 1e-9]
    assert sorted(moved) == sorted({rows[0][0], rows[0][1]})


def test_garbled_script_fails():
    with pytest.raises(ValueError):
        pattern("mirror_pattern", "set mirror_pattern 34D4")
    with pytest.raises(ValueError):
        centroids(["34D", "3"])
