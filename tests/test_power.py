"""Tests of benches/power.py on a power bench record built here, with known windows, power and slots."""
import os
import subprocess
import sys

import numpy as np
import pytest

from post_run import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SLOT = 312.5e-12
REVOLUTION = 8 * SLOT
VDD = 1.2
STEP = 5e-12
COLUMNS = ["v(supply)", "i(vsupply)", "v(vdd)", "v(xdut.run)", *[f"v(xdut.g1_{k})" for k in range(8)], "v(xdut.g2_0)"]


def pulse(time, start, stop, edge=20e-12):
    return np.interp(time, [start, start + edge, stop - edge, stop], [0, VDD, VDD, 0], left=0, right=0)


def stretch(time, run_rise, run_fall, first_pulse, reversed_rotation, first_slot):
    """Port 1's gates and G2_0 for one running stretch; slots are counted from the first pulse."""
    gates = np.zeros((time.size, 9))
    index = 0
    while first_pulse + (index + 1) * SLOT < run_fall:
        start = first_pulse + index * SLOT
        slot = (first_slot + (-index if reversed_rotation else index)) % 8
        wave = pulse(time, start + 10e-12, start + SLOT - 10e-12)
        gates[:, slot] = np.maximum(gates[:, slot], wave)
        if slot == 3:
            gates[:, 8] = np.maximum(gates[:, 8], wave)
        index += 1
    return gates


def record(first_fwd=6.5e-9, first_rev=39e-9, standby=(30e-9, 31e-9), end=60e-9, power_mw=(16.0, 17.0),
           ripple_mv=12.0, first_slot=0, reverses=True):
    """A run that turns forward, stops, and turns again, reversed unless told otherwise. Each gate
    crosses 0.3 V 15 ps after its slot starts. The supply
    power settles for 8 ns after each first pulse from 5 mW above its final value, and the ripple at
    3.2 GHz averages to nothing over a revolution."""
    time = np.arange(0, end + STEP / 2, STEP)
    run_fwd = (first_fwd - 1.5e-9, standby[0])
    run_rev = (first_rev - 1.5e-9, end + 1e-9)
    run = np.where(((time > run_fwd[0]) & (time < run_fwd[1])) | (time > run_rev[0]), VDD, 0.0)
    gates = (stretch(time, *run_fwd, first_fwd, False, first_slot)
             + stretch(time, *run_rev, first_rev, reverses, first_slot))

    supply = np.clip(time / 2e-9, 0, 1) * VDD
    power = np.zeros_like(time)
    for first, level in zip((first_fwd, first_rev), power_mw):
        running = (time >= first) & (time <= (standby[0] if first == first_fwd else end))
        settling = 5.0 * np.clip(1 - (time - first) / 8e-9, 0, 1)
        power[running] = 1e-3 * (level + settling[running])
    power *= 1 + 0.3 * np.sin(2 * np.pi * 3.2e9 * time)
    current = -np.divide(power, supply, out=np.zeros_like(power), where=supply > 0)
    vdd = supply - 0.01 + 0.5e-3 * ripple_mv * np.sin(2 * np.pi * 3.2e9 * time)
    return time, np.column_stack([supply, current, vdd, run, gates])


