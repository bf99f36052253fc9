import math

import pytest

from model import pierce

OMEGA = 2 * math.pi * 24e6
C1, C2, C3 = 5.1e-12, 5.1e-12, 3.25e-12


def test_zc_without_c3_is_the_simple_pierce():
    gm = 3e-3
    z = pierce.zc(gm, C1, C2, 0.0, OMEGA)
    assert z.real == pytest.approx(-gm / (OMEGA ** 2 * C1 * C2))
    c12 = C1 * C2 / (C1 + C2)
    assert z.imag == pytest.approx(-1 / (OMEGA * c12))


def test_existence_limit_is_the_top_of_the_circle():
    top = pierce.zc(pierce.gm_opt(C1, C2, C3, OMEGA), C1, C2, C3, OMEGA)
    assert -top.real == pytest.approx(pierce.rc_max(C1, C2, C3, OMEGA))
    centre, radius = pierce.circle(C1, C2, C3, OMEGA)
    assert radius == pytest.approx(pierce.rc_max(C1, C2, C3, OMEGA))
    assert abs(top - centre) == pytest.approx(radius)


def test_locus_lies_on_its_circle():
    points = [pierce.zc(gm, C1, C2, C3, OMEGA) for gm in (1e-4, 1e-3, 3.6e-3, 2e-2)]
    assert max(abs(d) for d in pierce.radial_deviation(points, C1, C2, C3, OMEGA)) < 1e-9


def test_point_at_rc_is_on_the_low_gm_side():
    point = pierce.point_at_rc(60.0, C1, C2, C3, OMEGA)
    assert point.real == pytest.approx(-60.0)
    start = pierce.zc(0.0, C1, C2, C3, OMEGA)
    centre, _ = pierce.circle(C1, C2, C3, OMEGA)
    assert centre.imag < point.imag < start.imag + 1e-9


def test_point_beyond_the_existence_limit_fails():
    with pytest.raises(ValueError):
        pierce.point_at_rc(1000.0, C1, C2, C3, OMEGA)


def test_pulling_of_a_plain_load():
    load = 4.5e-12
    z = 1 / (1j * OMEGA * load)
    assert pierce.pulling(z, OMEGA) == pytest.approx(pierce.CM / (2 * load))


def test_amplitude_at_twice_the_critical_current():
    # Iq/Icrit = 2 gives x of about 3.3, near 86 mV at 27 C
    volts = pierce.amplitude(2e-6, 1e-6, 27)
    assert volts / pierce.thermal_voltage(27) == pytest.approx(3.32, abs=0.02)
    assert pierce.bias_ratio(volts / pierce.thermal_voltage(27)) == pytest.approx(2.0, rel=1e-6)


def test_amplitude_below_critical_is_zero():
    assert pierce.amplitude(0.9e-6, 1e-6, 27) == 0.0


def test_fundamental_transconductance_limits():
    assert float(pierce.gm1_ratio(0.0)) == pytest.approx(1.0)
    assert float(pierce.gm1_ratio(1e-3)) == pytest.approx(1.0, abs=1e-6)
    # large x: 2 I1/(x I0) tends to 2/x
    assert float(pierce.gm1_ratio(200.0)) == pytest.approx(2 / 200.0, rel=0.01)


def test_closed_loop_rneg_sign():
    rate = pierce.growth_rate(100.0)
    assert rate > 0
    assert pierce.closed_loop_rneg(rate) == pytest.approx(100.0)
    assert pierce.closed_loop_rneg(-rate) == pytest.approx(20.0)
