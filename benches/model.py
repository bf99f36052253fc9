"""Model bench: the chapter's steady amplitude against the transistors' Zc1."""

import math
import sys

import numpy as np

from model import noise, pierce, pulling, search
from model.trim import successive_approximation

from . import circuit, network, spice, zc1

# Bias codes whose network and collector current give gm against bias current
GAIN_CODES = (1, 4, 10, 31)
TRIM_BIAS = 8
TRIM_ENDS = (0, 63)

# The design's nominal detector levels (85 mV with hysteresis), so that the bench
# reads no other bench's trip and release.
DETECTOR = (87.5e-3, 82.5e-3)

# Drive steps about the model's amplitude; further steps are added while the
# crossing of Rm lies outside them, at most EXTRA_STEPS a code.
DRIVE_FACTORS = (0.85, 1.0, 1.2)
EXTEND_FACTOR = 1.35
EXTRA_STEPS = 4


OFFSETS = (1e2, 3e2, 1e3, 3e3, 1e4, 3e4, 1e5, 3e5, 1e6)
REPORTED = {1e3: "noise_1khz_dbc", 1e4: "noise_10khz_dbc", 1e5: "noise_100khz_dbc"}
NPN_CURRENT = "@q.xosc.xcore.xq1.qnpn13g2[ic]"

AMPLITUDE_FILE = "amplitude.txt"
NOISE_FILE = "phase_noise.txt"


def log(text):
    print(text, file=sys.stderr, flush=True)


def omega():
    return 2 * math.pi * circuit.FREQUENCY


def named_values(text, prefix, keys):
    """Values printed as 'prefix_key = number'; a missing or non-finite one raises."""
    found = spice.measures(text)
    values = {}
    for key in keys:
        name = ("%s_%s" % (prefix, key)).lower()
        if name not in found:
            raise spice.SimulationError("measure %s missing" % name)
        if not math.isfinite(found[name]):
            raise spice.SimulationError("measure %s is not finite" % name)
        values[key] = found[name]
    return values


def collector_currents(text, codes):
    """The gain npn's DC collector current at each bias code."""
    currents = named_values(text, "ic", codes)
    for code, value in currents.items():
        if value <= 0:
            raise spice.SimulationError("collector current %.3g A at code %d" % (value, code))
    return currents


def noise_densities(text):
    """Series noise across the open arm and base noise, both in V/sqrt(Hz)."""
    values = named_values(text, "noise", ("series", "base"))
    for name, value in values.items():
        if value <= 0:
            raise spice.SimulationError("%s noise density %.3g" % (name, value))
    return values["series"], values["base"]


def operating_points(codes, trim, name="model_op"):
    vddd = spice.corner_param("vddd")
    control = [".control", "save %s" % NPN_CURRENT]
    for code in codes:
        control += [circuit.alter(code, trim, vddd), "op",
                    "let collector = %s" % NPN_CURRENT,
                    "echo \"ic_%d = $&collector\"" % code]
    control.append(".endc")
    body = circuit.oscillator(codes[0], trim) + "\n" + "\n".join(control)
    return collector_currents(spice.run(name, body), codes)


def bias_line(currents):
    """Least-squares line of collector current against bias code."""
    codes = np.array(sorted(currents), dtype=float)
    values = np.array([currents[code] for code in sorted(currents)])
    slope, offset = np.polyfit(codes, values, 1)
    return lambda code: slope * code + offset


def interpolate_trim(ends, trim):
    """Network at a trim code from the two code ends; every bank bit is linear in the code."""
    share = (trim - TRIM_ENDS[0]) / (TRIM_ENDS[1] - TRIM_ENDS[0])
    return {key: ends[0][key] + share * (ends[1][key] - ends[0][key])
            for key in ("c1", "c2", "c3", "g1", "g2", "g3")}


def trim_code(ends):
    """The trim code nearest 24 MHz from the model's pulling on the interpolated networks."""
    series = pierce.series_resonance()

    def frequency(codes):
        rows = [interpolate_trim(ends, code) for code in codes]
        return series * (1 + pulling.offsets(rows, omega()))

    return successive_approximation(frequency, circuit.FREQUENCY)


def admittances(row):
    w = omega()
    return (row["g1"] + 1j * w * row["c1"], row["g2"] + 1j * w * row["c2"],
            row["g3"] + 1j * w * row["c3"])


def critical_gm(row, rm=pierce.RM):
    return pierce.critical_gm_lossy(rm, *admittances(row))


