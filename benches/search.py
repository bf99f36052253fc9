"""Search bench: the searched code's steady base amplitude."""

from . import detector, sequence, zc1


def main():
    levels = detector.trip_release()
    trace, tables, _ = sequence.run(levels)
    rm = sequence.motional_resistance()
    base = zc1.settled_steady(tables, trace.result, rm)
    print("base_mv = %.4g" % (1e3 * base))
    print("trip_mv = %.4g" % (1e3 * levels[0]))
    print("release_mv = %.4g" % (1e3 * levels[1]))
    print("floor_mv = %.4g" % (1e3 * sequence.floor_after_trip(trace)))


if __name__ == "__main__":
    main()
