"""Main function: the whole circuit one code either side of the search's result."""

import sys

from . import detector, preload, sequence, spice

# Runs: figure, code offset from the result, preload level (0 trip, 1 release) and
# ratio, measured cycles. The growing code starts 10% above the trip, so its run asks
# AMPHI to rise. At 6% the slow corner's comparator, on the extracted detector,
# switched only 0.3 us before the end of the run.
# The code below the result is read at the trip for its margin. It may settle inside
# the hysteresis band, where the search lifts it, so a short third run starts it 6%
# below the release and asks AMPHI for a definite low.
RUNS = (("grow_margin_ohm", 1, 0, 1.10, preload.MEASURE_CYCLES),
        ("decay_margin_ohm", -1, 0, 1.0, preload.MEASURE_CYCLES),
        (None, -1, 1, 0.94, 40))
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
    for figure, offset, level, ratio, cycles in RUNS:
        code = result + offset
        current = tables.current_for(code, ratio * levels[level])
        name = "osc" if figure else "osc_low"
        data, window = preload.simulate(code, trim, current, rm, name, cycles)
        clock = preload.clock_ratio(data, window, vddd)
        state = preload.detector_state(data, window, vddd, levels)
        text = "code %d from %.1f mV: " % (code, 1e3 * ratio * levels[level])
        if figure:
            rneg = preload.closed_loop(data, window, rm)
            figures[figure] = offset * (rneg - rm)
            text += "closed-loop -Re{Zc} %.1f ohm, " % rneg
        print(text + "%.4f clock edges a period, base %.1f mV, AMPHI %s then %s, expected %s" % (
            clock, 1e3 * state[0], LEVELS[state[3]], LEVELS[state[1]],
            {True: "high", False: "low", None: "either"}[state[2]]), file=sys.stderr)
        ratios.append(clock)
        states.append(state)

    for name, value in figures.items():
        print("%s = %.4g" % (name, value))
    print("clock_edges_per_period = %.6g" % worst_ratio(ratios))
    print("amphi_agrees = %d" % preload.agreement(states))


if __name__ == "__main__":
    main()
