"""Large-signal circuit impedance Zc1(A) of the oscillator, from transistors.

The open motional arm is replaced by a sinusoidal current at 24 MHz, stepped through
a list of amplitudes. At each step, once the bias has settled, Zc1 is the fundamental
of V(XIN) - V(XOUT) over the fundamental of the current ("Non-linear effects").
"""

import sys

import numpy as np

from . import circuit, harmonic, spice

# Against 64 steps a cycle, 30 settling and 6 measured cycles, these settings move
# -Re{Zc1} by at most 1.5 ohm and the amplitude by 0.5% (trim code 37, bias code 8, tt)
# in under half the run time. At 24 steps trap stopped on the extracted core.
SETTLE_CYCLES = 20
MEASURE_CYCLES = 4
STEPS_PER_CYCLE = 32


def drive(currents, settle=SETTLE_CYCLES, measure=MEASURE_CYCLES):
    """PWL amplitude of the drive and the measuring window of each step."""
    period = 1.0 / circuit.FREQUENCY
    length = (settle + measure) * period
    start = 2e-6
    points, windows = [(0.0, 0.0), (start, 0.0)], []
    for index, current in enumerate(currents):
        begin = start + index * length
        points += [(begin + period, current), (begin + length, current)]
        windows.append((begin + settle * period, begin + length))
    return points, windows


def deck(code, trim, currents, output="zc1.txt", settle=SETTLE_CYCLES, measure=MEASURE_CYCLES,
         steps=STEPS_PER_CYCLE):
    points, windows = drive(currents, settle, measure)
    stop = windows[-1][1]
    table = ", ".join("%.12g, %.6g" % point for point in points)
    omega = 2 * np.pi * circuit.FREQUENCY
    body = circuit.oscillator(code, trim) + """
* motional arm replaced by the test current, into XIN and out of XOUT
Bdrive xout xin I = pwl(time, %s) * sin(%.12g * time)
.options method=trap
.control
save v(xin) v(xout)
tran %.4g %.6g 0 %.4g
%s
wrdata %s v(xin) v(xout)
.endc
""" % (table, omega, 1.0 / circuit.FREQUENCY / steps, stop,
       1.0 / circuit.FREQUENCY / steps, spice.WRDATA, output)
    return body, windows


def analyse(data, currents, windows):
    """Rows of base amplitude, -Re{Zc1} and -Im{Zc1}, one for each drive step."""
    time = data["time"]
    rows = []
    for current, (start, stop) in zip(currents, windows):
        base = harmonic.phasor(time, data["v(xin)"], circuit.FREQUENCY, start, stop)
        voltage = base - harmonic.phasor(time, data["v(xout)"], circuit.FREQUENCY, start, stop)
        # the drive is current * sin(omega t), whose phasor is -j current
        impedance = voltage / (-1j * current)
        rows.append((abs(base), -impedance.real, -impedance.imag))
    return np.array(rows)


def measure(code, trim, currents, name="zc1", run=None, settle=SETTLE_CYCLES):
    """Rows of one code's table; a run that stops is repeated once at half the step.

    Trap stopped on the npn ("timestep too small") in one table of a full sign-off
    run at 32 steps a cycle. The repeat also goes to gmin stepping at once, which
    solved an operating point that Newton had left unsolvable. A second failure is
    raised.
    """
    run = run or spice.run
    label = "%s_b%d_t%d" % (name, code, trim)
    body, windows = deck(code, trim, currents, label + ".txt", settle=settle)
    try:
        run(label, body)
    except spice.SimulationError as error:
        print("%s failed (%s), repeating at %d steps a cycle"
              % (label, error, 2 * STEPS_PER_CYCLE), file=sys.stderr, flush=True)
        body, windows = deck(code, trim, currents, label + ".txt", settle=settle,
                             steps=2 * STEPS_PER_CYCLE)
        run(label + "_fine", ".options noopiter\n" + body)
    _, _, folder = spice.environment()
    data = spice.read_table(folder / (label + ".txt"))
    return analyse(data, currents, windows)


CURRENTS = (2e-6, 25e-6, 60e-6, 100e-6, 150e-6, 210e-6, 290e-6, 400e-6)
# about 43 mV and up: after the first trip a search never takes the base below the
# release (about 80 mV), so only full scale needs the small-signal end
SETTLED_CURRENTS = CURRENTS[3:]
FULL_SCALE = 31
# Settling of the steps that set a steady amplitude. The bias loop of Rf moves the
# base's DC point with the swing with a time constant of about 45 cycles, so a step
# read after SETTLE_CYCLES gives -Re{Zc1} about 3 ohm low.
SETTLED_STEP_CYCLES = 120
# short-table steady amplitudes, against the release and the trip, whose codes are
# corrected for settling in a sequence
NEAR_LEVELS = (0.8, 1.25)


