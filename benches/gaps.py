"""Gap, overlap and edge times at the 24 switch gates, from gates.txt in the run folder."""
import os
import sys

import numpy as np

from waves import MeasureError, read_columns

THRESHOLD = 0.3
PORTS = (1, 2, 3)
LAYERS = range(8)
NAMES = [f"v(xdut.g{port}_{layer})" for port in PORTS for layer in LAYERS]


def crossings(time, wave, level, rising):
    """Times where the wave passes level in one direction, interpolated between samples."""
    above = wave > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    before, after = wave[index], wave[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def high_intervals(time, wave):
    """Intervals where the wave is above the threshold; a window edge closes an open one."""
    rises = list(crossings(time, wave, THRESHOLD, True))
    falls = list(crossings(time, wave, THRESHOLD, False))
    if wave[0] > THRESHOLD:
        rises.insert(0, time[0])
    if wave[-1] > THRESHOLD:
        falls.append(time[-1])
    return list(zip(rises, falls))


def edge_times(time, wave):
    """10-90 % rise times and 90-10 % fall times between the gate's low and high levels."""
    if np.ptp(wave) < 2 * THRESHOLD:
        raise MeasureError(f"a gate swings only {np.ptp(wave):.3f} V")
    middle = 0.5 * (wave.min() + wave.max())
    low, high = np.median(wave[wave < middle]), np.median(wave[wave >= middle])
    lower, upper = low + 0.1 * (high - low), low + 0.9 * (high - low)
    rise = _pair(crossings(time, wave, lower, True), crossings(time, wave, upper, True))
    fall = _pair(crossings(time, wave, upper, False), crossings(time, wave, lower, False))
    return rise, fall


def _pair(starts, ends):
    """Duration from each start to the first end after it, for starts that have one."""
    durations = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            durations.append(later[0] - start)
    return durations


def port_boundaries(time, waves, port):
    """Gaps between successive pulses of one port, in the order the gates rise."""
    pulses = sorted((start, end, layer) for layer in LAYERS
                    for start, end in high_intervals(time, waves[(port, layer)]))
    rising = sum(start > time[0] for start, _, _ in pulses)
    if rising < 16:
        raise MeasureError(f"port {port}: {rising} rising gates, 16 expected in two revolutions")
    steps = {(b[2] - a[2]) % 8 for a, b in zip(pulses, pulses[1:])}
    if steps not in ({1}, {7}):
        raise MeasureError(f"port {port}: gates do not fire in a rotation (layer steps {sorted(steps)})")
    gaps, kinds = [], set()
    for before, after in zip(pulses, pulses[1:]):
        if before[1] < time[-1] and after[0] > time[0]:
            gaps.append(after[0] - before[1])
            kinds.add(before[2])
    if len(kinds) < 8 or len(gaps) < 15:
        raise MeasureError(f"port {port}: {len(gaps)} boundaries of {len(kinds)} kinds, two revolutions expected")
    return gaps, steps.pop() == 1


# pairs of gates whose switches share a port node or a layer node
SHARING = ([((port, a), (port, b)) for port in PORTS for a in LAYERS for b in LAYERS if a < b]
           + [((p, layer), (q, layer)) for layer in LAYERS for p in PORTS for q in PORTS if p < q])


def pair_overlaps(time, waves):
    """For each two pulses on gates that share a node, the time both are above the threshold (0 if none)."""
    intervals = {key: high_intervals(time, wave) for key, wave in waves.items()}
    return [max(0.0, min(end_a, end_b) - max(start_a, start_b))
            for first, second in SHARING
            for start_a, end_a in intervals[first]
            for start_b, end_b in intervals[second]]


def longest_overlap(time, waves):
    """Longest time two gates that share a port node or a layer node are both above the threshold."""
    return max(pair_overlaps(time, waves), default=0.0)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    data = read_columns(os.path.join(folder, "gates.txt"), NAMES)
    time = data[:, 0]
    waves = {(port, layer): data[:, 1 + 8 * (port - 1) + layer] for port in PORTS for layer in LAYERS}

    gaps, directions = [], set()
    for port in PORTS:
        port_gaps, forward = port_boundaries(time, waves, port)
        gaps += port_gaps
        directions.add(forward)
    if len(directions) != 1:
        raise MeasureError("the ports do not rotate the same way")
    print(f"firing order {'forward' if directions.pop() else 'reversed'}, {len(gaps)} boundaries")

    rises, falls = [], []
    for wave in waves.values():
        rise, fall = edge_times(time, wave)
        rises += rise
        falls += fall
    if len(rises) < 24 or len(falls) < 24:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling edges, one of each a gate expected")

    print(f"gap_min_ps = {min(gaps) * 1e12:.3f}")
    print(f"gap_max_ps = {max(gaps) * 1e12:.3f}")
    print(f"overlap_ps = {longest_overlap(time, waves) * 1e12:.3f}")
    print(f"edge_rise_max_ps = {max(rises) * 1e12:.3f}")
    print(f"edge_fall_max_ps = {max(falls) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"gaps.py: {error}")
