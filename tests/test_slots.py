"""Tests of benches/slots.py on slot generator records built here, with known gaps, slack and power."""
import os

import numpy as np

from post_run import run_post

T = 312.5e-12
VDD = 1.2
EDGE = 100e-12          # CKR rises this long after each slot boundary of the record
SETUP_ONE = 116e-12     # XC passes 90 % this long before the edge that takes a 1
SETUP_ZERO = T / 2 - 74e-12   # XT passes 90 % this long before the edge that takes the 0
HOLD = 57e-12           # XC falls through VDD/2 this long after YC reaches 10 %
NAMES = ([f"v(g{k}_1)" for k in range(8)] + [f"v(p{k})" for k in range(8)] + ["v(xdut.ckr)"]
         + [f"v(xdut.xslot{k}.{node})" for node in ("xc", "yc", "xt") for k in range(8)] + ["vpulse#branch"])


def pwl(time, points):
    """Piecewise-linear wave through (time, level) points, flat outside them."""
    points = sorted(points)
    return np.interp(time, [p for p, _ in points], [v for _, v in points])


def record(reverse=False, gap=20e-12, xt_late=False, double=None, slots=16):
    """Time and columns of one rotation: slot j belongs to generator slot k = j or -j mod 8."""
    time = np.arange(0, slots * T + 0.5e-12, 1e-12)
    owner = [(-j) % 8 if reverse else j % 8 for j in range(slots)]
    ckr_points = [(0, 0)]
    for j in range(slots):
        edge = j * T + EDGE
        ckr_points += [(edge - 10e-12, 0), (edge + 10e-12, VDD), (edge + T / 2 - 10e-12, VDD),
                       (edge + T / 2 + 10e-12, 0)]
    columns = {"v(xdut.ckr)": pwl(time, ckr_points)}
    for k in range(8):
        gate, xc, yc, xt = np.zeros_like(time), np.zeros_like(time), np.full_like(time, VDD), np.full_like(time, VDD)
        for j in range(1, slots - 2):
            if owner[j] != k:
                continue
            edge = j * T + EDGE
            length = 2 if double == k else 1
            rise, fall = edge + 150e-12 + gap / 2, edge + length * T + 150e-12 - gap / 2
            # 0.3 V crossings of a pulse with 30 ps edges at rise and fall
            gate = np.maximum(gate, pwl(time, [(rise - 7.5e-12, 0), (rise + 22.5e-12, VDD),
                                               (fall - 22.5e-12, VDD), (fall + 7.5e-12, 0)]))
            xc = np.maximum(xc, pwl(time, [(edge - 170e-12, 0), (edge - 110e-12, VDD), (edge + 60e-12, VDD),
                                           (edge + 100e-12, 0)]))
            yc = np.minimum(yc, pwl(time, [(edge + 5e-12, VDD), (edge + 25e-12, 0), (edge + T / 2 + 10e-12, 0),
                                           (edge + T / 2 + 30e-12, VDD)]))
            back = edge + T + 40e-12 if xt_late else edge + T / 2 + 80e-12
            xt = np.minimum(xt, pwl(time, [(edge - 170e-12, VDD), (edge - 110e-12, 0), (back - 60e-12, 0),
                                           (back, VDD)]))
        columns[f"v(g{k}_1)"] = gate
        columns[f"v(p{k})"] = gate
        columns[f"v(xdut.xslot{k}.xc)"] = xc
        columns[f"v(xdut.xslot{k}.yc)"] = yc
        columns[f"v(xdut.xslot{k}.xt)"] = xt
    columns["vpulse#branch"] = np.full_like(time, -1e-3)
    return time, np.column_stack([columns[name] for name in NAMES])


def write(folder, index, time, columns):
    with open(os.path.join(folder, f"slots{index}.txt"), "w") as handle:
        handle.write(" ".join(["time", *NAMES]) + "\n")
        for row in np.column_stack([time, columns]):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def run(folder):
    return run_post("benches/slots.py", folder)


def test_known_gaps_slack_and_power(tmp_path):
    write(tmp_path, 0, *record())
    write(tmp_path, 1, *record(reverse=True, gap=24e-12))
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert abs(figures["gap_fwd_min_ps"] - 20) < 0.1
    assert abs(figures["gap_rev_max_ps"] - 24) < 0.1
    assert figures["overlap_fwd_ps"] == 0
    assert abs(figures["setup_slack_ps"] - SETUP_ZERO * 1e12) < 0.5
    assert abs(figures["hold_slack_ps"] - HOLD * 1e12) < 0.5
    for k in range(8):
        assert abs(figures[f"setup_ff{k}_ps"] - SETUP_ZERO * 1e12) < 0.5
    assert abs(figures["power_fwd_mw"] - 1.2) < 1e-3
    assert abs(figures["edge_rise_fwd_ps"] - 24) < 0.5


def test_pulse_taken_twice_is_an_overlap(tmp_path):
    write(tmp_path, 0, *record(double=3))
    write(tmp_path, 1, *record(reverse=True))
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["overlap_fwd_ps"] > 250
    assert figures["gap_fwd_min_ps"] < -250


def test_late_zero_fails(tmp_path):
    write(tmp_path, 0, *record(xt_late=True))
    write(tmp_path, 1, *record(reverse=True))
    code, figures, text = run(tmp_path)
    assert code != 0 and "XT does not rise" in text


def test_missing_rotation_fails(tmp_path):
    write(tmp_path, 0, *record())
    code, figures, text = run(tmp_path)
    assert code != 0 and "slots1.txt" in text
