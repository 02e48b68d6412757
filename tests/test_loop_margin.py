"""Tests of benches/loop_margin.py on loops and steps built here, with known margins and decays."""
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from post_run import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQUENCY = np.logspace(3, 11, 8 * 50 + 1)
CROSSING_HZ = 100e6
POLE_HZ = 1e6


def two_pole(margin_deg):
    """Return ratio T0 / ((1 + s/p1)(1 + s/p2)) crossing 0 dB at 100 MHz with the given margin."""
    first = np.degrees(np.arctan(CROSSING_HZ / POLE_HZ))
    second = CROSSING_HZ / np.tan(np.radians(180 - margin_deg - first))
    gain = abs((1 + 1j * CROSSING_HZ / POLE_HZ) * (1 + 1j * CROSSING_HZ / second))
    return lambda f: gain / ((1 + 1j * f / POLE_HZ) * (1 + 1j * f / second))


def three_pole(phase_deg):
    """T0 / ((1 + s/p1)(1 + s/p2)^2) whose phase at its 100 MHz crossing is phase_deg, past -180."""
    first = np.degrees(np.arctan(CROSSING_HZ / POLE_HZ))
    second = CROSSING_HZ / np.tan(np.radians((-phase_deg - first) / 2))
    gain = abs((1 + 1j * CROSSING_HZ / POLE_HZ) * (1 + 1j * CROSSING_HZ / second) ** 2)
    return lambda f: gain / ((1 + 1j * f / POLE_HZ) * (1 + 1j * f / second) ** 2)


def right_half_plane_pole(lead_deg, pole_hz=10e6):
    """K / (1 - s/p): the gain falls while the phase rises, lead_deg at the crossing."""
    gain = 1 / np.cos(np.radians(lead_deg))
    return lambda f: gain / (1 - 1j * f / pole_hz)


def band_pass(gain=10.0, zero_hz=1e6, pole_hz=100e6):
    """K (s/z) / ((1 + s/z)(1 + s/p)): an up crossing with lead, then a down crossing with lag."""
    return lambda f: gain * (1j * f / zero_hz) / ((1 + 1j * f / zero_hz) * (1 + 1j * f / pole_hz))


def band_pass_margins(gain=10.0, zero_hz=1e6, pole_hz=100e6):
    """Margins of band_pass from its magnitude and phase written out by hand."""
    magnitude = lambda f: gain * (f / zero_hz) / np.sqrt((1 + (f / zero_hz) ** 2) * (1 + (f / pole_hz) ** 2))
    phase = lambda f: 90 - np.degrees(np.arctan(f / zero_hz) + np.arctan(f / pole_hz))
    low = brentq(lambda f: magnitude(f) - 1, 1e3, 1e7)
    high = brentq(lambda f: magnitude(f) - 1, 1e7, 1e11)
    return [(low, 180 - abs(phase(low))), (high, 180 - abs(phase(high)))]


def write_loops(folder, file_name, loops, frequency=FREQUENCY):
    names = list(loops)
    with open(os.path.join(folder, file_name), "w") as handle:
        handle.write(" ".join(["frequency"] + [f"{part}_{name}" for name in names for part in ("re", "im")]) + "\n")
        for k, f in enumerate(frequency):
            values = []
            for name in names:
                ratio = loops[name](f) if callable(loops[name]) else loops[name][k]
                values += [ratio.real, ratio.imag]
            handle.write(" ".join(f"{value:.10e}" for value in [f, *values]) + "\n")


def write_step(folder, kind="decaying", dm_kind=None, step_at=2e-9, length=60e-9, cm_mv=2.0, dm_mv=0.7):
    """Kick and both gates; each mode rings at 70 MHz and decays, holds its swing, or grows."""
    time = np.arange(0, length + 0.5e-12, 50e-12)
    after = np.clip(time - step_at, 0, None)
    envelopes = {"decaying": np.exp(-after / 3e-9), "sustained": np.ones_like(after),
                 "growing": np.exp(after / 20e-9)}
    shape = {mode: np.where(time >= step_at, 1 - envelopes[mode] * np.cos(2 * np.pi * 70e6 * after), 0.0)
             for mode in envelopes}
    common = 1e-3 * cm_mv * shape[kind]
    differential = 1e-3 * dm_mv * shape[dm_kind or kind]
    kick = (time >= step_at).astype(float)
    with open(os.path.join(folder, "step.txt"), "w") as handle:
        handle.write("time v(kick) v(xdut.gate_p) v(xdut.gate_n)\n")
        for row in zip(time, kick, 0.6 + common + differential, 0.6 + common - differential):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run(folder, *loop_files, convention="return", step="step.txt"):
    return run_post("benches/loop_margin.py", folder, "--convention", convention, "--step", step, *loop_files)


