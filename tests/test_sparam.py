import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sparam  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "sparam.py")
TONE = 0.0632456
STEP = 5e-12


def tone_sum(time, gains):
    """Sum of the three tones, each scaled by a complex gain."""
    wave = np.zeros_like(time)
    for frequency, gain in zip(sparam.TONES_MHZ, gains):
        omega = 2 * np.pi * frequency * 1e6
        wave += TONE * np.abs(gain) * np.sin(omega * time + np.angle(gain))
    return wave


def circulator(driven, s_driven, s_through, s_isolated, direction="fwd", start=30e-9):
    """Port data for a driven port with known S-parameters, as the sp decks write them."""
    time = start + STEP * np.arange(int(round(100e-9 / STEP)) + 1)
    through = sparam.next_port(driven, direction)
    isolated = sparam.next_port(through, direction)
    columns = {f"v(src{port})": np.zeros_like(time) for port in (1, 2, 3)}
    emf = tone_sum(time, [1, 1, 1])
    columns[f"v(src{driven})"] = emf
    columns[f"v(out{driven})"] = emf / 2 + tone_sum(time, s_driven) / 2
    columns[f"v(out{through})"] = tone_sum(time, s_through) / 2
    columns[f"v(out{isolated})"] = tone_sum(time, s_isolated) / 2
    return np.column_stack([time] + [columns[name] for name in sparam.COLUMNS])


def write(path, data):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(sparam.COLUMNS) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def gate_record(firsts, stop=130e-9, step=10e-12):
    """Port 1's eight gates, gate k pulsing every 2.5 ns from firsts[k] on, 1.2 V slot pulses with 30 ps edges."""
    time = step * np.arange(int(round(stop / step)) + 1)
    columns = []
    for first in firsts:
        if first is None:
            columns.append(np.zeros_like(time))
            continue
        phase = np.where(time >= first - 30e-12, (time - first + 30e-12) % 2.5e-9, np.inf)
        ramp = np.clip(phase / 30e-12, 0, 1) * np.clip((342.5e-12 - phase) / 30e-12, 0, 1)
        columns.append(1.2 * ramp)
    return np.column_stack([time] + columns)


def write_gates(path, data):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(sparam.GATE_COLUMNS) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def run(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, *arguments], env=environment, capture_output=True, text=True)