class Tables:
    """Large-signal tables of the codes that a sequence visits, measured when first asked.

    With partial, every code but full scale is measured at those currents only, and
    asking such a code below its smallest amplitude fails. With levels (the detector's
    trip and release), a partial code whose steady amplitude lies near them is
    corrected for settling: its two drive steps that bracket rm are measured again
    with settled steps, and the mean difference is added to its -Re{Zc1}.
    """

    def __init__(self, trim, currents=CURRENTS, name="zc1", partial=None, levels=None,
                 rm=60.0):
        self.trim = trim
        self.full = list(currents)
        self.partial = list(partial) if partial else None
        self.name = name
        self.levels = levels
        self.rm = rm
        self.tables = {}
        self.pairs = {}
        self.functions = {}

    def currents(self, code):
        return self.full if self.partial is None or code == FULL_SCALE else self.partial

    def table(self, code):
        if code not in self.tables:
            rows = measure(code, self.trim, self.currents(code), self.name)
            if self.levels and self.currents(code) is self.partial:
                rows = self.corrected(code, rows)
            self.tables[code] = rows
        return self.tables[code]

    def corrected(self, code, rows, measure_table=None):
        """Rows with -Re{Zc1} raised by the settling offset, for a code near the levels."""
        measure_table = measure_table or measure
        order = np.argsort(rows[:, 0])
        pairs = [(a, r) for a, r, _ in rows[order]]
        below = np.nonzero(rows[order, 1] <= self.rm)[0]
        if len(below) == 0 or below[0] == 0:
            return rows
        from model.search import steady_amplitude
        steady = steady_amplitude(pairs, self.rm)
        trip, release = self.levels
        if not NEAR_LEVELS[0] * release <= steady <= NEAR_LEVELS[1] * trip:
            return rows
        low = below[0] - 1
        currents = np.asarray(self.currents(code))[order][low:low + 2]
        pair = measure_table(code, self.trim, list(currents), self.name + "_settled",
                             settle=SETTLED_STEP_CYCLES)
        offset = float(np.mean(pair[:, 1] - rows[order][low:low + 2, 1]))
        print("code %d: settled steps read -Re{Zc1} %.2f ohm higher at %.1f mV"
              % (code, offset, 1e3 * steady), file=sys.stderr, flush=True)
        self.pairs[code] = pair
        rows = rows.copy()
        rows[:, 1] += offset
        return rows


    def rneg(self, code, amplitude):
        if code not in self.functions:
            rows = self.table(code)
            rows = rows[np.argsort(rows[:, 0])]
            self.functions[code] = _interpolator([(a, r) for a, r, _ in rows])
        if self.currents(code) is self.partial and amplitude < np.min(self.table(code)[:, 0]):
            raise spice.SimulationError("code %d asked at %.1f mV, below its table"
                                        % (code, 1e3 * amplitude))
        return self.functions[code](amplitude)

    def current_for(self, code, amplitude):
        """Drive current that gave a base amplitude, interpolated in the table."""
        rows = self.table(code)
        low, high = np.min(rows[:, 0]), np.max(rows[:, 0])
        if not low <= amplitude <= high:
            raise spice.SimulationError("code %d asked for %.1f mV, outside its table's %.1f to %.1f mV"
                                        % (code, 1e3 * amplitude, 1e3 * low, 1e3 * high))
        order = np.argsort(rows[:, 0])
        currents = np.asarray(self.currents(code))[order]
        return float(np.interp(amplitude, rows[order, 0], currents))


def settled_steady(tables, code, rm, settle=SETTLED_STEP_CYCLES, measure_table=None):
    """Steady amplitude of one code of the tables from drive steps settled for settle cycles.

    A settled pair that the tables already hold for the code is used when it
    straddles rm.
    """
    pair = tables.pairs.get(code)
    if pair is not None and pair[0][1] > rm >= pair[1][1]:
        return search_steady(pair, rm)
    return settled_crossing(code, tables.trim, tables.table(code), tables.currents(code), rm,
                            "%s_settled" % tables.name, settle, measure_table)


def settled_crossing(code, trim, rows, currents, rm, name, settle=SETTLED_STEP_CYCLES,
                     measure_table=None):
    """Steady amplitude from the two drive steps that bracket -Re{Zc1} = rm, settled.

    The short-settled rows show which two drive currents bracket rm. Those two are
    measured again in one run, each settled for settle cycles, and the pair moves
    one step while its settled values do not straddle rm.
    """
    measure_table = measure_table or measure
    rows = np.asarray(rows)
    currents = np.asarray(currents)
    order = np.argsort(rows[:, 0])
    rows, currents = rows[order], currents[order]
    below = np.nonzero(rows[:, 1] <= rm)[0]
    if len(below) == 0 or below[0] == 0:
        raise spice.SimulationError("code %d: -Re{Zc1} = %g ohm is not inside its table" % (code, rm))
    low = below[0] - 1
    for attempt in range(len(currents) - 1):
        pair = measure_table(code, trim, list(currents[low:low + 2]), "%s%d" % (name, attempt),
                             settle=settle)
        if pair[0][1] > rm >= pair[1][1]:
            return search_steady(pair, rm)
        low += 1 if pair[1][1] > rm else -1
        if not 0 <= low < len(currents) - 1:
            break
    raise spice.SimulationError("code %d: settled -Re{Zc1} = %g ohm lies outside its drive steps"
                                % (code, rm))


def search_steady(rows, rm):
    from model.search import steady_amplitude
    return steady_amplitude([(a, r) for a, r, _ in rows], rm)


def _interpolator(table):
    from model.search import interpolator
    return interpolator(table)
