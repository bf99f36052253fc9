"""Wake-up bias search on the crystal's envelope.

The envelope obeys dA/dt = A (Rneg(A) - Rm) / (2 Lm) ("Oscillation start-up time",
with the large-signal Rneg of "Non-linear effects"), where Rneg(A) is the applied
bias code's large-signal negative resistance. Logic is the search's state machine,
stepped once a tick (64 clocks) exactly as the RTL steps it.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from . import pierce

TICK_CLOCKS = 64
TIMEOUT_TICKS = 65535
FULL_SCALE = 31
BLANK_TICKS = 50
INTERVAL_WAITS = 8


@dataclass
class Timing:
    clock_hz: float = 32e6
    wait_ticks: int = 1400
    blank_ticks: int = BLANK_TICKS

    @property
    def tick_s(self):
        return TICK_CLOCKS / self.clock_hz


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


class Logic:
    """The search's state machine; step() is one tick with amp_hi as synchronised."""

    def __init__(self, wait_ticks, blank_ticks=BLANK_TICKS):
        self.wait_ticks = wait_ticks
        self.blank_ticks = blank_ticks
        self.failing = 0
        self.passing = FULL_SCALE
        self.bit = 0
        self.stayed_high = False
        self.high_waits = 0
        self.disable()

    def disable(self):
        self.state = "idle"
        self.code = 0
        self.done = False
        self.count = 0

    def enable(self):
        if self.state == "idle":
            self.state = "blank"
            self.code = FULL_SCALE
            self.count = 0

    def step(self, seen):
        """One tick; returns an event tuple or None."""
        count = self.count + 1
        # a wait of zero ticks acts as one
        over = count >= self.wait_ticks
        state = self.state
        event = None
        if state == "blank":
            self.count = count
            if count == self.blank_ticks:
                self.state = "wait"
                self.count = 0
        elif state == "wait":
            self.count = count
            if seen:
                self.state = "trial"
                self.count = 0
                self.failing, self.passing, self.bit = 0, FULL_SCALE, 4
                self.code = 1 << 4
                event = ("trip",)
            elif count == TIMEOUT_TICKS:
                self._finish()
                event = ("timeout",)
        elif state == "trial":
            if not seen:
                event = ("trial", self.code, False)
                self.state = "restore"
                self.count = 0
                self.failing = self.code
                self.code = self.passing
            elif over:
                event = ("trial", self.code, True)
                self.passing = self.code
                self.count = 0
                self._next_bit()
            else:
                self.count = count
        elif state == "restore":
            # the last passing code is held for one wait, whatever amp_hi does
            self.count = count
            if over:
                self.count = 0
                self._next_bit()
        elif state == "verify":
            self.count = count
            if over:
                self.count = 0
                event = ("verify", self.code, seen)
                if seen or self.code == FULL_SCALE:
                    self._finish()
                else:
                    self.code += 1
        elif state == "track":
            self._track(seen, count, over)
        elif state == "lower":
            if not seen:
                event = ("lower", self.code, False)
                self.state = "track"
                self.count = 0
                self.stayed_high = True
                self.code += 1
            else:
                self.count = count
                if over:
                    event = ("lower", self.code, True)
                    self.state = "track"
                    self.count = 0
                    self.stayed_high = True
        return event

    def _next_bit(self):
        if self.bit == 0:
            self.state = "verify"
            return
        self.bit -= 1
        self.state = "trial"
        self.code = self.failing | (1 << self.bit)

    def _finish(self):
        self.state = "track"
        self.count = 0
        self.done = True
        self.stayed_high = True
        self.high_waits = 0

    def _track(self, seen, count, over):
        self.count = count
        stayed_high = self.stayed_high and seen
        self.stayed_high = stayed_high
        if not over:
            return
        self.count = 0
        self.stayed_high = True
        if not seen:
            self.high_waits = 0
            if self.code != FULL_SCALE:
                self.code += 1
        elif not stayed_high:
            self.high_waits = 0
        elif self.high_waits == INTERVAL_WAITS - 1 and self.code != 1:
            self.state = "lower"
            self.high_waits = 0
            self.code -= 1
        elif self.high_waits != INTERVAL_WAITS - 1:
            self.high_waits += 1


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

    def advance(self):
        """Advance one tick under the present code; returns the detector's output."""
        sigma = pierce.growth_rate(self.rneg(self.code, self.amplitude), self.rm)
        self.amplitude *= math.exp(sigma * self.timing.tick_s)
        self.time += self.timing.tick_s
        return self.detector.sense(self.amplitude)


def run(rneg, detector, timing, rm=pierce.RM, seed=1e-6):
    """Run the search from enable to done; returns the trace with the result code."""
    envelope = Envelope(rneg, detector, timing, rm, seed)
    logic = Logic(timing.wait_ticks, timing.blank_ticks)
    trace = Trace()
    logic.enable()

    # amp_hi reaches the logic through two flip-flops, so it is seen one tick late
    seen = False
    while not logic.done:
        envelope.code = logic.code
        raw = envelope.advance()
        event = logic.step(seen)
        trace.time.append(envelope.time)
        trace.code.append(envelope.code)
        trace.amplitude.append(envelope.amplitude)
        trace.amp_hi.append(seen)
        seen = raw
        if event is None:
            continue
        if event[0] == "trip":
            trace.first_trip = envelope.time
        elif event[0] == "timeout":
            trace.timed_out = True
        else:
            trace.trials.append((envelope.time,) + event[1:])
    trace.result = logic.code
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
