"""Tests of benches/gaps.py on gate waveforms built here, with known gaps and edges."""
import os

import numpy as np
import pytest

from post_run import run_post

SLOT = 312.5e-12
VDD = 1.2
OFFSETS = {1: 0, 2: 3, 3: 6}


def trapezoid(time, rise_cross, fall_cross, rise_edge, fall_edge):
    """A 0 to VDD pulse with linear edges, placed by its 0.3 V crossings."""
    rise_start = rise_cross - rise_edge * 0.3 / VDD
    fall_start = fall_cross - fall_edge * (VDD - 0.3) / VDD
    corners = [rise_start, rise_start + rise_edge, fall_start, fall_start + fall_edge]
    return np.interp(time, corners, [0, VDD, VDD, 0], left=0, right=0)


def gate_waves(gaps, reverse=False, start=0.4e-9, length=5e-9, rise_edge=10e-12, fall_edge=16e-12):
    """Time and the 24 gate columns; gaps[j] is the 0.3 V gap at the boundary before slot j."""
    time = np.arange(0, length + 0.5e-12, 1e-12) + start
    columns = []
    for port in (1, 2, 3):
        for layer in range(8):
            wave = np.zeros_like(time)
            pulse = (layer + OFFSETS[port]) % 8
            slot = (3 - pulse) % 8 if reverse else pulse
            for index in range(slot - 8, len(gaps) - 1, 8):
                if index < 1:
                    continue
                rise = index * SLOT + gaps[index] / 2
                fall = (index + 1) * SLOT - gaps[index + 1] / 2
                wave = np.maximum(wave, trapezoid(time, rise, fall, rise_edge, fall_edge))
            columns.append(wave)
    return time, np.column_stack(columns)


def write(folder, time, columns, names=None):
    names = names or [f"v(xdut.g{port}_{layer})" for port in (1, 2, 3) for layer in range(8)]
    with open(os.path.join(folder, "gates.txt"), "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in np.column_stack([time, columns]):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def run(folder):
    return run_post("benches/gaps.py", folder)


def uniform(gap, count=24):
    return [gap * 1e-12] * count


@pytest.mark.parametrize("reverse", [False, True])
def test_known_gap_and_edges(tmp_path, reverse):
    write(tmp_path, *gate_waves(uniform(20), reverse=reverse))
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["gap_min_ps"] == pytest.approx(20, abs=0.5)
    assert figures["gap_max_ps"] == pytest.approx(20, abs=0.5)
    assert figures["overlap_ps"] == 0
    assert figures["edge_rise_max_ps"] == pytest.approx(8, abs=0.5)
    assert figures["edge_fall_max_ps"] == pytest.approx(12.8, abs=0.5)
    assert ("reversed" if reverse else "forward") in text


@pytest.mark.parametrize("first, last", [(12, 17), (17, 12)])
def test_worst_gap_first_or_last(tmp_path, first, last):
    gaps = uniform(25)
    # boundaries 2 and 17 are the first and last whose both crossings lie in the 0.4 to 5.4 ns window
    gaps[2], gaps[17] = first * 1e-12, last * 1e-12
    write(tmp_path, *gate_waves(gaps))
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["gap_min_ps"] == pytest.approx(12, abs=0.5)
    assert figures["gap_max_ps"] == pytest.approx(25, abs=0.5)


def test_overlap(tmp_path):
    gaps = uniform(20)
    gaps[9] = -6e-12
    write(tmp_path, *gate_waves(gaps))
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["gap_min_ps"] == pytest.approx(-6, abs=0.5)
    assert figures["overlap_ps"] == pytest.approx(6, abs=0.5)


def test_missing_file(tmp_path):
    code, figures, text = run(tmp_path)
    assert code != 0 and not figures
    assert "no such file" in text


def test_empty_file(tmp_path):
    (tmp_path / "gates.txt").write_text("")
    code, figures, text = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_line(tmp_path):
    write(tmp_path, *gate_waves(uniform(20)))
    lines = (tmp_path / "gates.txt").read_text().splitlines()
    lines[300] = lines[300][:20] + " x7 " + lines[300][20:]
    (tmp_path / "gates.txt").write_text("\n".join(lines) + "\n")
    code, figures, text = run(tmp_path)
    assert code != 0 and not figures


def test_missing_column(tmp_path):
    time, columns = gate_waves(uniform(20))
    names = [f"v(xdut.g{port}_{layer})" for port in (1, 2, 3) for layer in range(8)]
    write(tmp_path, time, columns[:, :-1], names[:-1])
    code, figures, text = run(tmp_path)
    assert code != 0 and not figures


def test_one_revolution_is_too_short(tmp_path):
    write(tmp_path, *gate_waves(uniform(20), length=2.5e-9))
    code, figures, text = run(tmp_path)
    assert code != 0 and not figures


def test_missing_pulse(tmp_path):
    time, columns = gate_waves(uniform(20))
    columns[:, 3] = 0
    write(tmp_path, time, columns)
    code, figures, text = run(tmp_path)
    assert code != 0 and not figures
