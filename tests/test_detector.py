import numpy as np
import pytest

from benches import detector
from benches.spice import SimulationError

VDDD = 1.2


def ramp(trip_mv, release_mv, points=2001):
    """Amplitude up from 60 to 110 mV and back, AMPHI high between trip and release."""
    time = np.linspace(0, 200e-6, points)
    amplitude = 1e-3 * (110 - 50 * np.abs(time - 100e-6) / 100e-6)
    rising = time <= 100e-6
    high = np.where(rising, amplitude >= 1e-3 * trip_mv, amplitude >= 1e-3 * release_mv)
    return time, amplitude, VDDD * high


def write_table(path, time, amplitude, amphi, vdda_current=-5e-6):
    rows = ["time v(amp) v(amphi) i(Vdda) i(Vddd)"]
    for values in zip(time, amplitude, amphi):
        rows.append("%.9e %.9e %.9e %.9e %.9e" % (*values, vdda_current, -1e-9))
    path.write_text("\n".join(rows) + "\n")


def test_edges_known_answer():
    print("edges: trip 87 mV, release 82 mV")
    _, amplitude, amphi = ramp(87.0, 82.0)
    trip, release = detector.edges(amplitude, amphi, VDDD)
    assert trip == pytest.approx(87.0, abs=0.05)
    assert release == pytest.approx(82.0, abs=0.05)


def test_edges_interpolate_between_samples():
    print("edges: linear AMPHI edge between two coarse samples")
    amplitude = np.array([0.080, 0.090, 0.100, 0.090, 0.080])
    amphi = np.array([0.0, 0.0, 0.9, 0.3, 0.0])
    trip, release = detector.edges(amplitude, amphi, VDDD)
    assert trip == pytest.approx(96.667, abs=1e-3)
    assert release == pytest.approx(95.0, abs=1e-3)


def test_fall_before_the_first_rise_is_skipped():
    print("edges: AMPHI starts high, falls at 65 mV, then trips at 87 and releases at 82")
    time, amplitude, amphi = ramp(87.0, 82.0)
    amphi[time < 10e-6] = VDDD
    trip, release = detector.edges(amplitude, amphi, VDDD)
    assert trip == pytest.approx(87.0, abs=0.05)
    assert release == pytest.approx(82.0, abs=0.05)


def test_inverted_amphi_never_falls():
    print("edges: AMPHI inverted")
    _, amplitude, amphi = ramp(87.0, 82.0)
    with pytest.raises(SimulationError, match="never falls"):
        detector.edges(amplitude, VDDD - amphi, VDDD)


@pytest.mark.parametrize("level, message", [(0.0, "never rises"), (VDDD, "never rises")])
def test_edges_without_rise(level, message):
    print("edges: AMPHI held at %g V" % level)
    amplitude = np.linspace(0.06, 0.11, 100)
    with pytest.raises(SimulationError, match=message):
        detector.edges(amplitude, np.full(100, level), VDDD)


def test_edges_without_fall():
    print("edges: AMPHI rises and stays high")
    amplitude = np.linspace(0.06, 0.11, 100)
    amphi = VDDD * (amplitude > 0.085)
    with pytest.raises(SimulationError, match="never falls"):
        detector.edges(amplitude, amphi, VDDD)


def test_figures_from_table(tmp_path):
    print("figures: table with known edges and 5 uA from VDDA")
    path = tmp_path / detector.TABLE
    write_table(path, *ramp(88.0, 84.0))
    trip, release, power = detector.figures(path, 3.3, VDDD)
    assert (trip, release) == pytest.approx((88.0, 84.0), abs=0.05)
    assert power == pytest.approx(3.3 * 5 + 1.2e-3, rel=1e-6)


def test_figures_missing_table(tmp_path):
    print("figures: no table")
    with pytest.raises(SimulationError):
        detector.figures(tmp_path / detector.TABLE, 3.3, VDDD)


@pytest.mark.parametrize("text", ["", "time v(amp) v(amphi) i(Vdda) i(Vddd)\n0 1 2\n",
                                  "time v(amp) v(amphi) i(Vdda) i(Vddd)\n0 1 x 0 0\n"])
def test_figures_garbled_table(tmp_path, text):
    print("figures: garbled table %r" % text[-12:])
    path = tmp_path / detector.TABLE
    path.write_text(text)
    with pytest.raises(SimulationError):
        detector.figures(path, 3.3, VDDD)


def test_figures_table_without_amphi(tmp_path):
    print("figures: table without AMPHI")
    path = tmp_path / detector.TABLE
    path.write_text("time v(amp) v(out)\n0 0.06 0\n1e-6 0.07 0\n")
    with pytest.raises(SimulationError, match="v\\(amphi\\)"):
        detector.figures(path, 3.3, VDDD)


def test_deck_carries_the_corner():
    print("deck: corner values and the block's port order")
    body = detector.deck(3.0, 1.08, 7.768e-6)
    assert "X1 xin idet ena amphi vdda vddd 0 xtal_detector" in body
    assert "Idet bias idet 7.768e-06" in body
    assert "Vddd vddd 0 1.08" in body
    assert "sg13g2_inv_1" in body


def test_schedule_spans_the_window():
    print("schedule: ramp starts below 77 mV and reaches 97 mV with time to release")
    assert detector.START_MV < 77 - 5
    release_us = 12.0
    top_us = detector.END_US - detector.FADE_US - release_us
    top_mv = detector.START_MV + detector.RATE_MV_PER_US * (top_us - detector.START_US)
    assert top_mv > 97
    assert detector.RATE_MV_PER_US <= 0.625


def test_deck_turns_the_envelope_at_amphi():
    print("deck: envelope turns on AMPHI and fades after the release")
    body = detector.deck(3.3, 1.2, 1e-5)
    assert "v(amphi) > 0.6" in body
    assert "v(amphi) < 0.6" in body
    assert ".tran 100n %su 0 4n" % detector.END_US in body


def test_main_prints_every_figure(monkeypatch, capsys):
    monkeypatch.setattr(detector, "simulate", lambda: (86.0, 81.5, 40.25))
    detector.main()
    printed = capsys.readouterr().out
    assert "trip_mv = 86.00" in printed
    assert "release_mv = 81.50" in printed
    assert "hysteresis_mv = 4.50" in printed
    assert "power_uw = 40.25" in printed
