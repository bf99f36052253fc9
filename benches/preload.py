"""Whole-circuit runs with a preloaded crystal.

The arm is preloaded by a sine in series with it for KICK_CYCLES, which raises its
current by V/(2 Lm) each second at resonance. The closed-loop -Re{Zc} is then
Rm + 2 Lm sigma, with sigma the growth rate of the arm current's peaks.
"""

import numpy as np

from model import pierce

from . import circuit, harmonic, spice

KICK_CYCLES = 40
SETTLE_CYCLES = 50
MEASURE_CYCLES = 200
STEPS_PER_CYCLE = 80


def deck(code, trim, arm_current, rm, measure_cycles=MEASURE_CYCLES, output="osc.txt"):
    period = 1.0 / circuit.FREQUENCY
    kick_time = KICK_CYCLES * period
    volts = 2 * pierce.LM * arm_current / kick_time
    stop = (KICK_CYCLES + SETTLE_CYCLES + measure_cycles) * period
    body = circuit.oscillator(code, trim, motional={"rm": rm, "kick": (volts, kick_time)})
    body += """
.options method=trap
.control
save i(vsense) v(clkout) v(xin) v(amphi) i(vdda) i(vddd)
tran %.4g %.6g 0 %.4g
%s
wrdata %s i(vsense) v(clkout) v(xin) v(amphi) i(vdda) i(vddd)
.endc
""" % (period / STEPS_PER_CYCLE, stop, period / STEPS_PER_CYCLE, spice.WRDATA, output)
    window = ((KICK_CYCLES + SETTLE_CYCLES) * period, stop)
    return body, window


def simulate(code, trim, arm_current, rm, name, measure_cycles=MEASURE_CYCLES):
    label = "%s_b%d_t%d" % (name, code, trim)
    body, window = deck(code, trim, arm_current, rm, measure_cycles, label + ".txt")
    spice.run(label, body)
    _, _, folder = spice.environment()
    return spice.read_table(folder / (label + ".txt")), window


def closed_loop(data, window, rm):
    """Closed-loop -Re{Zc} from the arm current's growth in the window."""
    sigma = harmonic.growth_rate(data["time"], data["i(vsense)"], *window)
    return pierce.closed_loop_rneg(sigma, rm)


def clock_ratio(data, window, vddd):
    """CLKOUT rising edges per arm-current period over the window."""
    time = data["time"]
    crossings = harmonic.rising_edges(time, data["i(vsense)"], 0.0)
    crossings = crossings[(crossings >= window[0]) & (crossings <= window[1])]
    if len(crossings) < 10:
        raise spice.SimulationError("only %d arm periods in the window" % len(crossings))
    edges = harmonic.rising_edges(time, data["v(clkout)"], vddd / 2)
    counted = np.sum((edges >= crossings[0]) & (edges < crossings[-1]))
    return counted / (len(crossings) - 1)


DETECTOR_CYCLES = 10
# a run asks a state only this far outside the hysteresis band, because the
# comparator needs overdrive to switch within the run
DETECTOR_MARGIN = 0.02


def level(data, start, stop, vddd, name="v(amphi)"):
    """A logic signal's level over [start, stop], or None where it toggles there."""
    time = data["time"]
    keep = (time >= start) & (time <= stop)
    if not keep.any():
        raise spice.SimulationError("no %s samples from %.4g to %.4g s" % (name, start, stop))
    high = data[name][keep] > vddd / 2
    if high.any() and not high.all():
        return None
    return bool(high.all())


def detector_state(data, window, vddd, levels, cycles=DETECTOR_CYCLES):
    """Base amplitude, AMPHI and the state the levels ask for at the window's end, and AMPHI at the start.

    The expected state is high above the trip, low below the release and None inside
    the hysteresis band widened by DETECTOR_MARGIN. Each run starts from rest, so
    AMPHI must start low. A level that toggles reads None, which agrees with nothing.
    """
    time = data["time"]
    period = 1 / circuit.FREQUENCY
    start = window[1] - cycles * period
    amplitude = abs(harmonic.phasor(time, data["v(xin)"], circuit.FREQUENCY, start, window[1]))
    high = level(data, start, window[1], vddd)
    start_high = level(data, time[0], time[0] + cycles * period, vddd)
    trip, release = levels
    if amplitude >= trip * (1 + DETECTOR_MARGIN):
        expected = True
    elif amplitude <= release * (1 - DETECTOR_MARGIN):
        expected = False
    else:
        expected = None
    return amplitude, high, expected, start_high


def agreement(states):
    """1 when AMPHI starts low, follows the amplitude in every run, and is high in one and low in another."""
    definite = [(high, expected) for _, high, expected, _ in states if expected is not None]
    rose = any(expected for _, expected in definite)
    fell = any(expected is False for _, expected in definite)
    return int(rose and fell and all(high == expected for high, expected in definite)
               and all(start_high is False for *_, start_high in states))


def power(data, window, vdd, vddd):
    """Mean power drawn from both supplies over the window, in watts."""
    time = data["time"]
    keep = (time >= window[0]) & (time <= window[1])
    if keep.sum() < 10:
        raise spice.SimulationError("no samples in the power window")
    drawn = -(vdd * data["i(vdda)"] + vddd * data["i(vddd)"])
    return float(np.trapezoid(drawn[keep], time[keep]) / (time[keep][-1] - time[keep][0]))
