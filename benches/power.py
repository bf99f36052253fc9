"""Power bench: both supplies at mid trim code after the search."""

import sys

from model import pulling

from . import detector, preload, sequence, spice, zc1

MEASURE_CYCLES = 100


def main():
    levels = detector.trip_release()
    trace, tables, trim = sequence.run(levels, trim_code=pulling.MID_CODE, name="power_search")
    rm = sequence.motional_resistance()
    code = trace.result
    steady = zc1.settled_steady(tables, code, rm)
    current = tables.current_for(code, steady)
    data, window = preload.simulate(code, trim, current, rm, "power", MEASURE_CYCLES)
    total = preload.power(data, window, spice.corner_param("vdd"), spice.corner_param("vddd"))
    print("code %d at %.1f mV: %.1f uW" % (code, 1e3 * steady, 1e6 * total), file=sys.stderr)
    print("total_mw = %.4g" % (1e3 * total))


if __name__ == "__main__":
    main()
