import math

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
