"""Search logic cases and their checks"""

import tomllib
from dataclasses import dataclass, field

from model import pierce, search

CASES = "tests/cases/search_cases.toml"
DEAD_RM = 1000.0
NOISE_FLOOR = 1e-6


def load(path=CASES):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    for key in ("clock_hz", "corner", "case"):
        if key not in data:
            raise ValueError("%s has no %s" % (path, key))
    names = [case["name"] for case in data["case"]]
    if len(set(names)) != len(names):
        raise ValueError("%s repeats a case name" % path)
    return data


def schedule(points, tick, start):
    """Value of a step schedule [[tick, value], ...] at a tick."""
    value = start
    for at, level in points:
        if tick >= at:
            value = level
    return value


def ramp(points, tick, start):
    """Value of a piecewise-linear schedule [[tick, value], ...] at a tick."""
    if not points or tick <= points[0][0]:
        return points[0][1] if points else start
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if tick <= t1:
            return v0 + (v1 - v0) * (tick - t0) / (t1 - t0)
    return points[-1][1]


class Scenario:
    """The crystal, detector, enable and glitches of one case, one tick at a time."""

    def __init__(self, case, data):
        corner = data["corner"][case["corner"]]
        self.case = case
        self.ohm_per_code = case.get("ohm_per_code", corner["ohm_per_code"])
        self.start_temp = corner["temp"]
        self.temperature = self.start_temp
        self.detector = search.Detector(1e-3 * corner["trip_mv"], 1e-3 * corner["release_mv"])
        timing = search.Timing(clock_hz=data["clock_hz"], wait_ticks=case["wait_ticks"])
        self.envelope = search.Envelope(self.rneg, self.detector, timing, rm=case["rm"],
                                        seed=NOISE_FLOOR)
        self.raw = False

    def rneg(self, code, amplitude):
        x = amplitude / pierce.thermal_voltage(self.temperature)
        return self.ohm_per_code * code * float(pierce.gm1_ratio(x))

    def enabled(self, tick):
        return bool(schedule(self.case.get("enable", [[2, 1]]), tick, 0))

    def driven(self, tick):
        """amp_hi as driven at a tick boundary: the detector, or a glitch."""
        glitch = self.case.get("glitch")
        if glitch and glitch[0] <= tick < glitch[1]:
            return True
        return self.raw

    def advance(self, tick, code):
        """Run the interval that ends at the given tick under a code."""
        self.temperature = ramp(self.case.get("ramp", []), tick, self.start_temp)
        dead = tick <= self.case.get("dead_until", -1)
        self.envelope.rm = DEAD_RM if dead else self.case["rm"]
        self.envelope.code = code
        self.raw = self.envelope.advance()
        # noise keeps a dead crystal near its seed
        self.envelope.amplitude = max(self.envelope.amplitude, NOISE_FLOOR)
        return self.raw


@dataclass
class Record:
    code: list = field(default_factory=list)
    done: list = field(default_factory=list)
    enable: list = field(default_factory=list)
    amplitude: list = field(default_factory=list)
    raw: list = field(default_factory=list)

    def add(self, code, done, enable, amplitude, raw):
        self.code.append(code)
        self.done.append(done)
        self.enable.append(enable)
        self.amplitude.append(amplitude)
        self.raw.append(raw)


def run_model(case, data):
    """The model's record of a case: code and done after each tick boundary."""
    scenario = Scenario(case, data)
    logic = search.Logic(case["wait_ticks"])
    record = Record()
    driven = False
    for tick in range(case["ticks"]):
        enable = scenario.enabled(tick)
        if not enable:
            logic.disable()
        elif logic.state == "idle":
            logic.enable()
        else:
            logic.step(driven)
        record.add(logic.code, int(logic.done), int(enable),
                   scenario.envelope.amplitude, int(scenario.raw))
        driven = scenario.driven(tick)
        scenario.advance(tick + 1, logic.code)
    return record


def first_difference(expected, actual):
    """Index of the first differing entry, or None when the lists are equal."""
    for index, (want, got) in enumerate(zip(expected, actual)):
        if want != got:
            return index
    if len(expected) != len(actual):
        return min(len(expected), len(actual))
    return None


def last_enable(record):
    start = 0
    for tick in range(1, len(record.enable)):
        if record.enable[tick] and not record.enable[tick - 1]:
            start = tick
    return start


def check(case, expected, actual):
    """Every check of a case as (name, passed, detail)."""
    results = []

    for name in ("code", "done"):
        want, got = getattr(expected, name), getattr(actual, name)
        index = first_difference(want, got)
        if index is None:
            results.append((name + "_sequence", True, "%d ticks equal" % len(want)))
        else:
            detail = "tick %d: model %s, RTL %s" % (
                index, want[index] if index < len(want) else "none",
                got[index] if index < len(got) else "none")
            results.append((name + "_sequence", False, detail))

    zero = [tick for tick, (code, enable) in enumerate(zip(actual.code, actual.enable))
            if enable and tick > 0 and actual.enable[tick - 1] and code == 0]
    results.append(("never_code_zero", not zero,
                    "code 0 at tick %d" % zero[0] if zero else "never"))

    falls = [tick for tick in range(1, len(actual.enable))
             if actual.enable[tick - 1] and not actual.enable[tick]]
    late = [tick for tick in falls if actual.code[tick] != 0 or actual.done[tick] != 0]
    results.append(("disable_clears", not late,
                    "bias or done left at tick %d" % late[0] if late else
                    "%d falls of en" % len(falls)))

    start = last_enable(actual)
    if "done" in case:
        finished = bool(actual.done and actual.done[-1])
        results.append(("done", finished == case["done"], "done %d at the end" % finished))

    if "result" in case:
        rises = [tick for tick in range(start, len(actual.done)) if actual.done[tick]]
        result = actual.code[rises[0]] if rises else None
        results.append(("result", result == case["result"], "code %s at done" % result))

    if "floor_mv" in case:
        rises = [tick for tick in range(start, len(actual.done)) if actual.done[tick]]
        trips = [tick for tick in range(start, len(actual.raw)) if actual.raw[tick]]
        values = []
        if rises and trips:
            values = [actual.amplitude[tick]
                      for tick in range(max(rises[0], trips[0]), len(actual.done))
                      if actual.enable[tick]]
        floor = 1e3 * min(values) if values else None
        results.append(("floor", floor is not None and floor >= case["floor_mv"],
                        "lowest %s mV after done and the first trip" % (
                            "none" if floor is None else "%.1f" % floor)))

    if "ceiling_mv" in case:
        tail = actual.amplitude[int(0.8 * len(actual.amplitude)):]
        ceiling = 1e3 * max(tail) if tail else None
        results.append(("ceiling", ceiling is not None and ceiling <= case["ceiling_mv"],
                        "highest %s mV over the last fifth" % (
                            "none" if ceiling is None else "%.1f" % ceiling)))

    if "trial_ticks" in case:
        held = run_length(actual.code, 16)
        results.append(("trial_ticks", held == case["trial_ticks"],
                        "first trial held %s ticks" % held))
    return results


def run_length(codes, value):
    """Length of the first run of a value in a sequence, or None."""
    if value not in codes:
        return None
    start = codes.index(value)
    length = 0
    while start + length < len(codes) and codes[start + length] == value:
        length += 1
    return length
