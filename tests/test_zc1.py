"""Repeat of a stopped Zc1 run."""

import numpy as np
import pytest

from benches import spice, zc1


def fake_table(currents, steps):
    """A table for a flat 100 ohm -Re{Zc1} and 1 kohm reactance."""
    _, windows = zc1.drive(currents)
    time = np.arange(0, windows[-1][1], 1 / zc1.circuit.FREQUENCY / steps)
    current = np.interp(time, *zip(*zc1.drive(currents)[0]))
    omega = 2 * np.pi * zc1.circuit.FREQUENCY
    # V(XIN) - V(XOUT) = Zc1 * I with Zc1 = -100 - 1000j, I = current * sin(omega t)
    difference = current * (-100 * np.sin(omega * time) - 1000 * np.cos(omega * time))
    return {"time": time, "v(xin)": difference, "v(xout)": 0 * time}


@pytest.fixture
def bench(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "environment", lambda: (None, None, tmp_path))
    monkeypatch.setattr(spice, "read_table", lambda path: fake_table((20e-6, 40e-6), 64))


def test_a_stopped_run_is_repeated_at_half_the_step(bench):
    calls = []

    def run(label, body):
        calls.append((label, body))
        if len(calls) == 1:
            raise spice.SimulationError("timestep too small")

    rows = zc1.measure(3, 5, (20e-6, 40e-6), run=run)
    assert [label for label, _ in calls] == ["zc1_b3_t5", "zc1_b3_t5_fine"]
    coarse = "%.4g" % (1 / zc1.circuit.FREQUENCY / zc1.STEPS_PER_CYCLE)
    fine = "%.4g" % (1 / zc1.circuit.FREQUENCY / (2 * zc1.STEPS_PER_CYCLE))
    assert coarse in calls[0][1] and fine in calls[1][1]
    assert rows[:, 1] == pytest.approx([100, 100], rel=0.02)
    assert rows[:, 2] == pytest.approx([1000, 1000], rel=0.02)


def test_a_second_stop_fails(bench):
    def run(label, body):
        raise spice.SimulationError("timestep too small")

    with pytest.raises(spice.SimulationError):
        zc1.measure(3, 5, (20e-6, 40e-6), run=run)


def test_partial_tables_keep_full_scale_whole(monkeypatch):
    asked = []

    def measure(code, trim, currents, name):
        asked.append((code, tuple(currents)))
        # amplitude 0.4 V/mA of drive, -Re{Zc1} falling with amplitude
        return np.array([(400 * c, 200 - 1e3 * 400 * c, 900) for c in currents])

    monkeypatch.setattr(zc1, "measure", measure)
    tables = zc1.Tables(37, partial=zc1.SETTLED_CURRENTS)
    tables.table(31)
    tables.table(8)
    assert asked == [(31, zc1.CURRENTS), (8, zc1.SETTLED_CURRENTS)]
    assert tables.rneg(31, 0.0008) == pytest.approx(199.2, abs=0.01)
    assert tables.rneg(8, 0.084) == pytest.approx(116.0, abs=0.01)
    with pytest.raises(spice.SimulationError):
        tables.rneg(8, 0.030)
    assert tables.current_for(8, 0.084) == pytest.approx(210e-6)


def test_current_for_an_amplitude_outside_the_table_fails(monkeypatch):
    monkeypatch.setattr(zc1, "measure", lambda code, trim, currents, name: np.array(
        [(400 * c, 100.0, 900) for c in currents]))
    tables = zc1.Tables(37, partial=zc1.SETTLED_CURRENTS)
    assert tables.current_for(8, 0.070) == pytest.approx(175e-6)
    for amplitude in (0.0, 0.030, 0.2):
        with pytest.raises(spice.SimulationError):
            tables.current_for(8, amplitude)


class ShortTables:
    """Rneg falling with amplitude, amplitude 0.4 V/mA of drive, read `lag` ohm low."""

    name = "case"
    trim = 37

    def __init__(self, lag):
        self.lag = lag
        self.pairs = {}

    def currents(self, code):
        return zc1.SETTLED_CURRENTS

    def table(self, code):
        return np.array([settled_row(c, -self.lag) for c in zc1.SETTLED_CURRENTS])


def settled_row(current, shift=0.0):
    amplitude = 400 * current
    return (amplitude, 60.0 * (0.1 / amplitude) + shift, 900.0)


def settled_measure(asked):
    def measure_table(code, trim, currents, name, settle):
        asked.append((list(currents), settle))
        return np.array([settled_row(c) for c in currents])
    return measure_table


def test_settled_steady_reads_the_settled_crossing():
    # settled Rneg = 6 / A crosses 60 ohm at 100 mV, between the 210 and 290 uA steps
    for lag in (0.0, 3.0):
        asked = []
        amplitude = zc1.settled_steady(ShortTables(lag), 8, 60.0, settle=120,
                                       measure_table=settled_measure(asked))
        assert amplitude == pytest.approx(0.100, rel=0.02)
        assert asked[-1] == ([210e-6, 290e-6], 120)


def test_settled_steady_moves_its_pair_when_the_short_table_misleads():
    # read 20 ohm low, the short table crosses between 150 and 210 uA
    asked = []
    amplitude = zc1.settled_steady(ShortTables(20.0), 8, 60.0, settle=120,
                                   measure_table=settled_measure(asked))
    assert [pair for pair, _ in asked] == [[150e-6, 210e-6], [210e-6, 290e-6]]
    assert amplitude == pytest.approx(0.100, rel=0.02)


def test_settled_steady_fails_outside_the_table():
    with pytest.raises(spice.SimulationError):
        zc1.settled_steady(ShortTables(0.0), 8, 20.0, measure_table=settled_measure([]))
    with pytest.raises(spice.SimulationError):
        zc1.settled_steady(ShortTables(0.0), 8, 200.0, measure_table=settled_measure([]))


def correction_case(levels, lag=3.0):
    tables = zc1.Tables(37, partial=zc1.SETTLED_CURRENTS, levels=levels)
    rows = ShortTables(lag).table(8)
    asked = []
    return tables, tables.corrected(8, rows, measure_table=settled_measure(asked)), rows, asked


def test_a_code_near_the_levels_is_raised_by_its_settled_offset():
    # short steady near 95 mV against a trip of 88 and a release of 84 mV
    tables, corrected, rows, asked = correction_case((0.088, 0.084))
    assert asked == [([210e-6, 290e-6], zc1.SETTLED_STEP_CYCLES)]
    assert corrected[:, 1] - rows[:, 1] == pytest.approx([3.0] * len(rows))
    assert corrected[:, 0] == pytest.approx(rows[:, 0])
    assert zc1.settled_steady(tables, 8, 60.0, measure_table=settled_measure(asked)) == \
        pytest.approx(0.100, rel=0.02)
    assert len(asked) == 1


def test_a_code_far_from_the_levels_is_left_alone():
    for levels in ((0.050, 0.045), (0.150, 0.140)):
        _, corrected, rows, asked = correction_case(levels)
        assert asked == []
        assert corrected is rows
