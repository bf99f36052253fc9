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
