"""Production trim at the bench's corner: the code that gives 24 MHz."""

import numpy as np

from . import circuit, network, pulling

BIAS_CODE = 8
CODES = range(64)


def pulling_table(bias_code=BIAS_CODE, name="trim"):
    """Networks and pulling of every trim code at one bias code."""
    rows = network.measure([(bias_code, trim) for trim in CODES], name)
    omega = 2 * np.pi * circuit.FREQUENCY
    return rows, pulling.offsets(rows, omega)


def code(name="trim"):
    _, pull = pulling_table(name=name)
    return pulling.trim_code(pull, circuit.FREQUENCY)
