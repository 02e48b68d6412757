"""Gaps and retiming slack of the slot pulse generator, at the gates (nonoverlap_tb) or its outputs (spread)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from gaps import THRESHOLD, crossings, edge_times  # noqa: E402
from waves import MeasureError, read_columns  # noqa: E402

SLICES = range(8)
GATES = [f"v(g{k}_1)" for k in SLICES]
PULSES = [f"v(p{k})" for k in SLICES]
STAGES_X = [f"v(xdut.xslice{k}.x)" for k in SLICES]
STAGES_Y = [f"v(xdut.xslice{k}.y)" for k in SLICES]
NAMES = GATES + PULSES + ["v(xdut.ckr)"] + STAGES_X + STAGES_Y
PULSE_NAMES = PULSES + ["v(xdut.ckr)"] + STAGES_X + STAGES_Y
ROTATIONS = (("fwd", 1), ("rev", 7))


def high_intervals(time, wave, level):
    """Intervals where the wave is above level; a record edge closes an open one."""
    rises = list(crossings(time, wave, level, True))
    falls = list(crossings(time, wave, level, False))
    if wave[0] > level:
        rises.insert(0, time[0])
    if wave[-1] > level:
        falls.append(time[-1])
    return list(zip(rises, falls))


def boundary_gaps(time, gates, step, level=THRESHOLD):
    """Gap from each wave's fall to the next wave's rise in the rotation, one list per boundary."""
    intervals = {k: high_intervals(time, gates[k], level) for k in SLICES}
    gaps = {k: [] for k in SLICES}
    for k in SLICES:
        following = intervals[(k + step) % 8]
        for start, end in intervals[k]:
            if start <= time[0] or end >= time[-1]:
                continue
            later = [rise for rise, _ in following if rise > start]
            if not later:
                continue
            gap = later[0] - end
            if gap > 0.5 * (end - start):
                raise MeasureError(f"boundary {k}: the next gate rises {gap * 1e12:.0f} ps after the fall, "
                                   "not a rotation")
            gaps[k].append(gap)
    missing = [k for k in SLICES if not gaps[k]]
    if missing:
        raise MeasureError(f"boundaries {missing} have no whole pulse in the record")
    return gaps


def longest_overlap(time, gates, level=THRESHOLD):
    """Longest time two of the waves are above level together."""
    intervals = [high_intervals(time, gates[k], level) for k in SLICES]
    longest = 0.0
    for a in SLICES:
        for b in SLICES:
            if a < b:
                for start_a, end_a in intervals[a]:
                    for start_b, end_b in intervals[b]:
                        longest = max(longest, min(end_a, end_b) - max(start_a, start_b))
    return longest


def retiming_slack(time, clock, data, dynamic, vdd):
    """Setup and hold slack of one flip-flop over every edge at which it captures a 1.

    Setup is from its input stage X settling (above 90 % of VDD for a 1, below 10 % for the 0 at the
    next edge) to the CKR edge. Hold is from Y completing its fall (10 %) to X starting to fall (50 %).
    """
    edges = crossings(time, clock, vdd / 2, True)
    captures = crossings(time, dynamic, vdd / 2, False)
    x_high = crossings(time, data, 0.9 * vdd, True)
    x_low = crossings(time, data, 0.1 * vdd, False)
    x_fall = crossings(time, data, vdd / 2, False)
    y_done = crossings(time, dynamic, 0.1 * vdd, False)
    setups, holds = [], []
    if edges.size < 3:
        raise MeasureError("fewer than three CKR edges in the record")
    for capture in captures[captures > edges[0]]:
        before = edges[edges < capture]
        if capture - before[-1] > 0.5 * np.median(np.diff(edges)):
            raise MeasureError("Y falls away from a CKR edge")
        edge = before[-1]
        following = edges[edges > edge]
        risen, fallen, done = x_high[x_high < edge], x_fall[x_fall > edge], y_done[y_done > edge]
        if not (risen.size and fallen.size and done.size and following.size):
            continue
        low = x_low[(x_low > edge) & (x_low < following[0])]
        if not low.size:
            raise MeasureError("X does not fall before the next CKR edge")
        setups.append(min(edge - risen[-1], following[0] - low[0]))
        holds.append(fallen[0] - done[0])
    if not setups:
        raise MeasureError("no whole capture in the record")
    return min(setups), min(holds)


def measure(path, step, vdd):
    """Figures of one rotation's record."""
    data = read_columns(path, NAMES)
    time = data[:, 0]
    column = {name: data[:, 1 + i] for i, name in enumerate(NAMES)}
    gates = {k: column[GATES[k]] for k in SLICES}
    gaps = boundary_gaps(time, gates, step)
    rises, falls = [], []
    for k in SLICES:
        rise, fall = edge_times(time, gates[k])
        rises += rise
        falls += fall
    slack = [retiming_slack(time, column["v(xdut.ckr)"], column[STAGES_X[k]], column[STAGES_Y[k]], vdd)
             for k in SLICES]
    return gaps, longest_overlap(time, gates), max(rises), max(falls), slack


