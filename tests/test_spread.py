"""Tests of benches/blocks/spread.py on post logs written here."""
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_logs(folder, rows, prefix="gap", drop=None):
    for index, row in enumerate(rows):
        sample = folder / "spec" / "nonoverlap_spread" / f"tt_sample_{index + 1}"
        sample.mkdir(parents=True)
        lines = [f"{prefix}_{k}_ps = {value:.3f}" for k, value in enumerate(row) if k != drop]
        lines.append(f"{prefix}_min_ps = {min(row):.3f}")
        (sample / "post.log").write_text("\n".join(lines) + "\n")


def run(folder, *extra):
    result = subprocess.run([sys.executable, "benches/blocks/spread.py", str(folder), *extra], cwd=ROOT,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def test_known_sigma(tmp_path):
    # each boundary has its own mean; samples sit at +-2 ps around it, so sigma is 2 * sqrt(4 / 3)
    offsets = np.array([20.0, 22.0, 24.0, 21.0, 23.0, 25.0, 19.0, 26.0])
    rows = [offsets + 2, offsets - 2, offsets + 2, offsets - 2]
    write_logs(tmp_path, rows)
    code, figures, output = run(tmp_path)
    assert code == 0, output
    assert figures["samples"] == 4
    assert abs(figures["gap_sigma_ps"] - 2 * np.sqrt(4 / 3)) < 0.01
    assert abs(figures["gap_mean_ps"] - offsets.mean()) < 0.01
    assert abs(figures["gap_least_ps"] - 17.0) < 0.01


def test_boundary_offsets_are_not_spread(tmp_path):
    offsets = np.array([15.0, 30.0, 15.0, 30.0, 15.0, 30.0, 15.0, 30.0])
    write_logs(tmp_path, [offsets + 1, offsets - 1])
    code, figures, output = run(tmp_path)
    assert code == 0, output
    assert abs(figures["gap_sigma_ps"] - np.sqrt(2)) < 0.01


def test_other_prefix(tmp_path):
    write_logs(tmp_path, [np.full(8, 20.0), np.full(8, 22.0)], prefix="gap_fwd")
    code, figures, output = run(tmp_path, "gap_fwd")
    assert code == 0, output
    assert abs(figures["gap_mean_ps"] - 21.0) < 0.01


def test_missing_boundary_fails(tmp_path):
    write_logs(tmp_path, [np.full(8, 20.0), np.full(8, 22.0)], drop=3)
    code, _, output = run(tmp_path)
    assert code == 1
    assert "boundaries" in output


def test_no_samples_fail(tmp_path):
    code, _, output = run(tmp_path)
    assert code == 1
    assert "no sample post logs" in output


def test_one_sample_fails(tmp_path):
    write_logs(tmp_path, [np.full(8, 20.0)])
    code, _, _ = run(tmp_path)
    assert code == 1
