"""Free decay of the bare bench crystal, to check the integrator used on envelopes."""

import subprocess

import pytest

from benches import harmonic, preload, spice
from model import pierce
from benches.circuit import FREQUENCY, ROOT

CYCLES = 400


def free_decay(tmp_path, method):
    period = 1 / FREQUENCY
    step = period / preload.STEPS_PER_CYCLE
    deck = tmp_path / ("decay_%s.sp" % method)
    deck.write_text("""* bare crystal free decay
.include %s
Xboard xin xout xtal_board
Xarm xin arm xtal_motional rm=60 ilm=1m
Vsense arm xout 0
.options method=%s
.control
tran %.4g %.6g 0 %.4g uic
%s
wrdata decay.txt i(vsense)
.endc
.end
""" % (ROOT / "benches" / "crystal.spice", method, step, CYCLES * period, step, spice.WRDATA))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True)
    spice.check_log(result.stdout + result.stderr, result.returncode)
    data = spice.read_table(tmp_path / "decay.txt")
    return harmonic.growth_rate(data["time"], data["i(vsense)"], 20 * period, CYCLES * period)


def test_trapezoidal_keeps_the_crystal_q(tmp_path):
    sigma = free_decay(tmp_path, "trap")
    assert sigma == pytest.approx(-pierce.RM / (2 * pierce.LM), rel=0.01)


def crystal_lm():
    for line in (ROOT / "benches" / "crystal.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "Lm":
            return float(fields[3].rstrip("m")) * 1e-3
    raise AssertionError("no Lm in crystal.spice")


def test_bench_crystal_matches_the_model():
    assert crystal_lm() == pytest.approx(pierce.LM, rel=1e-6)


def test_nominal_load_is_the_trim_tables_mid_code():
    table = spice.read_table(ROOT / "doc" / "trim_table.txt")
    mid = list(table["code"]).index(32)
    pulling = pierce.CM / (2 * (pierce.C0 + pierce.LOAD))
    assert 1e6 * pulling == pytest.approx(table["pulling_ppm"][mid], abs=0.05)
    frequency = pierce.series_resonance() * (1 + 1e-6 * table["pulling_ppm"][mid])
    assert frequency == pytest.approx(24e6, abs=24e6 * 0.1e-6)
