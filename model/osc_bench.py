"""Main function: the whole circuit one code either side of the search's result."""

import sys

from . import detector, osc, sequence, spice


def worst_ratio(ratios):
    """The clock ratio furthest from one edge a period."""
    return max(ratios, key=lambda value: abs(value - 1))


def main():
    levels = detector.trip_release()
    trace, tables, trim = sequence.run(levels, name="osc_search")
    rm = sequence.motional_resistance()
    vddd = spice.corner_param("vddd")
    result = trace.result
    if not 1 <= result <= 30:
        raise RuntimeError("search result %d leaves no code on both sides" % result)

    figures, ratios = {}, []
    for code, sign, figure in ((result + 1, 1, "grow_margin_ohm"),
                               (result - 1, -1, "decay_margin_ohm")):
        current = tables.current_for(code, levels[0])
        data, window = osc.simulate(code, trim, current, rm, "osc")
        rneg = osc.closed_loop(data, window, rm)
        ratio = osc.clock_ratio(data, window, vddd)
        print("code %d: closed-loop -Re{Zc} %.1f ohm, %.4f clock edges a period"
              % (code, rneg, ratio), file=sys.stderr)
        figures[figure] = sign * (rneg - rm)
        ratios.append(ratio)

    for name, value in figures.items():
        print("%s = %.4g" % (name, value))
    print("clock_edges_per_period = %.6g" % worst_ratio(ratios))


if __name__ == "__main__":
    main()
