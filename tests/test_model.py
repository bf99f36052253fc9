"""Model bench: the chapter's worked example, its parts and its parsing."""

import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from benches import spice
from model import noise, pierce

# Pierce example of "Oscillators", course chapter 9, section "Example (1/4)"
EXAMPLE_F0 = 10e6
EXAMPLE_C1 = EXAMPLE_C2 = 10e-12
EXAMPLE_C3 = 1e-12
EXAMPLE_QL = 10.0
EXAMPLE_L = 42.22e-6
EXAMPLE_R = 265.26
EXAMPLE_GM_CRIT = 150.86e-6
EXAMPLE_I_CRIT = 3.9e-6
EXAMPLE_X = 3.865
EXAMPLE_IQ = 8.79e-6


def example_network():
    omega = 2 * math.pi * EXAMPLE_F0
    c12 = EXAMPLE_C1 * EXAMPLE_C2 / (EXAMPLE_C1 + EXAMPLE_C2)
    inductance = 1 / (omega ** 2 * (EXAMPLE_C3 + c12))
    return omega, inductance, omega * inductance / EXAMPLE_QL


def test_example_inductor_and_loss():
    _, inductance, loss = example_network()
    assert inductance == pytest.approx(EXAMPLE_L, rel=1e-4)
    assert loss == pytest.approx(EXAMPLE_R, rel=1e-4)


def test_example_critical_transconductance_and_current():
    omega, _, loss = example_network()
    gm = pierce.critical_gm(loss, EXAMPLE_C1, EXAMPLE_C2, EXAMPLE_C3, omega)
    assert gm == pytest.approx(EXAMPLE_GM_CRIT, rel=1e-4)
    assert -pierce.zc(gm, EXAMPLE_C1, EXAMPLE_C2, EXAMPLE_C3, omega).real == pytest.approx(loss)
    assert gm * pierce.thermal_voltage(27) == pytest.approx(EXAMPLE_I_CRIT, rel=0.01)


def test_example_bias_for_100_mv():
    volts = EXAMPLE_X * pierce.thermal_voltage(27)
    assert volts == pytest.approx(0.1, rel=1e-3)
    omega, _, loss = example_network()
    icrit = pierce.critical_gm(loss, EXAMPLE_C1, EXAMPLE_C2, EXAMPLE_C3, omega) \
        * pierce.thermal_voltage(27)
    assert icrit * pierce.bias_ratio(EXAMPLE_X) == pytest.approx(EXAMPLE_IQ, rel=2e-3)
    assert pierce.amplitude(EXAMPLE_IQ, icrit, 27) == pytest.approx(0.1, rel=2e-3)


def test_lossless_admittances_give_the_closed_form():
    omega, _, loss = example_network()
    admittances = [1j * omega * c for c in (EXAMPLE_C1, EXAMPLE_C2, EXAMPLE_C3)]
    assert pierce.critical_gm_lossy(loss, *admittances) == pytest.approx(EXAMPLE_GM_CRIT, rel=1e-4)
    for gm in (1e-5, 1e-3, 1e-1):
        assert pierce.zc_lossy(gm, *admittances) == pytest.approx(
            pierce.zc(gm, EXAMPLE_C1, EXAMPLE_C2, EXAMPLE_C3, omega))


def test_losses_raise_the_critical_transconductance():
    omega, _, loss = example_network()
    lossless = [1j * omega * c for c in (EXAMPLE_C1, EXAMPLE_C2, EXAMPLE_C3)]
    base = pierce.critical_gm_lossy(loss, *lossless)
    for index in range(3):
        lossy = list(lossless)
        lossy[index] += 20e-6
        assert pierce.critical_gm_lossy(loss, *lossy) > base * 1.01


def test_beyond_the_existence_limit_fails():
    omega, _, _ = example_network()
    top = pierce.rc_max(EXAMPLE_C1, EXAMPLE_C2, EXAMPLE_C3, omega)
    with pytest.raises(ValueError):
        pierce.critical_gm(1.01 * top, EXAMPLE_C1, EXAMPLE_C2, EXAMPLE_C3, omega)
    with pytest.raises(ValueError):
        pierce.critical_gm_lossy(1.01 * top, *[1j * omega * c for c in
                                               (EXAMPLE_C1, EXAMPLE_C2, EXAMPLE_C3)])


def test_semicircle_centre_and_radius():
    # 1/(omega 6 pF) = 2652.6 ohm at gm = 0, 1/(omega 1 pF) = 15915.5 ohm at infinite gm
    omega, _, _ = example_network()
    centre, radius = pierce.circle(EXAMPLE_C1, EXAMPLE_C2, EXAMPLE_C3, omega)
    assert centre == pytest.approx(-9284.05j, abs=0.1)
    assert radius == pytest.approx(6631.46, abs=0.1)
    assert pierce.zc(0.0, EXAMPLE_C1, EXAMPLE_C2, EXAMPLE_C3, omega) == pytest.approx(
        -2652.58j, abs=0.1)