def model_rneg(row, gm, amplitude, temp_c):
    """-Re{Zc} with gm replaced by the fundamental transconductance at the amplitude."""
    effective = gm * float(pierce.gm1_ratio(amplitude / pierce.thermal_voltage(temp_c)))
    return -pierce.zc_lossy(effective, *admittances(row)).real


def model_amplitude(row, bias, temp_c, rm=pierce.RM):
    """Steady base amplitude from Iq = Icrit x I0(x) / (2 I1(x)); returns it and Icrit.

    gm_crit comes from the network with its base, collector and feedback losses, and
    Icrit = gm_crit Ic / gm, so the measured gm/Ic stands in for 1/UT.
    """
    critical = critical_gm(row, rm)
    icrit = critical * bias / row["gm"]
    return pierce.amplitude(bias, icrit, temp_c), icrit


def base_transfer(row, gm):
    """Base amplitude per ampere of arm current, with the transconductance given."""
    y1, y2, y3 = admittances(row)
    matrix = np.array([[y1 + y3, -y3], [gm - y3, y2 + y3]])
    impedance = np.linalg.inv(matrix)
    return abs(impedance[0, 0] - impedance[0, 1])


def crossing(rows, rm=pierce.RM):
    """Steady amplitude from table rows, or which way the table must grow."""
    rows = rows[np.argsort(rows[:, 0])]
    pairs = [(a, r) for a, r, _ in rows]
    if rows[0, 1] <= rm:
        return None, "down"
    if rows[-1, 1] > rm:
        return None, "up"
    return search.steady_amplitude(pairs, rm), None


def transistor_amplitude(code, trim, guess, rm=pierce.RM):
    """Steady amplitude from a partial Zc1 table whose drive steps bracket -Re{Zc1} = rm.

    The bracketing pair is then measured again with settled steps, which sets the
    amplitude.
    """
    currents = [guess * factor for factor in DRIVE_FACTORS]
    rows = zc1.measure(code, trim, currents, "model")
    for step in range(EXTRA_STEPS + 1):
        _, direction = crossing(rows, rm)
        if direction is None:
            amplitude = zc1.settled_crossing(code, trim, rows, currents, rm,
                                             "model_settled_b%d_" % code)
            return amplitude, rows, currents
        if step == EXTRA_STEPS:
            break
        if direction == "up":
            current = max(currents) * EXTEND_FACTOR
        else:
            current = min(currents) / EXTEND_FACTOR
        log("code %d: -Re{Zc1} = %.0f ohm lies %s the table, adding %.1f uA"
            % (code, rm, "above" if direction == "up" else "below", 1e6 * current))
        currents.append(current)
        extra = zc1.measure(code, trim, [current], "model_extra%d" % step)
        rows = np.vstack([rows, extra])
    raise spice.SimulationError("code %d: no steady amplitude within the drive steps" % code)


def worst_error(model, transistors):
    """Largest |model - transistors| / transistors in percent."""
    if len(model) != len(transistors) or not model or min(transistors) <= 0:
        raise ValueError("every code needs a transistor amplitude above zero")
    return max(abs(m - t) / t * 100 for m, t in zip(model, transistors))


def noise_deck(code, trim):
    return circuit.oscillator(code, trim) + """
* test current across the open arm, the input of both noise runs
Iarm xout xin dc 0 ac 1
.control
noise v(xin,xout) Iarm lin 1 %g %g
let density = onoise_spectrum
echo "noise_series = $&density"
noise v(xin) Iarm lin 1 %g %g
let density = onoise_spectrum
echo "noise_base = $&density"
.endc
""" % ((circuit.FREQUENCY,) * 4)


