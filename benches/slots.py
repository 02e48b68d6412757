"""Gaps, gate edges, retiming slack and supply power of the slot pulse generator (nonoverlap_tb).

nonoverlap_tb writes slots0.txt (forward) and slots1.txt (reversed) in its run folder: one gate of each
slot, the slot pulses, CKR, each slot flip-flop's input nodes XC and XT and precharged nodes YC and YT,
and the generator's supply current.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from gaps import THRESHOLD, crossings, edge_times  # noqa: E402
from waves import MeasureError, read_columns  # noqa: E402

SLOTS = range(8)
GATES = [f"v(g{k}_1)" for k in SLOTS]
PULSES = [f"v(p{k})" for k in SLOTS]
NODES = [f"v(xdut.xslot{k}.{node})" for node in ("xc", "yc", "xt") for k in SLOTS]
NAMES = GATES + PULSES + ["v(xdut.ckr)"] + NODES + ["vpulse#branch"]
ROTATIONS = (("fwd", 1), ("rev", 7))


def high_intervals(time, wave, level):
    """Intervals where the wave is above level; an open one at either end of the record is dropped."""
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    return [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]


def boundary_gaps(time, waves, step, level):
    """Gap from each pulse's fall to the next pulse's rise in the rotation, one list per boundary."""
    intervals = {k: high_intervals(time, waves[k], level) for k in SLOTS}
    gaps = {k: [] for k in SLOTS}
    for k in SLOTS:
        following = intervals[(k + step) % 8]
        for start, end in intervals[k]:
            later = [rise for rise, _ in following if rise > start]
            if not later:
                continue
            gap = later[0] - end
            if gap > 0.5 * (end - start):
                raise MeasureError(f"boundary {k}: the next pulse rises {gap * 1e12:.0f} ps after the fall, "
                                   "not a rotation")
            gaps[k].append(gap)
    missing = [k for k in SLOTS if not gaps[k]]
    if missing:
        raise MeasureError(f"boundaries {missing} have no whole pulse in the record")
    return gaps


def longest_overlap(time, waves, level):
    """Longest time that two of the waves are above level together (negative: never)."""
    intervals = [high_intervals(time, waves[k], level) for k in SLOTS]
    longest = -np.inf
    for a in SLOTS:
        for b in SLOTS:
            if a < b:
                for start_a, end_a in intervals[a]:
                    for start_b, end_b in intervals[b]:
                        longest = max(longest, min(end_a, end_b) - max(start_a, start_b))
    return longest


def slot_slack(time, clock, xc, yc, xt, vdd):
    """Least setup and hold slack of one slot flip-flop over the slots that it starts and ends.

    The flip-flop takes a 1 at the CKR edge where YC falls. Setup for that 1 runs from XC passing
    90 % of VDD to the edge, and hold from YC reaching 10 % to XC falling through VDD/2 after it. At
    the next edge it takes a 0: setup runs from XT passing 90 % and XC passing 10 % to that edge.
    """
    edges = crossings(time, clock, vdd / 2, True)
    if edges.size < 3:
        raise MeasureError("fewer than three CKR edges in the record")
    period = float(np.median(np.diff(edges)))
    captures = crossings(time, yc, vdd / 2, False)
    xc_high = crossings(time, xc, 0.9 * vdd, True)
    xc_low = crossings(time, xc, 0.1 * vdd, False)
    xc_fall = crossings(time, xc, vdd / 2, False)
    xt_high = crossings(time, xt, 0.9 * vdd, True)
    yc_done = crossings(time, yc, 0.1 * vdd, False)
    setups, holds = [], []
    for capture in captures[captures > edges[0]]:
        edge = edges[edges < capture][-1]
        if capture - edge > 0.5 * period:
            raise MeasureError("YC falls away from a CKR edge")
        following = edges[edges > edge]
        risen = xc_high[xc_high < edge]
        if not following.size or not risen.size:
            continue
        end = following[0]
        done, fallen = yc_done[yc_done > edge], xc_fall[xc_fall > edge]
        low, ready = xc_low[(xc_low > edge) & (xc_low < end)], xt_high[(xt_high > edge) & (xt_high < end)]
        if not (done.size and fallen.size):
            continue
        if not low.size:
            raise MeasureError("XC does not fall before the next CKR edge")
        if not ready.size:
            raise MeasureError("XT does not rise before the next CKR edge")
        setups += [edge - risen[-1], end - low[0], end - ready[-1]]
        holds.append(fallen[0] - done[0])
    if not setups:
        raise MeasureError("no whole slot in the record")
    return min(setups), min(holds)


def measure(path, step):
    """Figures of one rotation's record."""
    data = read_columns(path, NAMES)
    time = data[:, 0]
    column = {name: data[:, 1 + i] for i, name in enumerate(NAMES)}
    vdd = float(np.median([column[name].max() for name in PULSES]))
    gates = {k: column[GATES[k]] for k in SLOTS}
    gaps = boundary_gaps(time, gates, step, THRESHOLD)
    rises, falls = [], []
    for k in SLOTS:
        rise, fall = edge_times(time, gates[k])
        rises += rise
        falls += fall
    if not rises or not falls:
        raise MeasureError("no whole gate edge in the record")
    slack = [slot_slack(time, column["v(xdut.ckr)"], column[f"v(xdut.xslot{k}.xc)"],
                        column[f"v(xdut.xslot{k}.yc)"], column[f"v(xdut.xslot{k}.xt)"], vdd) for k in SLOTS]
    power_mw = -float(np.mean(column["vpulse#branch"])) * vdd * 1e3
    return gaps, longest_overlap(time, gates, THRESHOLD), max(rises), max(falls), slack, power_mw


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    slack = {k: [] for k in SLOTS}
    for index, (name, step) in enumerate(ROTATIONS):
        gaps, overlap, rise, fall, rotation_slack, power_mw = measure(
            os.path.join(folder, f"slots{index}.txt"), step)
        every = [gap for k in SLOTS for gap in gaps[k]]
        for k in SLOTS:
            print(f"gap_{name}_{k}_ps = {min(gaps[k]) * 1e12:.3f}")
            slack[k].append(rotation_slack[k])
        print(f"gap_{name}_min_ps = {min(every) * 1e12:.3f}")
        print(f"gap_{name}_max_ps = {max(every) * 1e12:.3f}")
        print(f"overlap_{name}_ps = {max(overlap, 0.0) * 1e12:.3f}")
        print(f"edge_rise_{name}_ps = {rise * 1e12:.3f}")
        print(f"edge_fall_{name}_ps = {fall * 1e12:.3f}")
        print(f"power_{name}_mw = {power_mw:.3f}")
    for k in SLOTS:
        print(f"setup_ff{k}_ps = {min(s for s, _ in slack[k]) * 1e12:.3f}")
        print(f"hold_ff{k}_ps = {min(h for _, h in slack[k]) * 1e12:.3f}")
    print(f"setup_slack_ps = {min(s for k in SLOTS for s, _ in slack[k]) * 1e12:.3f}")
    print(f"hold_slack_ps = {min(h for k in SLOTS for _, h in slack[k]) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"slots.py: {error}")