def write(folder, time, columns, names=COLUMNS):
    with open(os.path.join(folder, "power.txt"), "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in np.column_stack([time, columns]):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run(folder):
    return run_post("benches/power.py", folder, repeated=True)


def test_known_power_ripple_and_slots(tmp_path):
    write(tmp_path, *record())
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["fwd_mw"][0] == pytest.approx(16.0, abs=0.02)
    assert figures["rev_mw"][0] == pytest.approx(17.0, abs=0.02)
    assert figures["ripple_mv"] == pytest.approx([12.0, 12.0], abs=0.1)
    assert figures["fwd_slot"] == [3]
    assert figures["rev_slot"] == [5]
    assert figures["fwd_first_pulse_ns"][0] == pytest.approx(6.515, abs=0.002)
    assert figures["rev_first_pulse_ns"][0] == pytest.approx(39.015, abs=0.002)


@pytest.mark.parametrize("name", ["fwd", "rev"])
def test_window_is_two_revolutions_from_10_ns_after_the_first_pulse(tmp_path, name):
    write(tmp_path, *record())
    code, figures, text = run(tmp_path)
    assert code == 0, text
    first = figures[f"{name}_first_pulse_ns"][0]
    start, stop = figures[f"{name}_window_start_ns"][0], figures[f"{name}_window_stop_ns"][0]
    assert 10 <= start - first < 10 + REVOLUTION * 1e9
    assert stop - start == pytest.approx(2 * REVOLUTION * 1e9, abs=0.01)


@pytest.mark.parametrize("delay", [0.0, 3e-9, 5.3e-9])
def test_windows_follow_the_first_pulse(tmp_path, delay):
    write(tmp_path, *record(first_fwd=6.5e-9 + delay, first_rev=39e-9 + delay / 2))
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["fwd_window_start_ns"][0] >= 16.5 + delay * 1e9
    assert figures["rev_window_start_ns"][0] >= 49 + delay / 2 * 1e9
    assert figures["fwd_mw"][0] == pytest.approx(16.0, abs=0.02)
    assert figures["rev_mw"][0] == pytest.approx(17.0, abs=0.02)


@pytest.mark.parametrize("first_slot", [2, 6])
def test_first_pulse_on_any_gate(tmp_path, first_slot):
    write(tmp_path, *record(first_slot=first_slot))
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["fwd_first_pulse_ns"][0] == pytest.approx(6.515, abs=0.002)
    assert figures["rev_first_pulse_ns"][0] == pytest.approx(39.015, abs=0.002)
    assert figures["fwd_slot"] == [3] and figures["rev_slot"] == [5]


@pytest.mark.parametrize("power_mw", [(12.0, 19.0), (19.0, 12.0)])
def test_unequal_power_in_either_order(tmp_path, power_mw):
    write(tmp_path, *record(power_mw=power_mw))
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["fwd_mw"][0] == pytest.approx(power_mw[0], abs=0.02)
    assert figures["rev_mw"][0] == pytest.approx(power_mw[1], abs=0.02)


def test_rotation_that_did_not_reverse_reads_3(tmp_path):
    write(tmp_path, *record(reverses=False))
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["rev_slot"] == [3]


def test_forward_run_too_short_fails(tmp_path):
    write(tmp_path, *record(first_fwd=17e-9))
    code, figures, text = run(tmp_path)
    assert code != 0
    assert "fwd_mw" not in figures and "fwd" in text


def test_record_too_short_for_the_reversed_run_fails(tmp_path):
    write(tmp_path, *record(end=50e-9))
    code, figures, text = run(tmp_path)
    assert code != 0
    assert "rev_mw" not in figures and "rev" in text


def test_run_that_never_restarts_fails(tmp_path):
    time, columns = record()
    columns[time > 30e-9, 3] = 0
    columns[time > 30e-9, 4:] = 0
    write(tmp_path, time, columns)
    code, figures, text = run(tmp_path)
    assert code != 0 and "RUN rises 1 times" in text


def test_no_gate_pulses_fails(tmp_path):
    time, columns = record()
    columns[:, 4:] = 0
    write(tmp_path, time, columns)
    code, figures, text = run(tmp_path)
    assert code != 0 and "no gate pulse" in text


def test_missing_record_fails(tmp_path):
    code, figures, text = run(tmp_path)
    assert code != 0 and "no such file" in text


def test_no_run_folder_fails():
    result = subprocess.run([sys.executable, "benches/power.py"], cwd=ROOT, capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert result.returncode != 0


@pytest.mark.parametrize("garble", ["columns", "text", "nan"])
def test_garbled_record_fails(tmp_path, garble):
    time, columns = record()
    if garble == "columns":
        write(tmp_path, time, columns, names=[COLUMNS[1], COLUMNS[0], *COLUMNS[2:]])
    else:
        write(tmp_path, time, columns)
        lines = open(tmp_path / "power.txt").read().splitlines()
        fields = lines[500].split()
        fields[2] = "oops" if garble == "text" else "nan"
        lines[500] = " ".join(fields)
        (tmp_path / "power.txt").write_text("\n".join(lines) + "\n")
    code, figures, text = run(tmp_path)
    assert code != 0
    assert not figures
