"""Negative-resistance analysis of the Pierce oscillator.

Equation numbers are those of "Oscillators", course chapter 9, sections
"Linear analysis of the Pierce oscillator by the negative resistance method",
"Existence condition of a stable point", "Transconductance for the fundamental",
"Limitation of the amplitude", "Oscillation start-up time" and "Quartz".
"""

import math

import numpy as np
from scipy.special import i0e, i1e

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Crystal of the specification, ordered for 24 MHz at the load of trim code 32
FREQUENCY = 24e6
CM = 5e-15
C0 = 3e-12
RM = 60.0
# code 32's load from the extracted core at tt, from the fixed trim table's pulling
LOAD = 4.1242e-12
LM = 1.0 / ((2 * math.pi * FREQUENCY / (1 + CM / (2 * (C0 + LOAD)))) ** 2 * CM)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def series_resonance(lm=LM, cm=CM):
    return 1.0 / (2 * math.pi * math.sqrt(lm * cm))


def zc(gm, c1, c2, c3, omega):
    """Circuit impedance seen by the motional arm (9.26)."""
    sum_products = c1 * c2 + c1 * c3 + c2 * c3
    numerator = gm + 1j * omega * (c1 + c2)
    denominator = omega ** 2 * sum_products - 1j * omega * gm * c3
    return -numerator / denominator


def rc_max(c1, c2, c3, omega):
    """Largest negative resistance, the existence limit (9.29)."""
    c12 = c1 * c2 / (c1 + c2)
    return 1.0 / (2 * omega * c3 * (1 + c3 / c12))


def gm_opt(c1, c2, c3, omega):
    """Transconductance at the top of the circle (9.30)."""
    return omega * (c1 + c2 + c1 * c2 / c3)


def circle(c1, c2, c3, omega):
    """Centre and radius of the Zc locus over gm from 0 to infinity.

    The locus runs from 1/(j omega (C3 + C12)) at gm = 0 to 1/(j omega C3).
    """
    c12 = c1 * c2 / (c1 + c2)
    start = -1.0 / (omega * (c3 + c12))
    end = -1.0 / (omega * c3)
    return 1j * (start + end) / 2, (start - end) / 2


def radial_deviation(z, c1, c2, c3, omega):
    """Distance of measured Zc points from the circle, as a share of its radius."""
    centre, radius = circle(c1, c2, c3, omega)
    return (np.abs(np.asarray(z) - centre) - radius) / radius


def critical_gm(resistance, c1, c2, c3, omega):
    """Transconductance where -Re{Zc} first reaches resistance, the low root of (9.27).

    -Re{Zc} = gm omega^2 C1 C2 / (omega^4 S^2 + omega^2 gm^2 C3^2), with S the sum of
    the pairwise products, so R C3^2 gm^2 - C1 C2 gm + R omega^2 S^2 = 0.
    """
    products = c1 * c2 + c1 * c3 + c2 * c3
    discriminant = (c1 * c2) ** 2 - 4 * (resistance * c3 * omega * products) ** 2
    if discriminant < 0:
        raise ValueError("%.1f ohm is beyond the existence limit of %.1f ohm"
                         % (resistance, rc_max(c1, c2, c3, omega)))
    if c3 == 0:
        return resistance * omega ** 2 * products ** 2 / (c1 * c2)
    return (c1 * c2 - math.sqrt(discriminant)) / (2 * resistance * c3 ** 2)


def zc_lossy(gm, y1, y2, y3):
    """Zc of the pi network with complex branch admittances Y1, Y2 and Y3.

    With Yi = j omega Ci this is (9.26); real parts add the base, collector and
    feedback losses.
    """
    return (gm + y1 + y2) / (y1 * y2 + y1 * y3 + y2 * y3 + gm * y3)


def critical_gm_lossy(resistance, y1, y2, y3, steps=200):
    """Smallest transconductance where -Re{Zc} of the lossy network reaches resistance."""
    rneg = lambda gm: -zc_lossy(gm, y1, y2, y3).real
    top = (abs(y1) + abs(y2) + abs(y1 * y2 / y3)) if y3 != 0 else 1.0
    grid = np.geomspace(top * 1e-6, top, steps)
    values = np.array([rneg(gm) for gm in grid])
    above = np.nonzero(values >= resistance)[0]
    if len(above) == 0:
        raise ValueError("-Re{Zc} stays below %.1f ohm, at most %.1f ohm"
                         % (resistance, values.max()))
    if above[0] == 0:
        raise ValueError("-Re{Zc} is above %.1f ohm at the smallest gm" % resistance)
    return bisect(rneg, resistance, grid[above[0] - 1], grid[above[0]])


def bisect(function, target, low, high, steps=200):
    """Where a rising function reaches target between low and high."""
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def point_at_rc(resistance, c1, c2, c3, omega):
    """The point of the locus where -Re{Zc} equals resistance, on the low-gm side.

    This is the stable point A, where the motional resistance line meets the circle.
    """
    centre, radius = circle(c1, c2, c3, omega)
    if resistance > radius:
        raise ValueError("%.1f ohm is beyond the existence limit of %.1f ohm"
                         % (resistance, radius))
    depth = math.sqrt(radius ** 2 - resistance ** 2)
    return -resistance + 1j * (centre.imag + depth)


def pulling(z, omega, cm=CM):
    """Relative frequency offset from series resonance, p = -omega Cm Im{Zc} / 2."""
    return -omega * cm * np.imag(z) / 2


def gm1_ratio(x):
    """Fundamental transconductance over small-signal gm, 2 I1(x) / (x I0(x)) (9.59)."""
    x = np.asarray(x, dtype=float)
    safe = np.where(x > 1e-9, x, 1e-9)
    return np.where(x > 1e-9, 2 * i1e(safe) / (safe * i0e(safe)), 1.0)


def bias_ratio(x):
    """Bias over critical current for amplitude x = A/UT, x I0(x) / (2 I1(x)) (9.60)."""
    return 1.0 / gm1_ratio(x)


def amplitude(bias_current, critical_current, temp_c):
    """Steady base amplitude in volts where Iq = Icrit x I0(x) / (2 I1(x))."""
    ratio = bias_current / critical_current
    if ratio <= 1.0:
        return 0.0
    low, high = 0.0, 1.0
    while bias_ratio(high) < ratio:
        high *= 2
    return bisect(bias_ratio, ratio, low, high) * thermal_voltage(temp_c)


def growth_rate(rneg, rm=RM, lm=LM):
    """Envelope growth rate, (Rneg - Rm) / (2 Lm); the time constant of (9.36) for amplitude."""
    return (rneg - rm) / (2 * lm)


def closed_loop_rneg(sigma, rm=RM, lm=LM):
    """Negative resistance from the measured growth rate of the motional current."""
    return rm + 2 * lm * sigma
