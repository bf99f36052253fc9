"""Production trim at the bench's corner: the code that gives 24 MHz."""

import numpy as np

from . import circuit, network, pierce, pulling

BIAS_CODE = 8
CODES = range(64)
WIDTH = 6


def pulling_table(bias_code=BIAS_CODE, name="trim"):
    """Networks and pulling of every trim code at one bias code."""
    rows = network.measure([(bias_code, trim) for trim in CODES], name)
    omega = 2 * np.pi * circuit.FREQUENCY
    return rows, pulling.offsets(rows, omega)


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


def code(name="trim", bias_code=BIAS_CODE):
    omega = 2 * np.pi * circuit.FREQUENCY
    series = pierce.series_resonance()
    runs = []

    def frequency(codes):
        runs.append(codes)
        rows = network.measure([(bias_code, trim) for trim in codes],
                               "%s_%d" % (name, len(runs)))
        return series * (1 + pulling.offsets(rows, omega))

    return successive_approximation(frequency, circuit.FREQUENCY)
