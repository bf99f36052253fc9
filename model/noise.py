"""Phase-noise estimate in Leeson's form.

ngspice has no periodic noise analysis, so the noise density fed in comes from
.noise at the quiescent point, and every result is an estimate.
"""

import math

import numpy as np

from . import pierce


def loaded_q(omega, loss, rm=pierce.RM, lm=pierce.LM):
    """Quality factor of the motional arm with the circuit's passive loss in series."""
    if rm + loss <= 0:
        raise ValueError("the arm's total loss must be positive")
    return omega * lm / (rm + loss)


def arm_resistance(omega, q_loaded, lm=pierce.LM):
    """Series loss of the arm that a loaded Q stands for, omega Lm / QL."""
    return omega * lm / q_loaded


def signal_power(current, resistance):
    """Power that a motional current of this peak dissipates in the arm's loss."""
    return current ** 2 * resistance / 2


def noise_factor(series_noise, resistance, temp_c):
    """Series noise voltage density (V^2/Hz) over the thermal noise of the arm's loss."""
    return series_noise / (4 * pierce.BOLTZMANN * kelvin(temp_c) * resistance)


def kelvin(temp_c):
    return temp_c + 273.15


def leeson(offset, carrier, q_loaded, factor, power, temp_c, floor=None):
    """Single-sideband phase noise in dBc/Hz at each offset.

    floor replaces Leeson's far-out term 2 F k T / Ps when given, as a ratio per hertz.
    """
    offset = np.asarray(offset, dtype=float)
    if np.any(offset <= 0) or q_loaded <= 0 or power <= 0 or factor < 0:
        raise ValueError("offsets, Q and power must be positive")
    white = 2 * factor * pierce.BOLTZMANN * kelvin(temp_c) / power
    close = white * (carrier / (2 * q_loaded * offset)) ** 2
    far = white if floor is None else floor
    return 10 * np.log10(close + far)


def estimate(offset, carrier, series_noise, current, loss, temp_c, floor=None,
             rm=pierce.RM, lm=pierce.LM):
    """Leeson's estimate from the arm's series noise density and its peak current."""
    omega = 2 * math.pi * carrier
    q_loaded = loaded_q(omega, loss, rm, lm)
    resistance = arm_resistance(omega, q_loaded, lm)
    factor = noise_factor(series_noise, resistance, temp_c)
    return leeson(offset, carrier, q_loaded, factor, signal_power(current, resistance),
                  temp_c, floor)
