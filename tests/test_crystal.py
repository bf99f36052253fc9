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