@pytest.mark.parametrize("margin", [30, 60])
def test_two_pole_margin(tmp_path, margin):
    write_loops(tmp_path, "loop.txt", {"a": two_pole(margin)})
    write_step(tmp_path)
    code, figures, text = run(tmp_path, "loop.txt")
    assert code == 0, text
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=2)
    assert figures["crossover_mhz"] == pytest.approx(100, rel=0.02)
    assert figures["crossings"] == 1


def test_loop_past_minus_180_reads_negative(tmp_path):
    write_loops(tmp_path, "loop.txt", {"a": three_pole(-200)})
    write_step(tmp_path)
    code, figures, text = run(tmp_path, "loop.txt")
    assert code == 0, text
    assert figures["phase_margin_deg"] == pytest.approx(-20, abs=2)


def test_phase_lead_reads_distance_from_minus_180(tmp_path):
    write_loops(tmp_path, "loop.txt", {"a": right_half_plane_pole(40)})
    write_step(tmp_path)
    code, figures, text = run(tmp_path, "loop.txt")
    assert code == 0, text
    assert figures["phase_margin_deg"] == pytest.approx(140, abs=2)
    assert "phase +40" in text


def test_every_crossing_of_a_loop(tmp_path):
    write_loops(tmp_path, "loop.txt", {"a": band_pass()})
    write_step(tmp_path)
    code, figures, text = run(tmp_path, "loop.txt")
    assert code == 0, text
    expected = band_pass_margins()
    worst = min(expected, key=lambda item: item[1])
    assert figures["crossings"] == 2
    assert figures["phase_margin_deg"] == pytest.approx(worst[1], abs=2)
    assert figures["crossover_mhz"] == pytest.approx(worst[0] / 1e6, rel=0.02)
    assert "0 dB up" in text and "0 dB down" in text


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_loop_in_either_order(tmp_path, order):
    loops = {"a": two_pole(30), "b": three_pole(-130)}
    write_loops(tmp_path, "loop.txt", {name: loops[name] for name in order})
    write_step(tmp_path)
    code, figures, text = run(tmp_path, "loop.txt")
    assert code == 0, text
    assert figures["phase_margin_deg"] == pytest.approx(30, abs=2)
    assert figures["crossings"] == 2


@pytest.mark.parametrize("order", [("first.txt", "second.txt"), ("second.txt", "first.txt")])
def test_worst_file_in_either_order(tmp_path, order):
    write_loops(tmp_path, "first.txt", {"cm": two_pole(60)})
    write_loops(tmp_path, "second.txt", {"dm": two_pole(30)})
    write_step(tmp_path)
    code, figures, text = run(tmp_path, *order)
    assert code == 0, text
    assert figures["phase_margin_deg"] == pytest.approx(30, abs=2)
    assert figures["crossings"] == 2


@pytest.mark.parametrize("convention, sign", [("return", 1), ("gain", -1)])
def test_known_loop_in_both_sign_conventions(tmp_path, convention, sign):
    loop = two_pole(60)
    write_loops(tmp_path, "loop.txt", {"a": lambda f: sign * loop(f)})
    write_step(tmp_path)
    code, figures, text = run(tmp_path, "loop.txt", convention=convention)
    assert code == 0, text
    assert figures["phase_margin_deg"] == pytest.approx(60, abs=2)


@pytest.mark.parametrize("convention, sign", [("return", -1), ("gain", 1)])
def test_wrong_sign_convention_fails(tmp_path, convention, sign):
    loop = two_pole(60)
    write_loops(tmp_path, "loop.txt", {"a": lambda f: sign * loop(f)})
    write_step(tmp_path)
    code, figures, text = run(tmp_path, "loop.txt", convention=convention)
    assert code != 0
    assert "phase_margin_deg" not in figures
    assert "regenerative" in text


@pytest.mark.parametrize("kind", ["sustained", "growing"])
def test_step_that_does_not_decay_fails(tmp_path, kind):
    write_loops(tmp_path, "loop.txt", {"a": two_pole(60)})
    write_step(tmp_path, kind=kind)
    code, figures, text = run(tmp_path, "loop.txt")
    assert code != 0
    assert "phase_margin_deg" not in figures
    assert "does not decay" in text


@pytest.mark.parametrize("common, differential", [("sustained", "decaying"), ("decaying", "sustained")])
def test_step_lasting_in_one_mode_fails(tmp_path, common, differential):
    write_loops(tmp_path, "loop.txt", {"a": two_pole(60)})
    write_step(tmp_path, kind=common, dm_kind=differential)
    code, figures, text = run(tmp_path, "loop.txt")
    assert code != 0
    assert "phase_margin_deg" not in figures
    assert f"does not decay in {'cm' if common == 'sustained' else 'dm'}" in text


