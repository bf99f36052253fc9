"""The trim code and the pulling table at the bench's corner, from transistor networks."""

import sys

import numpy as np

from model import pierce, pulling
from model.trim import WIDTH, successive_approximation

from . import circuit, network

BIAS_CODE = 8
CODES = range(64)


# codes run directly to check the bit superposition, the MSB transition and the top;
# on the drawn banks they agree within about 0.07 ppm, under 7% of the smallest step
CHECK_CODES = (31, 63)
CHECK_PPM = 0.1


def pulling_table(bias_code=BIAS_CODE, name="trim"):
    """Networks and pulling of every trim code at one bias code.

    Code 0 and the six single-bit codes are run, every other code is composed from
    their admittances, and the check codes are run as well, must agree, and then
    stand in for their composed values.
    """
    singles = [0] + [1 << bit for bit in range(WIDTH)]
    measured = network.matrices([(bias_code, trim) for trim in singles + list(CHECK_CODES)],
                                name)
    zero, bits, checks = measured[0], measured[1:WIDTH + 1], measured[WIDTH + 1:]
    omega = 2 * np.pi * circuit.FREQUENCY
    rows = [network.pi_network(network.superpose(zero, bits, trim), omega) for trim in CODES]
    pull = pulling.offsets(rows, omega)
    direct = pulling.offsets([network.pi_network(matrix, omega) for matrix in checks], omega)
    for trim, value in zip(CHECK_CODES, direct):
        error = 1e6 * (pull[trim] - value)
        print("code %d: superposed pulling within %.4f ppm of the direct run" % (trim, error),
              file=sys.stderr)
        if abs(error) > CHECK_PPM:
            raise SystemExit("code %d: superposed pulling off by %.3f ppm" % (trim, error))
    for trim, matrix, value in zip(CHECK_CODES, checks, direct):
        rows[trim] = network.pi_network(matrix, omega)
        pull[trim] = value
    return rows, pull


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
