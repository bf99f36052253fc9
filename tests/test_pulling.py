import math

import numpy as np
import pytest

from model import pierce, pulling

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


def test_trim_code_picks_nearest_frequency():
    series = pierce.series_resonance()
    pull = np.linspace(400e-6, 280e-6, 64)
    target = series * (1 + pull[40])
    assert pulling.trim_code(pull, target) == 40
