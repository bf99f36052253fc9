"""Production trim: the code that gives 24 MHz."""

import math

import numpy as np

from .pulling import MID_CODE

WIDTH = 6


def successive_approximation(frequency, target_hz, width=WIDTH):
    """The code nearest target_hz, for a frequency that falls as the code rises.

    Each bit from the MSB is kept while the frequency stays at or above the target;
    the result and the next code up are then compared, as a tester's trim does.
    frequency(codes) returns the frequency of each code in the list.
    """
    code = 0
    for bit in reversed(range(width)):
        trial = code | (1 << bit)
        if frequency([trial])[0] >= target_hz:
            code = trial
    if code == 2 ** width - 1:
        return code
    here, above = frequency([code, code + 1])
    return code if abs(here - target_hz) <= abs(above - target_hz) else code + 1


CODES = 2 ** WIDTH


def counted_frequency(frequency_hz, gate_cycles, reference_hz):
    """Frequency that a tester reads from the CLKOUT edges counted in its gate.

    The gate lasts gate_cycles of the tester's reference. The count is whole edges,
    rounded down, as an edge counter that starts at an unknown phase gives.
    """
    if gate_cycles <= 0 or reference_hz <= 0 or not frequency_hz > 0:
        raise ValueError("need a positive frequency, gate and reference")
    gate = gate_cycles / reference_hz
    return math.floor(frequency_hz * gate) / gate


def relative_table(pull, mid=MID_CODE):
    """Fractional frequency of every code relative to the mid code, from absolute pulling."""
    pull = np.asarray(pull, dtype=float)
    if pull.shape != (CODES,) or not np.all(np.isfinite(pull)):
        raise ValueError("need the pulling of all %d codes" % CODES)
    return (1 + pull) / (1 + pull[mid]) - 1


def pick_code(error, relative):
    """The code whose table offset best cancels a measured mid-code error.

    error is the measured fractional frequency error at the mid code, relative the
    table's fractional frequency of each code against the mid code. The frequency
    at code k is then (1 + error)(1 + relative[k]) of the target. A tie goes to the
    lower code.
    """
    relative = np.asarray(relative, dtype=float)
    if relative.shape != (CODES,) or not np.all(np.isfinite(relative)):
        raise ValueError("need the relative frequency of all %d codes" % CODES)
    if relative[MID_CODE] != 0:
        raise ValueError("the table is not relative to code %d" % MID_CODE)
    if not np.all(np.diff(relative) < 0):
        raise ValueError("the table's frequency does not fall with the code")
    if not math.isfinite(error):
        raise ValueError("measured error is not a number")
    return int(np.argmin(np.abs((1 + error) * (1 + relative) - 1)))


def trimmed(series_hz, pull, offset, table, target_hz, gate_cycles, reference_hz):
    """Apply the trim to one part and return its code and frequency errors.

    series_hz is the nominal crystal's series resonance and offset its fractional
    error in this part. pull is the part's own absolute pulling of every code, table
    the fixed relative table that the tester uses. Returns the code, the measured
    mid-code error and the error after trim, both fractional.
    """
    pull = np.asarray(pull, dtype=float)
    if pull.shape != (CODES,) or not np.all(np.isfinite(pull)):
        raise ValueError("need the pulling of all %d codes" % CODES)
    frequency = series_hz * (1 + offset) * (1 + pull)
    measured = counted_frequency(frequency[MID_CODE], gate_cycles, reference_hz)
    error = measured / target_hz - 1
    code = pick_code(error, table)
    return code, error, frequency[code] / target_hz - 1
