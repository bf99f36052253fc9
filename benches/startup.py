"""Start-up bench: enable to 70 mV of base amplitude from a 1 uV seed."""

import sys

import numpy as np

from model import pierce, startup

from . import circuit, harmonic, spice, zc1

SEED = 1e-6
TARGET = 70e-3
# drive steps up to about 90 mV of base amplitude, just past the target
CURRENTS = (2e-6, 25e-6, 60e-6, 100e-6, 150e-6, 210e-6)
TRIMS = (0, 63)
FULL_SCALE = 31
ENVELOPE_TABLE = "envelope.txt"
ENVELOPE_POINTS = 200


def settle_deck(trim, options):
    return circuit.oscillator(FULL_SCALE, trim, enable=[(0, 0), (1e-6, 0), (1.002e-6, 1)]) + """
* no crystal here, so gear can serve: trap stopped on the npn at the enable edge
.options %s
.control
save v(xin)
tran 2n 41u 0 20n
%s
wrdata settle.txt v(xin)
.endc
""" % (options, spice.WRDATA)


def bias_settling(trim):
    """Time from the enable edge until the base is within 5 mV of its final DC.

    Gear stopped once on the gain npn at the slow corner ("timestep too small"), as
    the bank's enable hold let go. Such a run is repeated once with reltol=1e-4.
    """
    label = "settle_t%d" % trim
    try:
        spice.run(label, settle_deck(trim, "method=gear"))
    except spice.SimulationError as error:
        print("%s failed (%s), repeating with reltol=1e-4" % (label, error), file=sys.stderr)
        spice.run(label + "_fine", settle_deck(trim, "method=gear reltol=1e-4"))
    _, _, folder = spice.environment()
    data = spice.read_table(folder / "settle.txt")
    return harmonic.settling_time(data["time"], data["v(xin)"], 1e-6, 5e-3)


def envelope_rows(trim, rneg, settle):
    """Time, amplitude and -Re{Zc1} along the envelope, for the plots."""
    amplitude = np.geomspace(SEED, TARGET, ENVELOPE_POINTS)
    resistance = np.array([rneg(value) for value in amplitude])
    rate = 2 * pierce.LM / (resistance - pierce.RM)
    steps = np.diff(np.log(amplitude)) * (rate[1:] + rate[:-1]) / 2
    time = settle + np.concatenate([[0.0], np.cumsum(steps)])
    return [(trim, t, a, r) for t, a, r in zip(time, amplitude, resistance)]


def main():
    times = []
    envelope_table = []
    for trim in TRIMS:
        tables = zc1.Tables(trim, CURRENTS, name="startup")
        rows = tables.table(FULL_SCALE)
        if max(rows[:, 0]) < TARGET:
            raise spice.SimulationError("the table ends at %.1f mV, below the target"
                                        % (1e3 * max(rows[:, 0])))
        print("trim %d: small-signal -Re{Zc} %.1f ohm" % (trim, rows[0][1]), file=sys.stderr)
        envelope = startup.envelope_time(lambda a: tables.rneg(FULL_SCALE, a), SEED, TARGET)
        settle = bias_settling(trim)
        print("trim %d: bias settles in %.2f us, envelope %.3f ms" % (
            trim, 1e6 * settle, 1e3 * envelope), file=sys.stderr)
        times.append(settle + envelope)
        envelope_table += envelope_rows(trim, lambda a: tables.rneg(FULL_SCALE, a), settle)
    _, _, folder = spice.environment()
    spice.write_table(folder / ENVELOPE_TABLE, ("trim", "time_s", "amplitude_v", "rneg_ohm"),
                      envelope_table)
    print("time_ms = %.4g" % (1e3 * max(times)))


if __name__ == "__main__":
    main()
