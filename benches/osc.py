"""Main function: the whole circuit one code either side of the search's result."""

import sys

from . import detector, preload, sequence, spice

# The growing code starts 6% above the trip and the decaying code 6% below the
# release, so each run asks AMPHI for a definite level. At 4% the slow corner's
# comparator switched only in the last cycles of the run. The decaying run's
# margin is then read below the release, which is where the search needs that
# code to fail.
PRELOAD = {1: (0, 1.06), -1: (1, 0.94)}
LEVELS = {True: "high", False: "low", None: "toggling"}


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

    figures, ratios, states = {}, [], []
    for code, sign, figure in ((result + 1, 1, "grow_margin_ohm"),
                               (result - 1, -1, "decay_margin_ohm")):
        level, ratio = PRELOAD[sign]
        current = tables.current_for(code, ratio * levels[level])
        data, window = preload.simulate(code, trim, current, rm, "osc")
        rneg = preload.closed_loop(data, window, rm)
        ratio = preload.clock_ratio(data, window, vddd)
        state = preload.detector_state(data, window, vddd, levels)
        print("code %d: closed-loop -Re{Zc} %.1f ohm, %.4f clock edges a period, "
              "base %.1f mV, AMPHI %s then %s, expected %s" % (
                  code, rneg, ratio, 1e3 * state[0], LEVELS[state[3]], LEVELS[state[1]],
                  {True: "high", False: "low", None: "either"}[state[2]]), file=sys.stderr)
        figures[figure] = sign * (rneg - rm)
        ratios.append(ratio)
        states.append(state)

    for name, value in figures.items():
        print("%s = %.4g" % (name, value))
    print("clock_edges_per_period = %.6g" % worst_ratio(ratios))
    print("amphi_agrees = %d" % preload.agreement(states))


if __name__ == "__main__":
    main()
