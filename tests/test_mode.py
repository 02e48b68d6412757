"""Tests of benches/mode.py on a mode sequence built here, with known slots, overlaps and standby ports."""
import os

import numpy as np
import pytest

from post_run import run_post

SLOT = 312.5e-12
VDD = 1.2
STEP = 2e-12
OFFSETS = {1: 0, 2: 3, 3: 6}
GATE_NAMES = [f"v(xdut.g{port}_{layer})" for port in (1, 2, 3) for layer in range(8)]


def pulse(time, rise, fall, edge=20e-12):
    return np.interp(time, [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2], [0, VDD, VDD, 0],
                     left=0, right=0)


def sequence(turn_at=21e-9, back_at=38.5e-9, stop_at=45e-9, gap=30e-12):
    """Gates turning forward from 6 ns, off from 16 to 21 ns, reversed from turn_at, off from 26 to
    38.5 ns, forward again from back_at, stopped at 45 ns."""
    time = np.arange(0, 70e-9 + STEP / 2, STEP)
    columns = []
    for port in (1, 2, 3):
        for layer in range(8):
            wave = np.zeros_like(time)
            pulse_index = (layer + OFFSETS[port]) % 8
            for index in range(int(6e-9 / SLOT), int(stop_at / SLOT)):
                start = index * SLOT
                if 16e-9 <= start < 21e-9 or 26e-9 <= start < 38.5e-9:
                    continue
                slot = index % 8
                reversed_rotation = turn_at <= start < back_at
                firing = (-slot) % 8 if reversed_rotation else slot
                if firing == pulse_index:
                    wave = np.maximum(wave, pulse(time, start + gap / 2, start + SLOT - gap / 2))
            columns.append(wave)
    return time, np.column_stack(columns)


def control(time, select_edge=18e-9):
    run = np.where(((time > 6e-9) & (time < 16e-9)) | ((time > 21e-9) & (time < 26e-9)) | ((time > 38.5e-9) & (time < 47e-9)), VDD, 0.0)
    select = np.where((time > select_edge) & (time < 27e-9), VDD, 0.0)
    return np.column_stack([run, select])


def ports(time, s11=0.9, s21=0.05, s31=0.02):
    source = 0.632456 * np.sin(2 * np.pi * 200e6 * time)
    out1 = (1 + s11) / 2 * source
    return np.column_stack([source, out1, s21 / 2 * source, s31 / 2 * source])


def write(folder, name, time, columns, names):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in np.column_stack([time, columns]):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def write_all(folder, gates=None, select_edge=18e-9, s21=0.05):
    time, columns = gates if gates is not None else sequence()
    write(folder, "gates.txt", time, columns, GATE_NAMES)
    write(folder, "control.txt", time, control(time, select_edge), ["v(xdut.run)", "v(xdut.dir_sel)"])
    write(folder, "ports.txt", time, ports(time, s21=s21), ["v(src1)", "v(out1)", "v(out2)", "v(out3)"])


def run(folder):
    return run_post("benches/mode.py", folder)


@pytest.fixture(scope="module")
def clean_sequence():
    return sequence()


def test_clean_sequence(tmp_path, clean_sequence):
    write_all(tmp_path, clean_sequence)
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["overlap_ps"] == 0
    assert figures["fwd_slot"] == 3
    assert figures["turned_slot"] == 5
    assert figures["back_slot"] == 3
    assert figures["select_changes_running"] == 0
    assert figures["gates_on_stopped"] == 0
    assert figures["standby_s11_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)
    assert figures["standby_s21_db"] == pytest.approx(20 * np.log10(0.05), abs=0.01)
    assert figures["standby_s31_db"] == pytest.approx(20 * np.log10(0.02), abs=0.01)


def test_rotation_never_turned(tmp_path):
    write_all(tmp_path, sequence(turn_at=1))
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["turned_slot"] == 3
    assert figures["back_slot"] == 3


def test_select_edge_while_running(tmp_path, clean_sequence):
    write_all(tmp_path, clean_sequence, select_edge=10e-9)
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["select_changes_running"] == 1


def test_gate_left_on_when_stopped(tmp_path):
    time, columns = sequence()
    columns[:, 5] = np.maximum(columns[:, 5], np.where(time > 49e-9, VDD, 0.0))
    write_all(tmp_path, (time, columns))
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["gates_on_stopped"] == 1


def test_overlap_on_one_layer(tmp_path):
    time, columns = sequence()
    # ports 1 and 2 of layer 0 both on from 18.0 to 18.1 ns at half swing, 110 ps above 0.3 V,
    # while every other gate is off
    columns[:, 8] = np.maximum(columns[:, 8], pulse(time, 18.0e-9, 18.1e-9))
    columns[:, 0] = np.maximum(columns[:, 0], pulse(time, 18.0e-9, 18.1e-9))
    write_all(tmp_path, (time, columns))
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["overlap_ps"] == pytest.approx(110, abs=2)


@pytest.mark.parametrize("name", ["gates.txt", "control.txt", "ports.txt"])
def test_missing_file(tmp_path, clean_sequence, name):
    write_all(tmp_path, clean_sequence)
    os.remove(tmp_path / name)
    code, figures, text = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_line(tmp_path, clean_sequence):
    write_all(tmp_path, clean_sequence)
    lines = (tmp_path / "control.txt").read_text().splitlines()
    lines[100] = lines[100][:12] + " nan? " + lines[100][12:]
    (tmp_path / "control.txt").write_text("\n".join(lines) + "\n")
    code, figures, text = run(tmp_path)
    assert code != 0 and not figures


def test_no_gate_pulses(tmp_path):
    time = np.arange(0, 70e-9 + STEP / 2, STEP)
    write_all(tmp_path, (time, np.zeros((time.size, 24))))
    code, figures, text = run(tmp_path)
    assert code != 0 and not figures