def spread(folder):
    """Forward gaps between the slot pulses at VDD/2 and the slack, for one mismatch sample."""
    data = read_columns(os.path.join(folder, "pulses.txt"), PULSE_NAMES)
    time = data[:, 0]
    column = {name: data[:, 1 + i] for i, name in enumerate(PULSE_NAMES)}
    vdd = float(np.median([column[name].max() for name in PULSES]))
    pulses = {k: column[PULSES[k]] for k in SLICES}
    gaps = boundary_gaps(time, pulses, 1, vdd / 2)
    for k in SLICES:
        print(f"gap_{k}_ps = {min(gaps[k]) * 1e12:.3f}")
    every = [gap for k in SLICES for gap in gaps[k]]
    print(f"gap_min_ps = {min(every) * 1e12:.3f}")
    print(f"gap_max_ps = {max(every) * 1e12:.3f}")
    slack = [retiming_slack(time, column["v(xdut.ckr)"], column[STAGES_X[k]], column[STAGES_Y[k]], vdd)
             for k in SLICES]
    print(f"setup_slack_ps = {min(s for s, _ in slack) * 1e12:.3f}")
    print(f"hold_slack_ps = {min(h for _, h in slack) * 1e12:.3f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if sys.argv[1:] == ["spread"]:
        spread(folder)
        return
    if sys.argv[1:]:
        raise MeasureError("usage: slots.py [spread]")
    vdd = read_supply(os.path.join(folder, "slots0.txt"))
    slack = {k: [] for k in SLICES}
    for index, (name, step) in enumerate(ROTATIONS):
        gaps, overlap, rise, fall, rotation_slack = measure(os.path.join(folder, f"slots{index}.txt"), step, vdd)
        every = [gap for k in SLICES for gap in gaps[k]]
        for k in SLICES:
            print(f"gap_{name}_{k}_ps = {min(gaps[k]) * 1e12:.3f}")
            slack[k].append(rotation_slack[k])
        print(f"gap_{name}_min_ps = {min(every) * 1e12:.3f}")
        print(f"gap_{name}_max_ps = {max(every) * 1e12:.3f}")
        print(f"overlap_{name}_ps = {max(overlap, 0.0) * 1e12:.3f}")
        print(f"edge_rise_{name}_ps = {rise * 1e12:.3f}")
        print(f"edge_fall_{name}_ps = {fall * 1e12:.3f}")
    for k in SLICES:
        print(f"setup_ff{k}_ps = {min(s for s, _ in slack[k]) * 1e12:.3f}")
        print(f"hold_ff{k}_ps = {min(h for _, h in slack[k]) * 1e12:.3f}")
    print(f"setup_slack_ps = {min(s for k in SLICES for s, _ in slack[k]) * 1e12:.3f}")
    print(f"hold_slack_ps = {min(h for k in SLICES for _, h in slack[k]) * 1e12:.3f}")


def read_supply(path):
    """VDD as the highest level that the gates reach in the record."""
    data = read_columns(path, NAMES)
    return float(np.median([data[:, 1 + k].max() for k in SLICES]))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"slots.py: {error}")
