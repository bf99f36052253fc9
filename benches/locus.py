"""Locus bench: Zc over bias codes 1 to 31 against the circle of C1, C2 and C3."""

import sys

import numpy as np

from model import pierce

from . import circuit, network, spice

TRIMS = (0, 63)
LOCUS_TABLE = "locus.txt"


def deviation(trim, table):
    """Largest radial distance of the measured locus from its circle, in percent.

    Each code's Zc and the zero-bias C1, C2 and C3 are added to table for the plots.
    """
    points = [(0, trim)] + [(code, trim) for code in range(1, 32)]
    rows = network.measure(points, "locus_t%d" % trim)
    zero = rows[0]
    omega = 2 * np.pi * circuit.FREQUENCY
    measured = [row["zc"] for row in rows[1:]]
    distance = pierce.radial_deviation(measured, zero["c1"], zero["c2"], zero["c3"], omega)
    print("trim %d: C1 %.3f pF, C2 %.3f pF, C3 %.3f pF at zero bias" % (
        trim, zero["c1"] * 1e12, zero["c2"] * 1e12, zero["c3"] * 1e12), file=sys.stderr)
    for code, (z, share) in enumerate(zip(measured, distance), start=1):
        print("trim %d code %2d: Zc %8.1f %+9.1fj ohm, radial %+6.2f%%" % (
            trim, code, z.real, z.imag, 100 * share), file=sys.stderr)
        table.append((trim, code, z.real, z.imag,
                      1e12 * zero["c1"], 1e12 * zero["c2"], 1e12 * zero["c3"]))
    return 100 * np.max(np.abs(distance))


def main():
    table = []
    worst = max(deviation(trim, table) for trim in TRIMS)
    _, _, folder = spice.environment()
    spice.write_table(folder / LOCUS_TABLE,
                      ("trim", "code", "re_ohm", "im_ohm", "c1_pf", "c2_pf", "c3_pf"), table)
    print("deviation_pct = %.4g" % worst)


if __name__ == "__main__":
    main()
