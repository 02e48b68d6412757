"""Tests of benches/tone_level.py on pairs of port records built here with known losses and levels."""
import numpy as np
import pytest

from post_run import run_post
from test_sparam import circulator, gate_record, write, write_gates

TENTH = 10 ** (-10 / 20)


def db(value):
    return -20 * np.log10(value)


def record(through, level=1.0):
    """Port 1 driven, every wave scaled by level, with the given through gain at each tone."""
    data = circulator(1, [0.1] * 3, through, [0.05] * 3)
    data[:, 1:] *= level
    return data


def write_pair(folder, high, low, low_gates=True):
    gates = gate_record([5e-9 + 0.3125e-9 * k for k in range(8)])
    write(folder / "ports.txt", high)
    write_gates(folder / "gates.txt", gates)
    write(folder / "ports_low.txt", low)
    if low_gates:
        write_gates(folder / "gates_low.txt", gates)


def run(folder):
    return run_post("benches/tone_level.py", folder)


def test_known_answer(tmp_path):
    # 0.05 dB more loss at the higher level, at 210 MHz only
    high = record([0.6, 0.6 * 10 ** (-0.05 / 20), 0.5])
    low = record([0.6, 0.6, 0.5], TENTH)
    write_pair(tmp_path, high, low)
    code, figures, output = run(tmp_path)
    assert code == 0, output
    assert figures["il_12_f030_db"] == pytest.approx(db(0.6), abs=0.002)
    assert figures["il_12_f210_db"] == pytest.approx(db(0.6) + 0.05, abs=0.002)
    assert figures["il_12_f210_low_db"] == pytest.approx(db(0.6), abs=0.002)
    assert figures["il_12_f390_low_db"] == pytest.approx(db(0.5), abs=0.002)
    assert figures["level_change_db"] == pytest.approx(0.05, abs=0.002)


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_change_either_way(tmp_path, sign):
    # 0.02 dB at 30 MHz and 0.08 dB at 390 MHz, with either level the worse
    high = record([0.7, 0.7, 0.7])
    low = record([0.7 * 10 ** (sign * 0.02 / 20), 0.7, 0.7 * 10 ** (sign * 0.08 / 20)], TENTH)
    write_pair(tmp_path, high, low)
    code, figures, output = run(tmp_path)
    assert code == 0, output
    assert figures["level_change_db"] == pytest.approx(0.08, abs=0.002)


@pytest.mark.parametrize("level", [1.0, 10 ** (-5 / 20), 10 ** (-20 / 20)])
def test_second_run_not_ten_db_under(tmp_path, level):
    # a level change that did not take, or took the wrong size, must not read as a small change
    write_pair(tmp_path, record([0.6] * 3), record([0.6] * 3, level))
    code, figures, output = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_missing_low_run(tmp_path):
    write(tmp_path / "ports.txt", record([0.6] * 3))
    write_gates(tmp_path / "gates.txt", gate_record([5e-9] * 8))
    code, figures, _ = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_missing_low_gates(tmp_path):
    write_pair(tmp_path, record([0.6] * 3), record([0.6] * 3, TENTH), low_gates=False)
    code, figures, _ = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_garbled_low_run(tmp_path):
    write_pair(tmp_path, record([0.6] * 3), record([0.6] * 3, TENTH))
    lines = (tmp_path / "ports_low.txt").read_text().splitlines()
    lines[700] = lines[700].replace("e-", "x-", 1)
    (tmp_path / "ports_low.txt").write_text("\n".join(lines) + "\n")
    code, figures, _ = run(tmp_path)
    assert code != 0
    assert figures == {}
