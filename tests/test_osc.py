import numpy as np
import pytest

from benches import preload
from benches.circuit import FREQUENCY

LEVELS = (0.0878, 0.0825)
WINDOW = (0.0, 60 / FREQUENCY)


def run(amplitude, amphi):
    time = np.linspace(*WINDOW, 60 * 80 + 1)
    return {"time": time,
            "v(xin)": 0.8 + amplitude * np.sin(2 * np.pi * FREQUENCY * time),
            "v(amphi)": amphi(time)}


def test_state_above_the_trip_and_below_the_release():
    rises = lambda t: 1.2 * (t > WINDOW[1] / 2)
    amplitude, high, expected, start_high = preload.detector_state(
        run(0.095, rises), WINDOW, 1.2, LEVELS)
    assert amplitude == pytest.approx(0.095, rel=1e-3)
    assert (high, expected, start_high) == (True, True, False)
    amplitude, high, expected, start_high = preload.detector_state(
        run(0.070, lambda t: np.zeros_like(t)), WINDOW, 1.2, LEVELS)
    assert amplitude == pytest.approx(0.070, rel=1e-3)
    assert (high, expected, start_high) == (False, False, False)


def test_state_inside_the_band_or_near_a_level_asks_nothing():
    for amplitude in (0.085, 0.0885, 0.0815):
        _, _, expected, _ = preload.detector_state(run(amplitude, lambda t: np.zeros_like(t)),
                                               WINDOW, 1.2, LEVELS)
        assert expected is None


def test_toggling_amphi_agrees_with_nothing_and_missing_amphi_fails():
    state = preload.detector_state(run(0.095, lambda t: 1.2 * (t > WINDOW[1] - 5 / FREQUENCY)),
                               WINDOW, 1.2, LEVELS)
    assert state[1] is None and state[2] is True
    assert preload.agreement([state, (0.08, False, False, False)]) == 0
    data = run(0.095, lambda t: np.zeros_like(t))
    del data["v(amphi)"]
    with pytest.raises(KeyError):
        preload.detector_state(data, WINDOW, 1.2, LEVELS)


def test_agreement_needs_a_rise_from_low_in_both_orders():
    assert preload.agreement([(0.09, True, True, False), (0.08, False, False, False)]) == 1
    assert preload.agreement([(0.08, False, False, False), (0.09, True, True, False)]) == 1
    assert preload.agreement([(0.09, False, True, False), (0.08, False, False, False)]) == 0
    assert preload.agreement([(0.09, True, True, False), (0.08, True, False, False)]) == 0
    assert preload.agreement([(0.085, False, None, False), (0.08, False, False, False)]) == 0
    assert preload.agreement([(0.09, True, True, True), (0.08, False, False, False)]) == 0
    assert preload.agreement([(0.09, True, True, None), (0.08, False, False, False)]) == 0


def test_agreement_needs_a_definite_low_in_both_orders():
    assert preload.agreement([(0.09, True, True, False), (0.085, True, None, False)]) == 0
    assert preload.agreement([(0.085, False, None, False), (0.09, True, True, False)]) == 0
    assert preload.agreement([(0.09, True, True, False), (0.095, True, True, False)]) == 0
