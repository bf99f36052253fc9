import math

import numpy as np
import pytest

from model import pulling, trim

OMEGA = 2 * math.pi * 24e6


def networks(loads):
    return [{"c1": c, "c2": c, "c3": 3.25e-12} for c in loads]


def test_more_load_pulls_less():
    pull = pulling.offsets(networks([5.1e-12, 8e-12, 11.1e-12]), OMEGA)
    assert pull[0] > pull[1] > pull[2] > 0


def test_figures_known_answer():
    pull = np.linspace(100e-6, 37e-6, 64)
    figures = pulling.figures(pull)
    assert figures["high_ppm"] == pytest.approx(1e6 * (pull[0] - pull[32]))
    assert figures["low_ppm"] == pytest.approx(1e6 * (pull[63] - pull[32]))
    assert figures["step_max_ppm"] == pytest.approx(1.0)
    assert figures["step_min_ppm"] == pytest.approx(1.0)


def test_steps_in_both_orders():
    pull = np.linspace(100e-6, 37e-6, 64)
    bumped = pull.copy()
    bumped[10] += 3e-6
    figures = pulling.figures(bumped)
    assert figures["step_max_ppm"] == pytest.approx(4.0)
    assert figures["step_min_ppm"] == pytest.approx(-2.0)
    bumped = pull.copy()
    bumped[50] -= 3e-6
    figures = pulling.figures(bumped)
    assert figures["step_max_ppm"] == pytest.approx(4.0)
    assert figures["step_min_ppm"] == pytest.approx(-2.0)


def test_figures_need_all_codes():
    with pytest.raises(ValueError):
        pulling.figures([1e-6] * 20)


def falling(step_hz=1000.0, top_hz=24.05e6):
    """A bank whose frequency falls by step_hz each code, and a log of its runs."""
    runs = []

    def frequency(codes):
        runs.append(list(codes))
        return [top_hz - step_hz * code for code in codes]
    return frequency, runs


def test_trim_finds_the_nearest_code():
    frequency, runs = falling()
    assert trim.successive_approximation(frequency, 24.05e6 - 40300.0) == 40
    assert trim.successive_approximation(frequency, 24.05e6 - 40700.0) == 41
    # six trials and one comparison of two codes, never a sweep
    assert len(runs) == 14 and max(len(r) for r in runs) == 2


def test_trim_ends_of_the_range():
    frequency, _ = falling()
    assert trim.successive_approximation(frequency, 24.1e6) == 0
    assert trim.successive_approximation(frequency, 23.9e6) == 63


def pi_matrix(c1, c2, c3, gm, omega=OMEGA, loss=1e-6):
    """Impedance matrix of a pi network with a transconductance, XIN first."""
    y1, y2, y3 = (loss + 1j * omega * c for c in (c1, c2, c3))
    admittance = np.array([[y1 + y3, -y3], [gm - y3, y2 + y3]])
    return np.linalg.inv(admittance)


def bank_code(code, step=0.095e-12, base=5.1e-12):
    return base + step * code * (1 + 0.01 * (code & 1))


def test_superposition_rebuilds_every_code():
    from benches import network
    zero = pi_matrix(bank_code(0), bank_code(0), 3.25e-12, 3e-3)
    bits = [pi_matrix(bank_code(1 << b), bank_code(1 << b), 3.25e-12, 3e-3) for b in range(6)]
    for code in (3, 45, 63):
        loads = bank_code(0) + sum(bank_code(1 << b) - bank_code(0)
                                   for b in range(6) if (code >> b) & 1)
        exact = pi_matrix(loads, loads, 3.25e-12, 3e-3)
        composed = network.superpose(zero, bits, code)
        assert np.allclose(composed, exact, rtol=1e-9)
        row = network.pi_network(composed, OMEGA)
        assert row["c1"] == pytest.approx(loads, rel=1e-9)
        assert row["c3"] == pytest.approx(3.25e-12, rel=1e-9)
        assert row["gm"] == pytest.approx(3e-3, rel=1e-9)


def test_superposition_of_swapped_bits_differs():
    from benches import network
    zero = pi_matrix(bank_code(0), bank_code(0), 3.25e-12, 3e-3)
    bits = [pi_matrix(bank_code(1 << b), bank_code(1 << b), 3.25e-12, 3e-3) for b in range(6)]
    right = network.pi_network(network.superpose(zero, bits, 1), OMEGA)["c1"]
    wrong = network.pi_network(network.superpose(zero, bits[::-1], 1), OMEGA)["c1"]
    assert wrong - right == pytest.approx(bank_code(32) - bank_code(1), rel=1e-6)



def fake_network_log(count, offset=0.0):
    lines = []
    for index in range(count):
        for key in ("z11", "z21", "z12", "z22"):
            lines.append("%s_re_%d = %g" % (key, index, 100 + offset + index))
            lines.append("%s_im_%d = %g" % (key, index, -600 - index))
    return "\n".join(lines)


def test_a_failed_network_deck_is_run_one_point_a_deck(monkeypatch):
    from benches import network, spice
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setattr(network.circuit, "stdcells", lambda: "cells.spice")
    calls = []

    def run(label, body):
        calls.append(label)
        if label in ("net", "net_1_0"):
            raise spice.SimulationError("AC operating point failed")
        assert ("noopiter" in body) == (label == "net_1_1")
        return fake_network_log(1, offset=int(label.split("_")[1]))

    found = network.matrices([(8, 0), (8, 1), (8, 2)], "net", run=run)
    assert calls == ["net", "net_0_0", "net_1_0", "net_1_1", "net_2_0"]
    assert [matrix[0, 0].real for matrix in found] == [100, 101, 102]


def test_a_point_that_fails_alone_fails(monkeypatch):
    from benches import network, spice
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setattr(network.circuit, "stdcells", lambda: "cells.spice")

    def run(label, body):
        if label == "net" or label.startswith("net_1_"):
            raise spice.SimulationError("AC operating point failed")
        return fake_network_log(1)

    with pytest.raises(spice.SimulationError):
        network.matrices([(8, 0), (8, 1)], "net", run=run)