def test_bias_ratio_at_small_amplitude():
    for x in (0.05, 0.1, 0.2):
        assert pierce.bias_ratio(x) == pytest.approx(1 + x ** 2 / 8 - x ** 4 / 192, rel=1e-6)


def test_bias_ratio_at_large_amplitude():
    for x in (50.0, 100.0, 300.0):
        assert pierce.bias_ratio(x) == pytest.approx(x / 2 + 0.25 + 3 / (16 * x), rel=1e-5)


def test_leeson_against_a_hand_value():
    # F = 2, Ps = 1 uW, 300.15 K: 2FkT/Ps = 1.65761e-14, times 1 + 0.6^2 at 1 kHz
    value = noise.leeson([1e3], 24e6, 20000, 2.0, 1e-6, 27)
    assert value[0] == pytest.approx(-136.470, abs=0.001)
    far = noise.leeson([1e7], 24e6, 20000, 2.0, 1e-6, 27)
    assert far[0] == pytest.approx(10 * math.log10(1.65761e-14), abs=0.01)


def test_leeson_floor_replaces_the_far_term():
    value = noise.leeson([1e6], 24e6, 20000, 2.0, 1e-6, 27, floor=1e-17)
    assert value[0] == pytest.approx(-170.0, abs=0.01)


def test_estimate_follows_the_resonator():
    # close in, Q cancels: L = Sv / (Im^2 (4 pi Lm df)^2)
    series, current, offset = 4e-18, 200e-6, 100.0
    value = noise.estimate([offset], 24e6, series, current, 3.0, 27, floor=1e-30)
    expected = series / (current ** 2 * (4 * math.pi * pierce.LM * offset) ** 2)
    assert value[0] == pytest.approx(10 * math.log10(expected), abs=0.01)


def test_estimate_rejects_a_bad_input():
    with pytest.raises(ValueError):
        noise.leeson([0.0], 24e6, 20000, 1.0, 1e-6, 27)
    with pytest.raises(ValueError):
        noise.loaded_q(1e8, -70.0)


def test_collector_currents_parse():
    text = "ic_4 = 1.3e-05\nic_10 = 3.25e-05\n"
    assert bench.collector_currents(text, (4, 10)) == {4: 1.3e-05, 10: 3.25e-05}


@pytest.mark.parametrize("text", ["", "ic_4 = 1.3e-05\n", "ic_4 = 1.3e-05\nic_10 = nan\n",
                                  "ic_4 = 1.3e-05\nic_10 = -2e-06\n", "ic_4 = \nic_10 = \n"])
def test_collector_currents_missing_or_garbled(text):
    with pytest.raises(spice.SimulationError):
        bench.collector_currents(text, (4, 10))


def test_noise_densities_parse():
    assert bench.noise_densities("noise_series = 1.2e-09\nnoise_base = 5e-10\n") == (1.2e-9, 5e-10)


@pytest.mark.parametrize("text", ["", "noise_series = 1.2e-09\n", "noise_series = \nnoise_base = \n",
                                  "noise_series = 0\nnoise_base = 5e-10\n"])
def test_noise_densities_missing_or_garbled(text):
    with pytest.raises(spice.SimulationError):
        bench.noise_densities(text)


def test_worst_error_in_both_orders():
    assert bench.worst_error([110, 95], [100, 100]) == pytest.approx(10)
    assert bench.worst_error([95, 110], [100, 100]) == pytest.approx(10)
    assert bench.worst_error([50], [100]) == pytest.approx(50)
    with pytest.raises(ValueError):
        bench.worst_error([50, 60], [100, 0])


def test_bias_line():
    line = bench.bias_line({1: 3.2e-6, 4: 12.8e-6, 10: 32e-6})
    assert line(6) == pytest.approx(19.2e-6)


def test_base_transfer_of_the_passive_network(monkeypatch):
    # arm current into XIN and out of XOUT: V(XIN) = I C2 / ((C1 + C2) omega (C3 + C12))
    c1, c2, c3 = 8e-12, 12e-12, 3e-12
    row = {"c1": c1, "c2": c2, "c3": c3, "g1": 0.0, "g2": 0.0, "g3": 0.0}
    omega = bench.omega()
    c12 = c1 * c2 / (c1 + c2)
    assert bench.base_transfer(row, 0.0) == pytest.approx(c2 / ((c1 + c2) * omega * (c3 + c12)))


