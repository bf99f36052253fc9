"""Fundamental phasors and envelopes of simulated waveforms."""

import numpy as np


def phasor(time, signal, frequency, start, stop):
    """Complex amplitude of the fundamental over [start, stop], a whole number of periods.

    Returns a + jb for signal ~ Re{(a + jb) exp(j omega t)}, so a sine of amplitude A
    gives -jA and a cosine gives A.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    periods = int(round((stop - start) * frequency))
    if periods < 1:
        raise ValueError("window shorter than one period")
    stop = start + periods / frequency
    slack = 1e-3 / frequency
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError("window %.4g to %.4g s outside the waveform" % (start, stop))
    grid = np.linspace(start, stop, periods * 256, endpoint=False)
    values = np.interp(grid, time, signal)
    rotation = np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.mean(values * rotation)


def peaks(time, signal):
    """Times and values of the positive peaks, refined by a parabola through three samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    middle = np.arange(1, len(signal) - 1)
    found = middle[(signal[middle] > signal[middle - 1]) & (signal[middle] >= signal[middle + 1])
                   & (signal[middle] > 0)]
    times, values = [], []
    for index in found:
        t = time[index - 1:index + 2]
        y = signal[index - 1:index + 2]
        coefficients = np.polyfit(t - t[1], y, 2)
        if coefficients[0] >= 0:
            times.append(t[1])
            values.append(y[1])
            continue
        vertex = -coefficients[1] / (2 * coefficients[0])
        times.append(t[1] + vertex)
        values.append(np.polyval(coefficients, vertex))
    return np.array(times), np.array(values)


def growth_rate(time, signal, start, stop):
    """Exponential growth rate of the positive peaks between start and stop, in 1/s."""
    times, values = peaks(time, signal)
    keep = (times >= start) & (times <= stop)
    if keep.sum() < 10:
        raise ValueError("only %d peaks between %.4g and %.4g s" % (keep.sum(), start, stop))
    slope, _ = np.polyfit(times[keep] - start, np.log(values[keep]), 1)
    return slope


def rising_edges(time, signal, level):
    """Times where the signal crosses level upwards, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settling_time(time, signal, start, tolerance):
    """Time after start until the signal stays within tolerance of its last value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time[-1] <= start:
        raise ValueError("waveform ends before %.4g s" % start)
    final = signal[-1]
    outside = np.nonzero((np.abs(signal - final) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise ValueError("never settles within %.4g" % tolerance)
    return float(time[last + 1] - start)