def parse(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_known_answer(tmp_path):
    # 0.6 through at -30 deg, 0.12 isolated, 0.25 reflected, all exact in dB below
    through = [0.6 * np.exp(-0.5j)] * 3
    isolated = [0.12j] * 3
    reflected = [-0.25] * 3
    write(tmp_path / "ports.txt", circulator(1, reflected, through, isolated))
    write_gates(tmp_path / "gates.txt", gate_record([5e-9 + 0.3125e-9 * k for k in range(8)]))
    result = run(tmp_path, "fwd", "1")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    for tone in ("030", "210", "390"):
        assert values[f"il_12_f{tone}_db"] == pytest.approx(-20 * np.log10(0.6), abs=0.01)
        assert values[f"iso_13_f{tone}_db"] == pytest.approx(-20 * np.log10(0.12), abs=0.01)
        assert values[f"s11_f{tone}_db"] == pytest.approx(20 * np.log10(0.25), abs=0.01)
    assert values["circ_f210_db"] == pytest.approx(20 * np.log10(5), abs=0.01)
    # 0.3 V is a quarter of the way up a 30 ps edge that reaches 1.2 V at 5 ns
    assert values["first_pulse_ns"] == pytest.approx(5.0 - 0.0225, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_first_pulse_is_the_earliest_gate(order):
    firsts = [7e-9, 3.4e-9, 6e-9, None, 9e-9, 4e-9, 8e-9, 5e-9][::order]
    assert sparam.first_pulse(gate_record(firsts)) == pytest.approx(3.4e-9 - 22.5e-12, abs=1e-12)


def test_window_too_early(tmp_path):
    # window opens at 30 ns, first pulse at 21 ns: 9 ns of settling is too little
    write(tmp_path / "ports.txt", circulator(1, [0.1] * 3, [0.8] * 3, [0.05] * 3))
    write_gates(tmp_path / "gates.txt", gate_record([21e-9] * 8))
    result = run(tmp_path, "fwd", "1")
    assert result.returncode != 0
    assert result.stdout == ""
    write_gates(tmp_path / "gates.txt", gate_record([19.9e-9] * 8))
    assert run(tmp_path, "fwd", "1").returncode == 0


def test_no_gate_pulse(tmp_path):
    write(tmp_path / "ports.txt", circulator(1, [0.1] * 3, [0.8] * 3, [0.05] * 3))
    write_gates(tmp_path / "gates.txt", gate_record([None] * 8))
    assert run(tmp_path, "fwd", "1").returncode != 0


def test_missing_gate_file(tmp_path):
    write(tmp_path / "ports.txt", circulator(1, [0.1] * 3, [0.8] * 3, [0.05] * 3))
    result = run(tmp_path, "fwd", "1")
    assert result.returncode != 0
    assert result.stdout == ""


def test_tones_kept_apart():
    # a different value at each tone must land on its own figure
    through = [0.9, 0.5, 0.3]
    data = circulator(2, [0.1, 0.2, 0.3], through, [0.01, 0.02, 0.03])
    values = dict(sparam.figures(data, "fwd", 2))
    assert values["il_23_f030_db"] == pytest.approx(-20 * np.log10(0.9), abs=0.01)
    assert values["il_23_f210_db"] == pytest.approx(-20 * np.log10(0.5), abs=0.01)
    assert values["il_23_f390_db"] == pytest.approx(-20 * np.log10(0.3), abs=0.01)
    assert values["iso_21_f390_db"] == pytest.approx(-20 * np.log10(0.03), abs=0.01)
    assert values["s22_f030_db"] == pytest.approx(20 * np.log10(0.1), abs=0.01)


def test_reflection_uses_the_incident_wave():
    # a matched port writes exactly E/2 at the outer end; reading V/E in place of (2V - E)/E gives -6 dB, not a deep null
    data = circulator(1, [1e-4] * 3, [0.7] * 3, [0.1] * 3)
    values = dict(sparam.figures(data, "fwd", 1))
    assert values["s11_f210_db"] < -60


def test_factor_of_two_on_the_wave():
    # a port voltage read twice as large must show up as 6 dB less loss
    data = circulator(1, [0.1] * 3, [0.5] * 3, [0.05] * 3)
    doubled = data.copy()
    doubled[:, 1 + sparam.COLUMNS.index("v(out2)")] *= 2
    plain = dict(sparam.figures(data, "fwd", 1))
    scaled = dict(sparam.figures(doubled, "fwd", 1))
    assert plain["il_12_f210_db"] - scaled["il_12_f210_db"] == pytest.approx(6.02, abs=0.02)


@pytest.mark.parametrize("direction, driven, through, isolated", [
    ("fwd", 1, 2, 3), ("fwd", 2, 3, 1), ("fwd", 3, 1, 2),
    ("rev", 1, 3, 2), ("rev", 2, 1, 3), ("rev", 3, 2, 1),
])
def test_port_order(direction, driven, through, isolated):
    # through and isolated ports unequal, in both rotations
    data = circulator(driven, [0.1] * 3, [0.8] * 3, [0.05] * 3, direction)
    values = dict(sparam.figures(data, direction, driven))
    assert values[f"il_{driven}{through}_f210_db"] == pytest.approx(-20 * np.log10(0.8), abs=0.01)
    assert values[f"iso_{driven}{isolated}_f210_db"] == pytest.approx(-20 * np.log10(0.05), abs=0.01)
    assert values["circ_f210_db"] > 0


def test_swapped_rotation_reads_negative_circulation():
    data = circulator(1, [0.1] * 3, [0.8] * 3, [0.05] * 3, "fwd")
    values = dict(sparam.figures(data, "rev", 1))
    assert values["circ_f210_db"] == pytest.approx(-20 * np.log10(16), abs=0.01)


def test_missing_file(tmp_path):
    result = run(tmp_path, "fwd", "1")
    assert result.returncode != 0
    assert result.stdout == ""


def test_empty_file(tmp_path):
    (tmp_path / "ports.txt").write_text("")
    result = run(tmp_path, "fwd", "1")
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_line(tmp_path):
    write(tmp_path / "ports.txt", circulator(1, [0.1] * 3, [0.8] * 3, [0.05] * 3))
    lines = (tmp_path / "ports.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "ports.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path, "fwd", "1")
    assert result.returncode != 0
    assert result.stdout == ""


def test_wrong_columns(tmp_path):
    data = circulator(1, [0.1] * 3, [0.8] * 3, [0.05] * 3)
    with open(tmp_path / "ports.txt", "w") as handle:
        handle.write(" time v(src1) v(src2) v(src3) v(out1) v(out3) v(out2)\n")
        np.savetxt(handle, data)
    assert run(tmp_path, "fwd", "1").returncode != 0


def test_short_record(tmp_path):
    data = circulator(1, [0.1] * 3, [0.8] * 3, [0.05] * 3)
    write(tmp_path / "ports.txt", data[: len(data) // 2])
    assert run(tmp_path, "fwd", "1").returncode != 0


def test_wrong_port_driven(tmp_path):
    write(tmp_path / "ports.txt", circulator(2, [0.1] * 3, [0.8] * 3, [0.05] * 3))
    assert run(tmp_path, "fwd", "1").returncode != 0


def test_bad_arguments(tmp_path):
    write(tmp_path / "ports.txt", circulator(1, [0.1] * 3, [0.8] * 3, [0.05] * 3))
    assert run(tmp_path, "sideways", "1").returncode != 0
    assert run(tmp_path, "fwd", "4").returncode != 0
