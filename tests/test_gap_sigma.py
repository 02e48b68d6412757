"""Tests of benches/gap_sigma.py on sample logs written here, in the deck's print format."""
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write(folder, sample, gaps, extra=""):
    path = os.path.join(folder, "spec", "nonoverlap_tb", f"tt_sample_{sample}")
    os.makedirs(path)
    with open(os.path.join(path, "run.log"), "w") as handle:
        for index, gap in enumerate(gaps):
            rotation, k = ("fwd", "rev")[index // 8], index % 8
            handle.write(f"gap_{rotation}_b{k}_ps = {gap:.6e}\n")
        handle.write("gap_fwd_min_ps = 0.000000e+00\n")
        handle.write(extra)


def run(folder):
    result = subprocess.run([sys.executable, "benches/gap_sigma.py", str(folder), "tt"], cwd=ROOT,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


def test_known_spread(tmp_path):
    values = np.random.default_rng(5).normal(22, 2, size=(32, 16))
    for sample, gaps in enumerate(values, 1):
        write(tmp_path, sample, gaps)
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["samples"] == 32 and figures["gaps"] == 512
    assert abs(figures["gap_sigma_ps"] - np.std(values, ddof=1)) < 1e-3
    assert abs(figures["gap_least_ps"] - values.min()) < 1e-3
    assert abs(figures["nominal_needed_ps"] - (15 + 3.6 * figures["gap_sigma_ps"])) < 2e-3


def test_short_log_fails(tmp_path):
    write(tmp_path, 1, [20.0] * 15)
    code, figures, text = run(tmp_path)
    assert code != 0 and "15 boundary gaps" in text


def test_failed_run_fails(tmp_path):
    write(tmp_path, 1, [20.0] * 16)
    write(tmp_path, 2, [0.0] * 16, "Transient solution failed -\n")
    code, figures, text = run(tmp_path)
    assert code != 0 and "failed" in text


def test_no_samples_fails(tmp_path):
    os.makedirs(tmp_path / "spec" / "nonoverlap_tb" / "ss_cold_sample_1")
    code, figures, text = run(tmp_path)
    assert code != 0 and "no run.log" in text
