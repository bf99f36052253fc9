"""Detector trip bench."""

import numpy as np

from .spice import WRDATA, SimulationError, corner_param, environment, read_table, run
from .circuit import stdcells

NAME = "detector"
TABLE = "detector.txt"

FREQUENCY = 24e6
BASE_DC = 0.8
SOURCE_OHM = 2e3
LOW_MV = 60.0
START_MV = 70.0
RATE_MV_PER_US = 0.625

# Envelope schedule in us. The detector settles at LOW_MV through its blanking,
# rises to START_MV, and from START_US ramps up at RATE_MV_PER_US until AMPHI
# rises and then down at the same rate until AMPHI falls. END_US covers a trip
# near 97 mV.
SETTLE_US = 12.0
START_US = 22.0
FADE_US = 2.0
END_US = 80.0
POWER_US = 5.0


def deck(vdd, vddd, ibias):
    """Deck body that ramps the base amplitude through the threshold and back."""
    return """
.include {stdcells}

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vbias bias 0 {vdd}

* bias current, PMOS-like source
Idet bias idet {ibias}
Rdet bias idet 10meg

* enable with real edges
Vena enable 0 pulse(0 {vdd} 1u 2n 2n 1 2)
Rena enable ena 1k

* latch the first rise of AMPHI after blanking
Bturn 0 turn i = (time > {start} && v(amphi) > {half}) ? 1e-3 : 0
Cturn turn 0 1n
Rturn turn 0 1g

* count time from the release after it
Bdone 0 done i = (v(turn) > 0.5 && v(amphi) < {half}) ? 1e-3 : 0
Cdone done 0 1n
Rdone done 0 1g

* ramp the envelope up until the trip, then down
Vlead lead 0 pwl(0 0 5u 0 6u {low}m {settle}u {low}m {start} {start_mv}m)
Bslope 0 slope i = time > {start} ? (v(turn) > 0.5 ? -{rate} : {rate}) : 0
Cslope slope 0 1u
Rslope slope 0 1g

* fade the envelope out once the release is read
Bamp amp 0 v = (v(lead) + v(slope)) * min(1, max(0, {fade} + 1 - v(done)))

* base with the core's DC and a 24 MHz carrier
Vdc dc 0 pwl(0 0 1u 0 3u {base_dc})
Bbase source 0 v = v(dc) + v(amp)*sin(2*pi*{frequency}*time)
Rbase source xin {source_ohm}

X1 xin idet ena amphi vdda vddd 0 xtal_detector
Xload load amphi vddd 0 sg13g2_inv_1

* Cap the step at 4 ns, because the integrator's own step moved the slow and
* fast readings by about 1 mV.
.tran 100n {end}u 0 4n
.control
option method=gear reltol=1e-4
save v(amp) v(amphi) i(Vdda) i(Vddd)
run
{wrdata}wrdata {table} v(amp) v(amphi) i(Vdda) i(Vddd)
.endc
""".format(vdd=vdd, vddd=vddd, ibias=ibias, base_dc=BASE_DC, half=vddd / 2,
           low=LOW_MV, start_mv=START_MV, settle=SETTLE_US, start="%g" % (1e-6 * START_US),
           rate="%g" % (1e-3 * RATE_MV_PER_US), fade=FADE_US, frequency=FREQUENCY,
           source_ohm=SOURCE_OHM, end=END_US, wrdata=WRDATA, table=TABLE,
           stdcells=stdcells())


def crossing(x, y, level, index):
    """x where y crosses level between samples index and index + 1."""
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return x[index] + fraction * (x[index + 1] - x[index])


def edges(amplitude, amphi, vddd):
    """Applied amplitude at the first rise of AMPHI and at its next fall, in mV."""
    level = vddd / 2
    high = amphi > level
    rises = np.flatnonzero(~high[:-1] & high[1:])
    if rises.size == 0:
        raise SimulationError("AMPHI never rises")
    rise = rises[0]
    falls = np.flatnonzero(high[rise:-1] & ~high[rise + 1:]) + rise
    if falls.size == 0:
        raise SimulationError("AMPHI never falls")
    fall = falls[0]
    trip = crossing(amplitude, amphi, level, rise)
    release = crossing(amplitude, amphi, level, fall)
    return 1e3 * trip, 1e3 * release


def power_uw(table, vdd, vddd, window_us=POWER_US):
    """Mean power from both supplies over the last window of the run."""
    time = table["time"]
    last = time >= time[-1] - 1e-6 * window_us
    current_vdda = -np.mean(table["i(vdda)"][last])
    current_vddd = -np.mean(table["i(vddd)"][last])
    return 1e6 * (vdd * current_vdda + vddd * current_vddd)


def columns(table, *names):
    missing = [name for name in names if name not in table]
    if missing:
        raise SimulationError("table lacks %s" % ", ".join(missing))
    return [table[name] for name in names]


def figures(path, vdd, vddd):
    """Trip and release in mV and power in uW from a bench table."""
    table = read_table(path)
    amplitude, amphi = columns(table, "v(amp)", "v(amphi)")
    columns(table, "i(vdda)", "i(vddd)")
    trip, release = edges(amplitude, amphi, vddd)
    return trip, release, power_uw(table, vdd, vddd)


def simulate():
    """Run the bench at the corner signoff set and return its figures."""
    vdd, vddd, ibias = (corner_param(name) for name in ("vdd", "vddd", "ibias"))
    _, _, folder = environment()
    (folder / TABLE).unlink(missing_ok=True)
    run(NAME, deck(vdd, vddd, ibias))
    return figures(folder / TABLE, vdd, vddd)


def measure():
    """Trip and release amplitudes in mV at the current corner."""
    trip, release, _ = simulate()
    return trip, release


def trip_release():
    """Trip and release in volts, the form the search model takes."""
    trip, release = measure()
    return 1e-3 * trip, 1e-3 * release


def main():
    print("detector: ramping from %g mV at %g mV/us at 24 MHz" % (START_MV, RATE_MV_PER_US),
          flush=True)
    trip, release, power = simulate()
    print("trip_mv = %.2f" % trip)
    print("release_mv = %.2f" % release)
    print("hysteresis_mv = %.2f" % (trip - release))
    print("power_uw = %.2f" % power)


if __name__ == "__main__":
    main()
