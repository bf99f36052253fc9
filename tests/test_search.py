import math

import pytest

from model import pierce, search

UT = pierce.thermal_voltage(27)
LSB = 3.2e-6
ICRIT = 7.6e-6


def ideal_rneg(rm=pierce.RM, icrit=ICRIT):
    """Rneg(A) of an ideal bipolar core: Rm times Gm1/gm_crit."""
    def rneg(code, amplitude):
        return rm * code * LSB / icrit * float(pierce.gm1_ratio(amplitude / UT))
    return rneg


def steady(code, icrit=ICRIT):
    return pierce.amplitude(code * LSB, icrit, 27)


def run(rm=pierce.RM, icrit=ICRIT, trip=85e-3, release=80e-3, wait=1100):
    return search.run(ideal_rneg(pierce.RM, icrit), search.Detector(trip, release),
                      search.Timing(wait_ticks=wait), rm=rm)


def test_result_is_smallest_code_above_release():
    trace = run()
    passing = [code for code in range(1, 32) if steady(code) >= 80e-3]
    assert trace.result == min(passing)
    assert steady(trace.result) >= 80e-3 > steady(trace.result - 1)


def test_trials_never_apply_code_zero():
    trace = run(icrit=ICRIT / 3)
    assert min(trace.code) >= 1
    assert trace.result >= 1


def test_amplitude_stays_near_threshold_after_first_trip():
    trace = run()
    floor = min(a for t, a in zip(trace.time, trace.amplitude) if t >= trace.first_trip)
    assert floor > 70e-3


def test_short_wait_is_caught_by_early_abort():
    # a failing trial ends when amp_hi falls, whatever the wait
    long_trace = run(wait=1100)
    short_trace = run(wait=300)
    assert short_trace.result == long_trace.result


def test_timeout_without_trip():
    trace = search.run(lambda code, a: 30.0, search.Detector(85e-3, 80e-3),
                       search.Timing(wait_ticks=10))
    assert trace.timed_out and trace.result == 31


def test_detector_hysteresis_order():
    detector = search.Detector(85e-3, 80e-3)
    assert [detector.sense(a) for a in (84e-3, 86e-3, 82e-3, 79e-3, 84e-3)] == \
        [False, True, True, False, False]
    with pytest.raises(ValueError):
        search.Detector(80e-3, 85e-3)


def test_steady_amplitude_interpolates_and_fails_outside():
    table = [(0.01, 200.0), (0.05, 100.0), (0.10, 40.0)]
    value = search.steady_amplitude(table)
    assert 0.05 < value < 0.10
    assert search.steady_amplitude([(0.01, 50.0), (0.1, 10.0)]) == 0.0
    with pytest.raises(ValueError):
        search.steady_amplitude([(0.01, 200.0), (0.1, 100.0)])
    with pytest.raises(ValueError):
        search.steady_amplitude([(0.1, 200.0), (0.01, 100.0)])


def test_relaxation_time_of_ideal_core():
    code = 8
    rows = [(a, ideal_rneg()(code, a)) for a in [i * 5e-3 for i in range(1, 60)]]
    amplitude = search.steady_amplitude(rows)
    x = amplitude / UT
    step = 1e-4
    slope = (math.log(pierce.gm1_ratio(x * (1 + step))) -
             math.log(pierce.gm1_ratio(x * (1 - step)))) / (2 * step)
    expected = 2 * pierce.LM / (pierce.RM * abs(slope))
    assert search.relaxation_time(rows) == pytest.approx(expected, rel=0.05)
