import pytest

from flow import run

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 128.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def table(rows):
    lines = ["Group                                    Slack",
             "----------------------------------------------"]
    lines += ["%-38s %8s" % row for row in rows]
    return "\n".join(lines) + "\n\n"


def slack_text(values):
    text = "OpenROAD\n"
    for (corner, check), rows in values.items():
        text += "== %s %s\n" % (corner, check) + table(rows)
    return text + "== end\n"


VALUES = {
    ("slow", "setup"): [("asynchronous", "23.2501"), ("clk", "20.5872")],
    ("slow", "hold"): [("asynchronous", "6.1753"), ("clk", "0.5831")],
    ("fast", "setup"): [("clk", "23.0827"), ("asynchronous", "24.1782")],
    ("fast", "hold"): [("asynchronous", "-0.0529"), ("clk", "0.0861")],
}


def test_violations_take_the_last_counts():
    assert run.parse_violations(ROUTE_LOG) == 3
    assert run.parse_violations(ROUTE_LOG.replace("= 3.", "= 0.")) == 0


@pytest.mark.parametrize("line", ["DRT-0199", "ANT-0002", "ANT-0001"])
def test_violations_missing_section_fails(line):
    text = "\n".join(row for row in ROUTE_LOG.splitlines() if line not in row)
    with pytest.raises(ValueError):
        run.parse_violations(text)


def test_violations_garbled_count_fails():
    text = ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = three.")
    text = text.replace("Number of violations = 128.", "Number of violations = many.")
    with pytest.raises(ValueError):
        run.parse_violations(text)


def test_slack_is_the_worst_group_of_each_corner():
    figures = run.parse_slack(slack_text(VALUES))
    assert figures == {("slow", "setup"): 20.5872, ("slow", "hold"): 0.5831,
                       ("fast", "setup"): 23.0827, ("fast", "hold"): -0.0529}


def test_slack_corners_are_not_swapped():
    values = dict(VALUES)
    values[("slow", "setup")], values[("fast", "setup")] = \
        values[("fast", "setup")], values[("slow", "setup")]
    figures = run.parse_slack(slack_text(values))
    assert figures[("slow", "setup")] == 23.0827
    assert figures[("fast", "setup")] == 20.5872


def test_slack_missing_section_fails():
    values = dict(VALUES)
    del values[("fast", "hold")]
    with pytest.raises(ValueError, match="fast hold"):
        run.parse_slack(slack_text(values))


def test_slack_cut_short_fails():
    with pytest.raises(ValueError):
        run.parse_slack(slack_text(VALUES).replace("== end\n", ""))


def test_slack_garbled_line_fails():
    values = dict(VALUES)
    values[("slow", "hold")] = [("clk", "nan")]
    with pytest.raises(ValueError, match="unread"):
        run.parse_slack(slack_text(values))


def test_slack_empty_table_fails():
    text = slack_text(VALUES).replace(table(VALUES[("slow", "hold")]), "\n")
    with pytest.raises(ValueError, match="slow hold"):
        run.parse_slack(text)
