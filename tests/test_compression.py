import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import compression  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "compression.py")
STEP = 10e-12
LEVELS_DBM = [-20, -8, -4, -2, 0, 2, 4, 6, 8, 10]


def record(gains_db, levels=LEVELS_DBM, phase=-0.7):
    """Source and port 2 waves of a stepped tone with the given gain at each step."""
    count = int(round(len(levels) * compression.STEP_S / STEP))
    time = STEP * np.arange(count + 1)
    index = np.minimum((time / compression.STEP_S).astype(int), len(levels) - 1)
    emf = np.sqrt(0.4 * 10 ** (np.array(levels, float) / 10))[index]
    gain = 10 ** (np.array(gains_db, float) / 20)[index]
    omega = 2 * np.pi * compression.TONE_HZ
    source = emf * np.sin(omega * time)
    port = emf * gain / 2 * np.sin(omega * time + phase)
    return np.column_stack([time, source, port])


def write(path, data):
    with open(path, "w") as handle:
        handle.write(" time v(src1) v(out2)\n")
        np.savetxt(handle, data, fmt="%.9e")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_levels_and_gain():
    gains = [-4.0] * len(LEVELS_DBM)
    power, gain = compression.sweep(record(gains))
    assert power == pytest.approx(LEVELS_DBM, abs=0.01)
    assert gain == pytest.approx(gains, abs=0.01)


def test_known_point(tmp_path):
    # 0.5 dB down at +2 dBm and 1.5 dB down at +4 dBm puts the point at +3 dBm
    gains = [-4.0, -4.0, -4.0, -4.0, -4.1, -4.5, -5.5, -7.0, -9.0, -11.0]
    write(tmp_path / "tone.txt", record(gains))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "ip1db_dbm = 3.00" in result.stdout
    assert "lower bound" not in result.stdout


def test_first_crossing_wins():
    # compression that recovers later must not hide an earlier crossing, in either order
    early = [-4.0, -4.0, -5.0, -4.0, -4.0, -4.0, -4.0, -4.0, -6.0, -7.0]
    late = [-4.0, -4.0, -4.0, -4.0, -4.0, -4.0, -4.0, -5.0, -4.0, -7.0]
    point, reached = compression.compression_point(*compression.sweep(record(early)))
    assert reached and point == pytest.approx(-4.0, abs=0.01)
    point, reached = compression.compression_point(*compression.sweep(record(late)))
    assert reached and point == pytest.approx(6.0, abs=0.01)


def test_gain_expansion_is_not_compression():
    gains = [-4.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    point, reached = compression.compression_point(*compression.sweep(record(gains)))
    assert not reached


def test_no_compression_is_a_lower_bound(tmp_path):
    write(tmp_path / "tone.txt", record([-4.0] * len(LEVELS_DBM)))
    result = run(tmp_path)
    assert result.returncode == 0
    assert "lower bound" in result.stdout
    assert "ip1db_dbm = 10.00" in result.stdout


def test_factor_of_two_on_the_wave():
    data = record([-4.0] * len(LEVELS_DBM))
    data[:, 2] *= 2
    power, gain = compression.sweep(data)
    assert gain == pytest.approx(-4.0 + 6.02, abs=0.02)


def test_missing_file(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_empty_file(tmp_path):
    (tmp_path / "tone.txt").write_text("")
    result = run(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_line(tmp_path):
    write(tmp_path / "tone.txt", record([-4.0] * len(LEVELS_DBM)))
    lines = (tmp_path / "tone.txt").read_text().splitlines()
    lines[1000] = "1.0e-08 nonsense 2"
    (tmp_path / "tone.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_no_tone(tmp_path):
    data = record([-4.0] * len(LEVELS_DBM))
    data[:, 1:] = 0
    write(tmp_path / "tone.txt", data)
    assert run(tmp_path).returncode != 0