def main():
    temp_c = spice.corner_param("temp")
    rm = pierce.RM
    _, _, folder = spice.environment()

    # measure the trim ends and gm against bias current
    points = [(TRIM_BIAS, trim) for trim in TRIM_ENDS]
    points += [(code, pulling.MID_CODE) for code in GAIN_CODES]
    rows = network.measure(points, "model_network")
    ends, gains = rows[:2], dict(zip(GAIN_CODES, rows[2:]))
    trim = trim_code(ends)
    log("trim code %d from the model's pulling" % trim)
    currents = operating_points(GAIN_CODES, pulling.MID_CODE)
    bias = bias_line(currents)
    ratio = {code: gains[code]["gm"] / currents[code] for code in GAIN_CODES}
    for code in GAIN_CODES:
        log("code %2d: Ic %.2f uA, gm %.3f mS, gm/Ic %.2f 1/V (1/UT %.2f)" % (
            code, 1e6 * currents[code], 1e3 * gains[code]["gm"], ratio[code],
            1 / pierce.thermal_voltage(temp_c)))

    # gm at every code from gm/Ic against Ic
    logs = np.log([currents[code] for code in GAIN_CODES])
    ratios = [ratio[code] for code in GAIN_CODES]

    def gm_at(code):
        current = bias(code)
        return current * float(np.interp(math.log(current), logs, ratios))

    # run the search's sequence on the model's Rneg(A)
    shared = interpolate_trim(ends, trim)

    def rneg(code, amplitude):
        return model_rneg(shared, gm_at(code), amplitude, temp_c)

    trace = search.run(rneg, search.Detector(*DETECTOR), search.Timing(), rm=rm)
    if trace.timed_out or not 2 <= trace.result <= 30:
        raise RuntimeError("the model's search ends at code %s" % trace.result)
    result = trace.result
    log("model search: code %d, done at %.2f ms" % (result, 1e3 * trace.done))

    # networks and amplitudes at the searched code and its neighbours
    codes = (result - 1, result, result + 1)
    networks = network.measure([(code, trim) for code in codes], "model_codes")
    records = []
    for code, row in zip(codes, networks):
        current = bias(code)
        amplitude, icrit = model_amplitude(row, current, temp_c, rm)
        if amplitude <= 0:
            raise RuntimeError("code %d: bias below the critical current" % code)
        guess = amplitude / base_transfer(row, critical_gm(row, rm))
        measured, table, drive = transistor_amplitude(code, trim, guess, rm)
        log("code %d: C1 %.3f C2 %.3f C3 %.3f pF, gm %.3f mS, g2 %.2f uS, Iq %.2f uA, "
            "Icrit %.2f uA, model %.1f mV, transistors %.1f mV" % (
                code, 1e12 * row["c1"], 1e12 * row["c2"], 1e12 * row["c3"], 1e3 * row["gm"],
                1e6 * row["g2"], 1e6 * current, 1e6 * icrit, 1e3 * amplitude, 1e3 * measured))
        order = np.argsort(table[:, 0])
        arm = float(np.interp(measured, table[order, 0], np.asarray(drive)[order]))
        records.append((code, temp_c, 1e6 * current, 1e6 * icrit, 1e3 * row["gm"],
                        1e3 * amplitude, 1e3 * measured, 1e6 * arm))
        if code == result:
            searched = (row, measured, arm)

    spice.write_table(folder / AMPLITUDE_FILE, ("code", "temp_c", "bias_ua", "icrit_ua", "gm_ms",
                                          "model_mv", "transistor_mv", "arm_ua"), records)
    error = worst_error([r[5] for r in records], [r[6] for r in records])

    phase = phase_noise(result, trim, *searched, temp_c, folder)

    print("amplitude_error_pct = %.4g" % error)
    for offset, name in REPORTED.items():
        print("%s = %.1f" % (name, phase[OFFSETS.index(offset)]))


def phase_noise(code, trim, row, amplitude, arm, temp_c, folder, rm=pierce.RM):
    """Leeson's estimate at the searched code, written to the run folder as a spectrum.

    The series noise is the open arm's noise voltage from .noise plus the crystal's own
    Rm. The far-out floor is the base's own noise density over its carrier.
    """
    series, base = noise_densities(spice.run("model_noise", noise_deck(code, trim)))
    thermal = 4 * pierce.BOLTZMANN * noise.kelvin(temp_c) * rm
    loss = pierce.zc_lossy(0.0, *admittances(row)).real
    floor = base ** 2 / amplitude ** 2
    spectrum = noise.estimate(OFFSETS, circuit.FREQUENCY, series ** 2 + thermal, arm,
                              loss, temp_c, floor=floor)
    log("code %d: arm noise %.3g V/rtHz (Rm alone %.3g), base %.3g V/rtHz, "
        "arm %.1f uA, passive loss %.2f ohm, loaded Q %.0f" % (
            code, series, math.sqrt(thermal), base, 1e6 * arm, loss,
            noise.loaded_q(omega(), loss, rm)))
    spice.write_table(folder / NOISE_FILE, ("offset_hz", "dbc_hz"), zip(OFFSETS, spectrum))
    for offset, value in zip(OFFSETS, spectrum):
        log("  %8.0f Hz: %.1f dBc/Hz (estimate)" % (offset, value))
    return spectrum


if __name__ == "__main__":
    main()
