"""Measurements on the transistor runs: tone fits, level crossings and pulse timing."""
import numpy as np

from .network import ModelError

SETTLE = 10e-9
SHORTEST_WINDOW = 15e-9
FIT_ORDERS = 8
RATE_TOLERANCE = 0.01


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, interpolated between samples."""
    above = wave >= level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_pulse(time, gates, level):
    """Earliest time at which any gate rises through level."""
    if np.any(gates[:, 0] >= level):
        raise ModelError("a gate is high at the start of the record")
    times = [crossings(time, gate, level) for gate in gates]
    times = [found[0] for found in times if found.size]
    if not times:
        raise ModelError("no gate pulse in the record")
    return min(times)


def window(time, gates, level):
    """Fit window: from SETTLE after the first gate pulse to the end of the record."""
    first = first_pulse(time, gates, level)
    start = first + SETTLE
    if time[-1] - start < SHORTEST_WINDOW:
        raise ModelError(f"window of {(time[-1] - start) * 1e9:.2f} ns from {start * 1e9:.2f} ns, "
                         f"first gate pulse at {first * 1e9:.2f} ns; at least "
                         f"{SHORTEST_WINDOW * 1e9:.0f} ns needed")
    return first, start


def fit_frequencies(tone, fs):
    """The tone, its images k fs +- f, the switching harmonics k fs and DC."""
    found = {0.0, tone}
    for order in range(1, FIT_ORDERS + 1):
        found.update({order * fs, order * fs + tone, abs(order * fs - tone)})
    return np.array(sorted(found))


def tone_phasors(time, signals, tone, start, fs):
    """Complex amplitude at tone of each signal column over [start, end], by least squares on
    the tone, its images and the switching harmonics together."""
    keep = time >= start
    t = time[keep] - start
    frequencies = fit_frequencies(tone, fs)
    basis = [np.ones_like(t)]
    for frequency in frequencies[1:]:
        basis += [np.cos(2 * np.pi * frequency * t), np.sin(2 * np.pi * frequency * t)]
    basis = np.column_stack(basis)
    if basis.shape[0] < 4 * basis.shape[1]:
        raise ModelError("too few samples for the tone fit")
    solution, _, rank, _ = np.linalg.lstsq(basis, signals[keep], rcond=None)
    if rank < basis.shape[1]:
        raise ModelError("tone fit is singular")
    index = 1 + 2 * int(np.flatnonzero(frequencies == tone)[0] - 1)
    phase = np.exp(-2j * np.pi * tone * start)
    return (solution[index] - 1j * solution[index + 1]) * phase


def circular_mean(times, period):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times) / period)))
    return (angle / (2 * np.pi) * period) % period


def pulse_timing(time, pulses, vdd, start, rotation):
    """Rise and fall times (VDD/2, modulo the revolution) of each slot pulse in the window, and
    the mean 10-90 % rising and falling edges over all of them.

    Each pulse must repeat at the rotation's rate, since the times are folded onto its revolution.
    """
    period = rotation.period
    keep = time >= start
    time, pulses = time[keep], pulses[:, keep]
    rises, falls, rise_edges, fall_edges = [], [], [], []
    for pulse in pulses:
        up = crossings(time, pulse, vdd / 2, True)
        down = crossings(time, pulse, vdd / 2, False)
        if up.size < 2 or down.size < 2:
            raise ModelError("a slot pulse has fewer than two whole pulses in the window")
        repeat = float(np.mean(np.diff(up)))
        if abs(repeat / period - 1) > RATE_TOLERANCE:
            raise ModelError(f"a slot pulse repeats every {repeat * 1e12:.1f} ps, not every "
                             f"{period * 1e12:.1f} ps of the switching rate")
        rises.append(circular_mean(up, period))
        falls.append(circular_mean(down, period))
        rise_edges.append(edge_time(time, pulse, 0.1 * vdd, 0.9 * vdd, rotation.slot))
        fall_edges.append(edge_time(time, -pulse, -0.9 * vdd, -0.1 * vdd, rotation.slot))
    if len(rises) != rotation.layers:
        raise ModelError(f"need {rotation.layers} slot pulses, got {len(rises)}")
    return np.array(rises), np.array(falls), float(np.mean(rise_edges)), float(np.mean(fall_edges))


def edge_time(time, wave, low, high, longest):
    """Mean time from crossing low to the next crossing of high, rising, of edges under longest."""
    lows = crossings(time, wave, low)
    highs = crossings(time, wave, high)
    spans = []
    for start in lows:
        later = highs[highs > start]
        if later.size and (later[0] - start) < longest:
            spans.append(later[0] - start)
    if not spans:
        raise ModelError("no whole edge in the window")
    return float(np.mean(spans))