def test_crossing_directions():
    rising = np.array([[0.05, 90.0, 0], [0.07, 70.0, 0], [0.09, 50.0, 0]])
    amplitude, direction = bench.crossing(rising[::-1].copy())
    assert direction is None and 0.07 < amplitude < 0.09
    assert bench.crossing(rising[:2])[1] == "up"
    assert bench.crossing(rising[2:] * [1, 1, 1])[1] == "down"


def test_trim_interpolation():
    ends = [{"c1": 5e-12, "c2": 5e-12, "c3": 3e-12, "g1": 0, "g2": 0, "g3": 0},
            {"c1": 11e-12, "c2": 12e-12, "c3": 3e-12, "g1": 0, "g2": 0, "g3": 0}]
    middle = bench.interpolate_trim(ends, 21)
    assert middle["c1"] == pytest.approx(7e-12)
    assert middle["c2"] == pytest.approx(7.333e-12, rel=1e-3)


def test_rhigh_makes_thermal_noise(tmp_path):
    """The kit's rhigh in .noise against 4kT Re{Z} from .ac at 24 MHz."""
    pdk = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text("osdi %s\n" % (pdk / "osdi" / "r3_cmc.osdi"))
    (tmp_path / "rhigh.sp").write_text("""* rhigh thermal noise
.lib %s res_typ
.temp 27
Iin 0 a dc 0 ac 1
XR a 0 0 rhigh w=0.5u l=180u
.control
noise v(a) Iin lin 1 24meg 24meg
let density = onoise_spectrum
echo "noise_density = $&density"
ac lin 1 24meg 24meg
let resistance = real(v(a))
echo "resistance = $&resistance"
.endc
.end
""" % (pdk / "models" / "cornerRES.lib"))
    print("running the rhigh noise deck")
    result = subprocess.run(["ngspice", "-b", "rhigh.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    spice.check_log(result.stdout + result.stderr, result.returncode)
    density = spice.measure(result.stdout, "noise_density")
    resistance = spice.measure(result.stdout, "resistance")
    assert resistance > 1e5
    thermal = math.sqrt(4 * pierce.BOLTZMANN * 300.15 * resistance)
    assert density == pytest.approx(thermal, rel=0.01)


def synthetic_zc1(steady, transfer=460.0):
    """zc1.measure stand-in: -Re{Zc1} falls through 60 ohm at the steady amplitude."""
    calls = []

    def measure(code, trim, currents, name, settle=None):
        calls.append((list(currents), settle))
        amplitude = np.asarray(currents) * transfer
        rneg = 60.0 - 40.0 * np.log(amplitude / steady)
        return np.column_stack([amplitude, rneg, 900.0 + 0 * amplitude])
    return measure, calls


@pytest.mark.parametrize("steady", [0.094, 0.060, 0.160])
def test_transistor_amplitude_brackets_the_crossing(monkeypatch, steady):
    measure, calls = synthetic_zc1(steady)
    monkeypatch.setattr(bench.zc1, "measure", measure)
    amplitude, rows, currents = bench.transistor_amplitude(6, 42, 0.094 / 460.0)
    assert amplitude == pytest.approx(steady, rel=0.01)
    assert len(rows) == len(currents) == 3 + len(calls) - 2
    assert all(settle is None for _, settle in calls[:-1])
    pair, settle = calls[-1]
    assert settle == bench.zc1.SETTLED_STEP_CYCLES
    assert min(pair) * 460.0 <= steady <= max(pair) * 460.0


def test_transistor_amplitude_out_of_reach_fails(monkeypatch):
    measure, _ = synthetic_zc1(2.0)
    monkeypatch.setattr(bench.zc1, "measure", measure)
    with pytest.raises(spice.SimulationError):
        bench.transistor_amplitude(6, 42, 0.094 / 460.0)


def test_model_amplitude_at_twice_critical():
    # gm twice gm_crit gives Iq/Icrit = 2, x of about 3.32, near 86 mV at 27 C
    row = {"c1": 8.6e-12, "c2": 8.7e-12, "c3": 3.2e-12, "g1": 5e-6, "g2": 4e-6, "g3": 1.7e-6}
    critical = bench.critical_gm(row)
    row["gm"] = 2 * critical
    for bias in (10e-6, 20e-6):
        volts, icrit = bench.model_amplitude(row, bias, 27)
        assert icrit == pytest.approx(bias / 2)
        assert volts / pierce.thermal_voltage(27) == pytest.approx(3.32, abs=0.02)
    assert bench.model_rneg(row, row["gm"], volts, 27) == pytest.approx(pierce.RM, rel=1e-3)
