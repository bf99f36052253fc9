import math

import numpy as np
import pytest

from model import pierce, pulling, trim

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
