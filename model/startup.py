"""Start-up time from the envelope equation.

dA/dt = A (Rneg(A) - Rm) / (2 Lm), so the time from a seed A0 to A1 is the integral
of 2 Lm / (A (Rneg(A) - Rm)) over A ("Oscillation start-up time").
"""

import numpy as np

from . import pierce


def envelope_time(rneg, start, stop, rm=pierce.RM, lm=pierce.LM, points=4000):
    """Time for the base amplitude to grow from start to stop under Rneg(A)."""
    if not 0 < start < stop:
        raise ValueError("need 0 < start < stop")
    amplitude = np.geomspace(start, stop, points)
    margin = np.array([rneg(value) for value in amplitude]) - rm
    if np.any(margin <= 0):
        worst = amplitude[np.argmax(margin <= 0)]
        raise ValueError("-Re{Zc1} falls to Rm at %.3g V, below %.3g V" % (worst, stop))
    integrand = 2 * lm / margin
    return float(np.trapezoid(integrand, np.log(amplitude)))
