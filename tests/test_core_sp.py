import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import core_sp  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "core_sp.py")
TONE = 0.0632456
STEP = 10e-12


def ports(gain, start=10e-9, image=0.0):
    """Source EMF and port 2 voltage for a known S21, with an optional 190 MHz image at port 2."""
    time = start + STEP * np.arange(int(round(100e-9 / STEP)) + 1)
    omega = 2 * np.pi * core_sp.TONE_HZ
    emf = TONE * np.sin(omega * time)
    through = TONE * abs(gain) / 2 * np.sin(omega * time + np.angle(gain))
    through += image * np.sin(2 * np.pi * 190e6 * time)
    return np.column_stack([time, emf, through])


def write(path, data):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(core_sp.COLUMNS) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_known_answer(tmp_path):
    write(tmp_path / core_sp.DATA_FILE, ports(0.56 * np.exp(-1j)))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "il_12_f210_db"
    assert float(value) == pytest.approx(-20 * np.log10(0.56), abs=0.01)


def test_image_kept_out():
    # the 190 MHz image of the switching lands one bin from the tone and must not leak into it
    plain = core_sp.insertion_loss_db(ports(0.5))
    with_image = core_sp.insertion_loss_db(ports(0.5, image=0.02))
    assert with_image == pytest.approx(plain, abs=0.01)


def test_wave_is_doubled():
    # port 2 at E/2 is a lossless path
    assert core_sp.insertion_loss_db(ports(1.0)) == pytest.approx(0.0, abs=0.01)


def test_dead_port(tmp_path):
    data = ports(0.5)
    data[:, 2] = 0.0
    write(tmp_path / core_sp.DATA_FILE, data)
    assert run(tmp_path).returncode != 0


def test_missing_file(tmp_path):
    assert run(tmp_path).returncode != 0
