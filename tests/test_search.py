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


def logic_at_trial(wait=3):
    """A Logic stepped through blanking into its first trial (code 16)."""
    logic = search.Logic(wait, blank_ticks=2)
    logic.enable()
    assert logic.code == 31
    logic.step(True)
    logic.step(True)
    assert logic.state == "wait"
    assert logic.step(True) == ("trip",)
    assert logic.code == 16
    return logic


def test_blanking_ignores_amp_hi():
    logic = search.Logic(3, blank_ticks=4)
    logic.enable()
    for _ in range(4):
        logic.step(True)
        assert logic.code == 31
    assert logic.state == "wait"


def test_failing_trial_restores_for_one_wait_whatever_amp_hi_does():
    logic = logic_at_trial(wait=3)
    assert logic.step(False) == ("trial", 16, False)
    assert logic.code == 31
    # amp_hi stays low through the restore, which still ends after one wait
    for _ in range(2):
        logic.step(False)
        assert logic.code == 31
    logic.step(False)
    assert logic.code == 24


def test_trial_passes_only_after_whole_wait_high():
    logic = logic_at_trial(wait=3)
    assert logic.step(True) is None
    assert logic.step(True) is None
    assert logic.step(True) == ("trial", 16, True)
    assert logic.code == 8


def test_verify_steps_up_while_low_then_done():
    logic = logic_at_trial(wait=1)
    for code in (8, 4, 2, 1):
        assert logic.step(True) == ("trial", code * 2, True)
        assert logic.code == code
    assert logic.step(True) == ("trial", 1, True)
    assert logic.state == "verify" and logic.code == 1
    assert logic.step(False) == ("verify", 1, False)
    assert logic.code == 2 and not logic.done
    assert logic.step(True) == ("verify", 2, True)
    assert logic.done and logic.code == 2


def test_zero_wait_acts_as_one():
    logic = logic_at_trial(wait=0)
    assert logic.step(True) == ("trial", 16, True)


def test_band_code_ends_search_one_code_up():
    # code 10 settles between release and trip, so its restore leaves amp_hi low
    def rneg(code, amplitude):
        return 11.8 * code * float(pierce.gm1_ratio(amplitude / UT))
    detector = search.Detector(87.8e-3, 82.5e-3)
    trace = search.run(rneg, detector, search.Timing(wait_ticks=1100))
    assert steady_of(rneg, 10) > 82.5e-3 > steady_of(rneg, 9)
    assert steady_of(rneg, 10) < 87.8e-3
    assert trace.result == 11


def steady_of(rneg, code):
    rows = [(a, rneg(code, a)) for a in [i * 1e-3 for i in range(1, 400)]]
    return search.steady_amplitude(rows)


def done_logic(code=12, wait=2):
    logic = search.Logic(wait)
    logic.state, logic.code = "track", code
    logic.done, logic.stayed_high, logic.high_waits = True, True, 0
    return logic


def test_tracking_steps_up_each_wait_while_low_up_to_31():
    logic = done_logic(code=29, wait=2)
    codes = []
    for _ in range(8):
        logic.step(False)
        codes.append(logic.code)
    assert codes == [29, 30, 30, 31, 31, 31, 31, 31]


def test_tracking_lowers_only_after_an_interval_high():
    wait = 2
    logic = done_logic(code=12, wait=wait)
    for _ in range(search.INTERVAL_WAITS * wait - 1):
        logic.step(True)
        assert logic.code == 12
    logic.step(True)
    assert logic.state == "lower" and logic.code == 11

    # a fall during the lower try restores the code at once
    assert logic.step(False) == ("lower", 11, False)
    assert logic.code == 12 and logic.state == "track"


def test_tracking_keeps_lower_code_that_stays_high():
    wait = 2
    logic = done_logic(code=12, wait=wait)
    for _ in range(search.INTERVAL_WAITS * wait):
        logic.step(True)
    assert logic.step(True) is None
    assert logic.step(True) == ("lower", 11, True)
    assert logic.code == 11 and logic.state == "track"


def test_tracking_dip_inside_wait_restarts_interval():
    wait = 2
    logic = done_logic(code=12, wait=wait)
    pattern = [True] * (wait * search.INTERVAL_WAITS - 2) + [False, True]
    for seen in pattern:
        logic.step(seen)
    assert logic.code == 12 and logic.high_waits == 0


def test_timeout_then_low_keeps_31():
    logic = search.Logic(4, blank_ticks=1)
    logic.enable()
    logic.step(False)
    for _ in range(search.TIMEOUT_TICKS - 1):
        logic.step(False)
    assert logic.step(False) == ("timeout",)
    assert logic.done and logic.code == 31
    for _ in range(100):
        logic.step(False)
    assert logic.code == 31


def test_disable_returns_code_zero():
    logic = logic_at_trial()
    logic.disable()
    assert logic.code == 0 and not logic.done and logic.state == "idle"
