"""The wake-up search run on transistor data at the bench's corner."""

import os
import sys

from model import pierce, search

from . import trimcode, zc1

# wait pin at the 32 MHz search clock: four relaxation times of a 60 ohm crystal,
# three times that for 20 ohm
WAIT_TICKS = {60.0: 1400, 20.0: 4200}
# a code that settles this close to the release must relax within the wait
NEAR_RELEASE = 10e-3


def motional_resistance():
    value = float(os.environ.get("XTAL_RM", pierce.RM))
    if value not in WAIT_TICKS:
        raise ValueError("no wait setting for Rm = %g ohm" % value)
    return value


def log(text):
    print(text, file=sys.stderr, flush=True)


def run(detector_levels, trim_code=None, name="search"):
    """Trim, then the search's sequence on the envelope; returns (trace, tables, trim)."""
    rm = motional_resistance()
    if trim_code is None:
        trim_code = trimcode.code(name + "_trim")
    log("trim code %d" % trim_code)
    trip, release = detector_levels
    log("detector trip %.1f mV, release %.1f mV" % (1e3 * trip, 1e3 * release))
    tables = zc1.Tables(trim_code, name=name, partial=zc1.SETTLED_CURRENTS,
                        levels=detector_levels, rm=rm)
    timing = search.Timing(wait_ticks=WAIT_TICKS[rm])
    trace = search.run(tables.rneg, search.Detector(trip, release), timing, rm=rm)
    if trace.timed_out:
        raise RuntimeError("amp_hi never rose within the start-up time-out")
    log("first trip at %.3f ms" % (1e3 * trace.first_trip))
    for time, code, passed in trace.trials:
        log("  %.3f ms code %2d %s" % (1e3 * time, code, "passed" if passed else "failed"))
    log("result code %d, done at %.3f ms" % (trace.result, 1e3 * trace.done))
    short = short_waits(tables, release, rm, WAIT_TICKS[rm] * timing.tick_s)
    if short:
        raise RuntimeError("held for less than four relaxation times: " + ", ".join(
            "code %d (steady %.1f mV, relaxation %.3f ms)" % (code, 1e3 * steady, 1e3 * tau)
            for code, steady, tau in short))
    return trace, tables, trim_code


def short_waits(tables, release, rm, wait_s, band=NEAR_RELEASE):
    """Visited codes that settle within band of the release yet relax too slowly for the wait.

    Returns (code, steady amplitude, relaxation time) for each code whose steady
    amplitude lies within band of the release and whose four relaxation times exceed
    the wait. Every visited code's steady point and relaxation time is logged.
    """
    short = []
    for code in sorted(tables.tables):
        rows = [(a, r) for a, r, _ in sorted(tables.table(code).tolist())]
        try:
            level = search.steady_amplitude(rows, rm)
            tau = search.relaxation_time(rows, rm)
        except ValueError as error:
            log("  code %2d: %s" % (code, error))
            continue
        log("  code %2d: steady %.1f mV, relaxation %.3f ms" % (code, 1e3 * level, 1e3 * tau))
        if abs(level - release) <= band and 4 * tau > wait_s:
            short.append((code, level, tau))
    return short


def floor_after_trip(trace):
    """Lowest base amplitude between the first trip and done."""
    values = [a for t, a in zip(trace.time, trace.amplitude)
              if trace.first_trip <= t <= trace.done]
    return min(values)
