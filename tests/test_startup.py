import math

import numpy as np
import pytest

from model import pierce, startup


def test_constant_rneg_gives_log_time():
    rneg = 300.0
    time = startup.envelope_time(lambda a: rneg, 1e-6, 70e-3)
    expected = 2 * pierce.LM / (rneg - pierce.RM) * math.log(70e-3 / 1e-6)
    assert time == pytest.approx(expected, rel=1e-3)


def test_compression_makes_it_slower():
    flat = startup.envelope_time(lambda a: 300.0, 1e-6, 70e-3)
    falling = startup.envelope_time(lambda a: 300.0 - 2000 * a, 1e-6, 70e-3)
    assert falling > flat


def test_no_start_fails():
    with pytest.raises(ValueError):
        startup.envelope_time(lambda a: 200.0 - 3000 * a, 1e-6, 70e-3)
    with pytest.raises(ValueError):
        startup.envelope_time(lambda a: 300.0, 70e-3, 1e-6)


def settle_table(folder):
    time = [i * 1e-7 for i in range(400)]
    values = [0.8 * min(1.0, t / 5e-6) for t in time]
    (folder / "settle.txt").write_text("time v(xin)\n" + "\n".join(
        "%.6g %.6g" % pair for pair in zip(time, values)))


def test_a_stopped_settling_run_is_repeated_once(monkeypatch, tmp_path):
    from benches import spice
    from benches import startup as startup_bench
    monkeypatch.setattr(spice, "environment", lambda: (None, None, tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    calls = []

    def run(label, body):
        calls.append((label, body))
        if len(calls) == 1:
            raise spice.SimulationError("timestep too small")
        settle_table(tmp_path)

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(startup_bench.circuit, "stdcells", lambda: "cells.spice")
    settle = startup_bench.bias_settling(0)
    assert [label for label, _ in calls] == ["settle_t0", "settle_t0_fine"]
    assert "reltol=1e-4" in calls[1][1] and "reltol" not in calls[0][1]
    assert settle == pytest.approx(4e-6, abs=0.3e-6)


def test_a_second_settling_stop_fails(monkeypatch, tmp_path):
    from benches import spice
    from benches import startup as startup_bench
    monkeypatch.setattr(spice, "environment", lambda: (None, None, tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setattr(startup_bench.circuit, "stdcells", lambda: "cells.spice")

    def run(label, body):
        raise spice.SimulationError("timestep too small")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        startup_bench.bias_settling(0)


def test_envelope_rows_follow_the_log_law():
    from benches import startup as startup_bench
    rows = startup_bench.envelope_rows(0, lambda a: 300.0, 5e-6)
    trims, time, amplitude, rneg = (np.array(column) for column in zip(*rows))
    assert np.all(trims == 0) and np.all(rneg == 300.0)
    assert time[0] == pytest.approx(5e-6)
    assert amplitude[0] == pytest.approx(startup_bench.SEED)
    assert amplitude[-1] == pytest.approx(startup_bench.TARGET)
    expected = 5e-6 + 2 * pierce.LM / 240.0 * np.log(amplitude / amplitude[0])
    assert np.allclose(time, expected, rtol=1e-9)
