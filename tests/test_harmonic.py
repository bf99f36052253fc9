import numpy as np
import pytest

from benches import harmonic

F = 24e6


def wave(amplitude=0.1, phase=0.0, sigma=0.0, cycles=100, points=200):
    time = np.arange(cycles * points) / (F * points)
    return time, amplitude * np.exp(sigma * time) * np.cos(2 * np.pi * F * time + phase)


def test_phasor_of_cosine_and_sine():
    time, signal = wave(0.25)
    assert harmonic.phasor(time, signal, F, 10 / F, 90 / F) == pytest.approx(0.25, abs=1e-4)
    sine = 0.25 * np.sin(2 * np.pi * F * time)
    assert harmonic.phasor(time, sine, F, 10 / F, 90 / F) == pytest.approx(-0.25j, abs=1e-4)


def test_phasor_ignores_dc_and_harmonics():
    time, signal = wave(0.1)
    extra = 0.8 + 0.05 * np.cos(4 * np.pi * F * time)
    assert harmonic.phasor(time, signal + extra, F, 0, 50 / F) == pytest.approx(0.1, abs=1e-4)


def test_phasor_window_outside_fails():
    time, signal = wave()
    with pytest.raises(ValueError):
        harmonic.phasor(time, signal, F, 50 / F, 150 / F)


def test_growth_rate_known_answer_both_signs():
    for sigma in (2000.0, -3409.0):
        time, signal = wave(1e-4, sigma=sigma * 1e3, cycles=200)
        measured = harmonic.growth_rate(time, signal, 10 / F, 190 / F)
        assert measured == pytest.approx(sigma * 1e3, rel=0.01)


def test_growth_rate_needs_peaks():
    time, signal = wave(cycles=20)
    with pytest.raises(ValueError):
        harmonic.growth_rate(time, signal, 1 / F, 5 / F)


def test_rising_edges_not_falling():
    time = np.linspace(0, 4, 401)
    signal = np.where((time % 2) < 1, 0.0, 1.2)
    edges = harmonic.rising_edges(time, signal, 0.6)
    assert len(edges) == 2
    assert edges == pytest.approx([1.0, 3.0], abs=0.011)


def test_settling_time():
    time = np.linspace(0, 10e-6, 1001)
    signal = 0.8 * (1 - np.exp(-(time - 1e-6).clip(0) / 1e-6))
    settle = harmonic.settling_time(time, signal, 1e-6, 5e-3)
    # within 5 mV of 0.8 V after ln(160) time constants, measured to the final sample
    assert settle == pytest.approx(np.log(0.8 / 5e-3) * 1e-6, rel=0.03)
