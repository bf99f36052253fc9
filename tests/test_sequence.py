import numpy as np
import pytest

from benches import sequence
from model import pierce

AMPLITUDES = np.linspace(0.04, 0.2, 17)


class Tables:
    """Tables of Rneg(A) = Rm (A0 / A)^k, whose relaxation time is 2 Lm / (Rm k)."""

    def __init__(self, codes):
        self.tables = {code: np.array([(a, pierce.RM * (a0 / a) ** k, 900.0) for a in AMPLITUDES])
                       for code, (a0, k) in codes.items()}

    def table(self, code):
        return self.tables[code]


WAIT = 2.2e-3


def test_a_slow_code_near_the_release_is_short_in_both_orders():
    # k = 0.5 gives 0.587 ms, four of which exceed 2.2 ms; k = 2 gives 0.147 ms
    slow, fast = (0.085, 0.5), (0.086, 2.0)
    for codes in ({4: slow, 5: fast}, {4: fast, 5: slow}):
        short = sequence.short_waits(Tables(codes), 0.080, pierce.RM, WAIT)
        code = next(c for c, v in codes.items() if v == slow)
        assert [entry[0] for entry in short] == [code]
        assert short[0][1] == pytest.approx(0.085, rel=0.02)
        assert short[0][2] == pytest.approx(2 * pierce.LM / (pierce.RM * 0.5), rel=0.02)


def test_a_slow_code_far_from_the_release_or_a_long_wait_passes():
    tables = Tables({4: (0.120, 0.5), 5: (0.060, 0.5)})
    assert sequence.short_waits(tables, 0.080, pierce.RM, WAIT) == []
    near = Tables({4: (0.085, 0.5)})
    assert sequence.short_waits(near, 0.080, pierce.RM, 2.5e-3) == []


def test_a_code_without_a_steady_point_is_passed_over():
    tables = Tables({4: (0.5, 0.5)})
    assert sequence.short_waits(tables, 0.080, pierce.RM, WAIT) == []
