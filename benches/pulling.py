"""Pulling bench: trim range and steps from transistor capacitance."""

import sys

import numpy as np

from model import pierce, pulling, search

from . import circuit, spice, trim, trimcode, zc1

CHECK_PPM = 2.0
# drive steps that bracket the steady amplitude of the checked code (about 150 mV
# at bias code 8 and tt, 190 mV or more at fast, where -Re{Zc1} falls through 60 ohm)
CHECK_CURRENTS = (150e-6, 290e-6, 560e-6)


def large_signal_pulling(code, trim_code, rm=pierce.RM):
    """Pulling from Zc1 at the code's steady amplitude, where -Re{Zc1} = Rm."""
    rows = zc1.Tables(trim_code, CHECK_CURRENTS, name="pulling_check").table(code)
    rows = rows[np.argsort(rows[:, 0])]
    if rows[0, 1] <= rm:
        raise SystemExit("the check's first drive step is already above the steady amplitude")
    amplitude = search.steady_amplitude([(a, r) for a, r, _ in rows], rm)
    reactance = np.interp(np.log(amplitude), np.log(rows[:, 0]), rows[:, 2])
    omega = 2 * np.pi * circuit.FREQUENCY
    return amplitude, pierce.pulling(-1j * reactance, omega)


def main():
    rows, pull = trimcode.pulling_table(name="pulling")
    _, _, folder = spice.environment()
    spice.write_table(folder / trim.RUN_TABLE, trim.COLUMNS, trim.table_rows(rows, pull))
    for code in (0, 1, 31, 32, 33, 62, 63):
        row = rows[code]
        print("code %2d: C1 %.3f pF, C2 %.3f pF, C3 %.3f pF, pulling %+.1f ppm" % (
            code, 1e12 * row["c1"], 1e12 * row["c2"], 1e12 * row["c3"], 1e6 * pull[code]),
            file=sys.stderr)
    amplitude, check = large_signal_pulling(trimcode.BIAS_CODE, pulling.MID_CODE)
    difference = 1e6 * (check - pull[pulling.MID_CODE])
    print("code %d bias %d: large-signal Zc1 at %.1f mV gives %+.2f ppm against the circle"
          % (pulling.MID_CODE, trimcode.BIAS_CODE, 1e3 * amplitude, difference), file=sys.stderr)
    if abs(difference) > CHECK_PPM:
        raise SystemExit("large-signal check off by %.2f ppm" % difference)
    for name, value in pulling.figures(pull).items():
        print("%s = %.4g" % (name, value))


if __name__ == "__main__":
    main()
