"""Tests of benches/blocks/slots.py on waveforms built here, with known gaps and retiming slack."""
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 312.5e-12
VDD = 1.2
FIRST_EDGE = 100e-12
EDGES = 15
EVALUATION = 40e-12


def ramp(time, start, length, rising):
    """0 to VDD (or back) linearly over length from start."""
    level = np.clip((time - start) / length, 0, 1)
    return VDD * (level if rising else 1 - level)


def trapezoid(time, rise_cross, fall_cross, edge=20e-12):
    """A pulse placed by its 0.3 V crossings, with linear 0 to VDD edges."""
    rise_start = rise_cross - edge * 0.3 / VDD
    fall_start = fall_cross - edge * (VDD - 0.3) / VDD
    return np.interp(time, [rise_start, rise_start + edge, fall_start, fall_start + edge], [0, VDD, VDD, 0],
                     left=0, right=0)


def record(gaps, setups, holds, step):
    """Columns in nonoverlap_tb's order for one rotation; gaps[k] follows gate k's fall."""
    time = np.arange(0, (EDGES + 1) * PERIOD, 1e-12)
    edges = FIRST_EDGE + PERIOD * np.arange(EDGES)
    gates = np.zeros((8, time.size))
    xs = np.zeros((8, time.size))
    ys = np.full((8, time.size), VDD)
    for slot in range(1, EDGES - 1):
        k = (slot * step) % 8
        before = (k - step) % 8
        edge, following = edges[slot], edges[slot + 1]
        rise = edge + 150e-12 + gaps[before] / 2
        fall = following + 150e-12 - gaps[k] / 2
        gates[k] = np.maximum(gates[k], trapezoid(time, rise, fall))

        # X is up 90 % setups[k] before the edge and starts down holds[k] after Y is done
        x_rise = edge - setups[k] - 0.9 * 20e-12
        y_done = edge + EVALUATION
        x_fall = y_done + holds[k] - 0.5 * 20e-12
        xs[k] = np.maximum(xs[k], np.minimum(ramp(time, x_rise, 20e-12, True), ramp(time, x_fall, 20e-12, False)))
        y_start = edge + EVALUATION - 0.9 * 30e-12
        dip = np.maximum(ramp(time, y_start, 30e-12, False), ramp(time, edge + PERIOD / 2, 20e-12, True))
        ys[k] = np.minimum(ys[k], dip)
    clock = np.zeros_like(time)
    for edge in edges:
        clock = np.maximum(clock, np.minimum(ramp(time, edge - 10e-12, 20e-12, True),
                                             ramp(time, edge + PERIOD / 2 - 10e-12, 20e-12, False)))
    pulses = gates.copy()
    return time, np.vstack([gates, pulses, clock[None, :], xs, ys])


NAMES = ([f"v(g{k}_1)" for k in range(8)] + [f"v(p{k})" for k in range(8)] + ["v(xdut.ckr)"]
         + [f"v(xdut.xslice{k}.x)" for k in range(8)] + [f"v(xdut.xslice{k}.y)" for k in range(8)])


def write(folder, index, time, columns, names=NAMES):
    with open(os.path.join(folder, f"slots{index}.txt"), "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in np.column_stack([time, columns.T]):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def run(folder):
    result = subprocess.run([sys.executable, "benches/blocks/slots.py"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


FORWARD_GAPS = [20e-12, 21e-12, 22e-12, 12e-12, 23e-12, 24e-12, 25e-12, 26e-12]
REVERSED_GAPS = [30e-12, 31e-12, 32e-12, 33e-12, 34e-12, 17e-12, 35e-12, 36e-12]
SETUPS = [100e-12, 90e-12, 80e-12, 70e-12, 60e-12, 50e-12, 45e-12, 55e-12]
HOLDS = [120e-12, 130e-12, 20e-12, 140e-12, 100e-12, 110e-12, 90e-12, 80e-12]


def both(folder, forward=FORWARD_GAPS, reversed_=REVERSED_GAPS, setups=SETUPS, holds=HOLDS):
    write(folder, 0, *record(forward, setups, holds, 1))
    write(folder, 1, *record(reversed_, setups, holds, 7))


def test_known_gaps_and_slack(tmp_path):
    both(tmp_path)
    code, figures, output = run(tmp_path)
    assert code == 0, output
    for k in range(8):
        assert abs(figures[f"gap_fwd_{k}_ps"] - FORWARD_GAPS[k] * 1e12) < 0.2
        assert abs(figures[f"gap_rev_{k}_ps"] - REVERSED_GAPS[k] * 1e12) < 0.2
        assert abs(figures[f"setup_ff{k}_ps"] - SETUPS[k] * 1e12) < 0.5
        assert abs(figures[f"hold_ff{k}_ps"] - HOLDS[k] * 1e12) < 0.5
    assert abs(figures["gap_fwd_min_ps"] - 12) < 0.2
    assert abs(figures["gap_fwd_max_ps"] - 26) < 0.2
    assert abs(figures["gap_rev_min_ps"] - 17) < 0.2
    assert abs(figures["setup_slack_ps"] - 45) < 0.5
    assert abs(figures["hold_slack_ps"] - 20) < 0.5
    assert figures["overlap_fwd_ps"] == 0
    assert abs(figures["edge_rise_fwd_ps"] - 16) < 0.5


def test_worst_is_found_in_either_order(tmp_path):
    both(tmp_path, forward=FORWARD_GAPS[::-1], setups=SETUPS[::-1], holds=HOLDS[::-1])
    code, figures, output = run(tmp_path)
    assert code == 0, output
    assert abs(figures["gap_fwd_min_ps"] - 12) < 0.2
    assert abs(figures["gap_fwd_4_ps"] - 12) < 0.2
    assert abs(figures["setup_slack_ps"] - 45) < 0.5
    assert abs(figures["hold_ff5_ps"] - 20) < 0.5


def test_overlap_is_measured(tmp_path):
    forward = list(FORWARD_GAPS)
    forward[2] = -15e-12
    both(tmp_path, forward=forward)
    code, figures, output = run(tmp_path)
    assert code == 0, output
    assert abs(figures["overlap_fwd_ps"] - 15) < 0.3
    assert abs(figures["gap_fwd_min_ps"] + 15) < 0.3


def test_rotation_swapped_fails(tmp_path):
    write(tmp_path, 0, *record(REVERSED_GAPS, SETUPS, HOLDS, 7))
    write(tmp_path, 1, *record(FORWARD_GAPS, SETUPS, HOLDS, 1))
    code, _, output = run(tmp_path)
    assert code != 0
    assert "not a rotation" in output


def test_missing_file_fails(tmp_path):
    write(tmp_path, 0, *record(FORWARD_GAPS, SETUPS, HOLDS, 1))
    code, _, output = run(tmp_path)
    assert code != 0
    assert "no such file" in output


def test_garbled_line_fails(tmp_path):
    both(tmp_path)
    with open(os.path.join(tmp_path, "slots1.txt"), "a") as handle:
        handle.write("1e-9 garbled\n")
    code, _, output = run(tmp_path)
    assert code != 0


def test_wrong_columns_fail(tmp_path):
    time, columns = record(FORWARD_GAPS, SETUPS, HOLDS, 1)
    write(tmp_path, 0, time, columns, names=NAMES[:-1] + ["v(other)"])
    write(tmp_path, 1, *record(REVERSED_GAPS, SETUPS, HOLDS, 7))
    code, _, output = run(tmp_path)
    assert code != 0
    assert "unexpected columns" in output
