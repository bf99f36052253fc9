"""Wake-up bias search run on the crystal's envelope.

The envelope obeys dA/dt = A (Rneg(A) - Rm) / (2 Lm) ("Oscillation start-up time",
with the large-signal Rneg of "Non-linear effects"), where Rneg(A) is the applied
bias code's large-signal negative resistance. The sequence is the one the search
logic runs, one tick (64 clocks) at a time:

1. bias at full scale (31) when en rises, amp_hi ignored for the blanking time;
2. wait for amp_hi, or the start-up time-out of 65,535 ticks;
3. successive approximation from the MSB. Each trial code is held for the wait,
   and ends at once when amp_hi falls: the trial failed, the last passing code is
   restored until amp_hi is high again, and the next bit is tried. A trial that
   keeps amp_hi high for the whole wait passes;
4. the last passing code is held for one more wait and stepped up one code while
   amp_hi is low, up to 31; then done.

Trial codes are the largest failing code with one more bit set, so code 0 is never
applied, and the result is the smallest code that passed.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from . import pierce

TICK_CLOCKS = 64
TIMEOUT_TICKS = 65535
FULL_SCALE = 31


@dataclass
class Timing:
    clock_hz: float = 32e6
    wait_ticks: int = 1100
    blank_s: float = 100e-6

    @property
    def tick_s(self):
        return TICK_CLOCKS / self.clock_hz

    @property
    def blank_ticks(self):
        return int(math.ceil(self.blank_s / self.tick_s))


@dataclass
class Detector:
    """Comparator with hysteresis on the base amplitude."""
    trip: float
    release: float
    high: bool = False

    def __post_init__(self):
        if not 0 < self.release <= self.trip:
            raise ValueError("release %.4g V must lie in (0, trip %.4g V]"
                             % (self.release, self.trip))

    def sense(self, amplitude):
        if self.high and amplitude < self.release:
            self.high = False
        elif not self.high and amplitude >= self.trip:
            self.high = True
        return self.high


@dataclass
class Trace:
    time: list = field(default_factory=list)
    code: list = field(default_factory=list)
    amplitude: list = field(default_factory=list)
    amp_hi: list = field(default_factory=list)
    trials: list = field(default_factory=list)
    first_trip: float = None
    done: float = None
    result: int = None
    timed_out: bool = False


class Envelope:
    """Base amplitude under a bias code, advanced one tick at a time."""

    def __init__(self, rneg, detector, timing, rm=pierce.RM, seed=1e-6):
        self.rneg = rneg
        self.detector = detector
        self.timing = timing
        self.rm = rm
        self.amplitude = seed
        self.code = FULL_SCALE
        self.time = 0.0
        self.synchronised = [False, False]
        self.trace = Trace()

    def tick(self):
        """Advance one tick and return amp_hi as the logic sees it."""
        sigma = pierce.growth_rate(self.rneg(self.code, self.amplitude), self.rm)
        self.amplitude *= math.exp(sigma * self.timing.tick_s)
        self.time += self.timing.tick_s
        raw = self.detector.sense(self.amplitude)

        # two flip-flops, shorter than a tick, so amp_hi arrives one tick late
        seen = self.synchronised[-1]
        self.synchronised = [raw, self.synchronised[0]]
        trace = self.trace
        trace.time.append(self.time)
        trace.code.append(self.code)
        trace.amplitude.append(self.amplitude)
        trace.amp_hi.append(seen)
        return seen

    def hold(self, ticks, stop_on_fall=False):
        """Hold the present code; True if amp_hi stayed high, or rose when waiting for it."""
        for _ in range(ticks):
            high = self.tick()
            if stop_on_fall and not high:
                return False
        return high

    def wait_high(self, limit=TIMEOUT_TICKS):
        for _ in range(limit):
            if self.tick():
                return True
        return False


def run(rneg, detector, timing, rm=pierce.RM, seed=1e-6):
    """Run the whole sequence; returns the trace with the result code."""
    envelope = Envelope(rneg, detector, timing, rm, seed)
    trace = envelope.trace

    envelope.hold(timing.blank_ticks)
    if not envelope.wait_high():
        trace.timed_out = True
        trace.result = FULL_SCALE
        trace.done = envelope.time
        return trace
    trace.first_trip = envelope.time

    failing, passing = 0, FULL_SCALE
    for bit in reversed(range(5)):
        trial = failing | (1 << bit)
        if trial >= passing:
            continue
        envelope.code = trial
        passed = envelope.hold(timing.wait_ticks, stop_on_fall=True)
        trace.trials.append((envelope.time, trial, passed))
        if passed:
            passing = trial
            continue
        failing = trial
        envelope.code = passing
        envelope.wait_high()

    envelope.code = passing
    while True:
        held = envelope.hold(timing.wait_ticks)
        trace.trials.append((envelope.time, envelope.code, held))
        if held or envelope.code == FULL_SCALE:
            break
        envelope.code += 1
    trace.result = envelope.code
    trace.done = envelope.time
    return trace


def steady_amplitude(table, rm=pierce.RM):
    """Base amplitude where a code's large-signal -Re{Zc1} falls to rm.

    table rows are (amplitude, rneg) in rising amplitude. Raises when the crossing
    is not inside the measured range.
    """
    amplitude = np.asarray([row[0] for row in table])
    rneg = np.asarray([row[1] for row in table])
    if len(amplitude) < 2 or np.any(np.diff(amplitude) <= 0):
        raise ValueError("amplitudes must rise")
    above = rneg - rm
    if above[0] <= 0:
        return 0.0
    crossing = np.nonzero(above <= 0)[0]
    if len(crossing) == 0:
        raise ValueError("-Re{Zc1} stays above %.0f ohm up to %.1f mV"
                         % (rm, 1e3 * amplitude[-1]))
    index = crossing[0]
    share = above[index - 1] / (above[index - 1] - above[index])
    logs = np.log(amplitude[index - 1:index + 1])
    return float(np.exp(logs[0] + share * (logs[1] - logs[0])))


def interpolator(table):
    """Rneg(A) of one code from its table, in log amplitude, flat below, linear above."""
    amplitude = np.asarray([row[0] for row in table])
    rneg = np.asarray([row[1] for row in table])
    logs = np.log(amplitude)
    slope = (rneg[-1] - rneg[-2]) / (amplitude[-1] - amplitude[-2])

    def rneg_at(value):
        if value >= amplitude[-1]:
            return rneg[-1] + slope * (value - amplitude[-1])
        return float(np.interp(math.log(max(value, 1e-12)), logs, rneg))
    return rneg_at


def relaxation_time(table, rm=pierce.RM, lm=pierce.LM):
    """Time constant of a code's amplitude near its steady point.

    Linearising dA/dt = A (Rneg(A) - Rm) / (2 Lm) about the steady amplitude gives
    tau = 2 Lm / (A |dRneg/dA|) = 2 Lm / (Rm |d ln Rneg / d ln A|).
    """
    steady = steady_amplitude(table, rm)
    if steady <= 0:
        raise ValueError("no steady amplitude")
    rneg_at = interpolator(table)
    step = 0.02
    slope = (rneg_at(steady * (1 + step)) - rneg_at(steady * (1 - step))) / (2 * step)
    return 2 * lm / abs(slope)