def test_loop_file_missing_fails(tmp_path):
    write_step(tmp_path)
    code, figures, text = run(tmp_path, "loop.txt")
    assert code != 0 and "no such file" in text


def test_step_file_missing_fails(tmp_path):
    write_loops(tmp_path, "loop.txt", {"a": two_pole(60)})
    code, figures, text = run(tmp_path, "loop.txt")
    assert code != 0 and "no such file" in text


def test_no_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, "benches/loop_margin.py", "--convention", "return", "--step", "step.txt",
                             "loop.txt"], cwd=ROOT, capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert result.returncode != 0


def test_no_convention_fails(tmp_path):
    write_loops(tmp_path, "loop.txt", {"a": two_pole(60)})
    write_step(tmp_path)
    result = subprocess.run([sys.executable, "benches/loop_margin.py", "--step", "step.txt", "loop.txt"], cwd=ROOT,
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0


@pytest.mark.parametrize("header", ["freq re_a im_a", "frequency re_a im_b", "frequency re_a", "frequency im_a re_a"])
def test_garbled_header_fails(tmp_path, header):
    write_loops(tmp_path, "loop.txt", {"a": two_pole(60)})
    lines = open(tmp_path / "loop.txt").read().splitlines()
    if header == "frequency re_a":
        lines = [" ".join(line.split()[:2]) for line in lines[1:]]
    else:
        lines = lines[1:]
    (tmp_path / "loop.txt").write_text("\n".join([header] + lines) + "\n")
    write_step(tmp_path)
    code, figures, text = run(tmp_path, "loop.txt")
    assert code != 0
    assert "phase_margin_deg" not in figures


@pytest.mark.parametrize("garble", ["text", "nan", "short", "order", "truncated"])
def test_garbled_rows_fail(tmp_path, garble):
    write_loops(tmp_path, "loop.txt", {"a": two_pole(60)})
    lines = open(tmp_path / "loop.txt").read().splitlines()
    if garble == "text":
        lines[100] = "1e6 oops 0.1"
    elif garble == "nan":
        lines[100] = lines[100].split()[0] + " nan 0.1"
    elif garble == "short":
        lines = lines[:6]
    elif garble == "order":
        lines[100], lines[101] = lines[101], lines[100]
    else:
        lines[100] = " ".join(lines[100].split()[:2])
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    write_step(tmp_path)
    code, figures, text = run(tmp_path, "loop.txt")
    assert code != 0
    assert "phase_margin_deg" not in figures


def test_loop_that_never_reaches_0_db_fails(tmp_path):
    loop = two_pole(60)
    write_loops(tmp_path, "loop.txt", {"a": lambda f: 0.5 * loop(f) / abs(loop(1e3))})
    write_step(tmp_path)
    code, figures, text = run(tmp_path, "loop.txt")
    assert code != 0 and "never reaches 0 dB" in text


def test_loop_above_0_db_at_the_end_of_the_sweep_fails(tmp_path):
    write_loops(tmp_path, "loop.txt", {"a": two_pole(60)}, frequency=np.logspace(3, 7, 201))
    write_step(tmp_path)
    code, figures, text = run(tmp_path, "loop.txt")
    assert code != 0 and "end of the sweep" in text


def test_sweep_too_coarse_for_a_resonance_fails(tmp_path):
    resonance = lambda f: 3 / (1 - (f / 100e6) ** 2 + 2j * 0.005 * f / 100e6)
    write_loops(tmp_path, "loop.txt", {"a": resonance}, frequency=np.logspace(3, 11, 8 * 5 + 1))
    write_step(tmp_path)
    code, figures, text = run(tmp_path, "loop.txt")
    assert code != 0 and "too coarse" in text


@pytest.mark.parametrize("garble", ["no_kick", "late_kick", "flat", "columns"])
def test_garbled_step_fails(tmp_path, garble):
    write_loops(tmp_path, "loop.txt", {"a": two_pole(60)})
    if garble == "no_kick":
        write_step(tmp_path, step_at=1)
    elif garble == "late_kick":
        write_step(tmp_path, step_at=40e-9)
    elif garble == "flat":
        write_step(tmp_path, cm_mv=0, dm_mv=0)
    else:
        write_step(tmp_path)
        lines = open(tmp_path / "step.txt").read().splitlines()
        lines[0] = "time v(kick) v(xdut.gate_n) v(xdut.gate_p)"
        (tmp_path / "step.txt").write_text("\n".join(lines) + "\n")
    code, figures, text = run(tmp_path, "loop.txt")
    assert code != 0
    assert "phase_margin_deg" not in figures
