#!/usr/bin/env python3
"""S-parameters of one driven port from a multi-tone transient (post script of the sp_* benches)."""
import os
import sys

import numpy as np

from waves import MeasureError, phasors, read_columns

TONES_MHZ = (30, 210, 390)
WINDOW_S = 100e-9
DATA_FILE = "ports.txt"
COLUMNS = ("v(src1)", "v(src2)", "v(src3)", "v(out1)", "v(out2)", "v(out3)")
GATE_FILE = "gates.txt"
GATE_COLUMNS = tuple(f"v(xdut.g1_{layer})" for layer in range(8))
GATE_LEVEL_V = 0.3
SETTLE_S = 10e-9


def next_port(port, direction):
    step = 1 if direction == "fwd" else -1
    return (port - 1 + step) % 3 + 1


def read_ports(path):
    return read_columns(path, COLUMNS)


def s_parameters(data, driven):
    """S<port><driven> for every port at every tone, referred to the outer end of the bond wire."""
    time = data[:, 0]
    tones_hz = np.array(TONES_MHZ) * 1e6
    amplitude = phasors(time, data[:, 1:], tones_hz, time[-1] - WINDOW_S, time[-1])
    source = amplitude[:, :3]
    outer = amplitude[:, 3:]
    emf = source[:, driven - 1]
    if np.any(np.abs(emf) < 1e-6):
        raise MeasureError(f"port {driven} carries no tone")
    for port in (1, 2, 3):
        if port != driven and np.any(np.abs(source[:, port - 1]) > 1e-3 * np.abs(emf)):
            raise MeasureError(f"port {port} is driven too")
    result = {}
    for port in (1, 2, 3):
        wave = 2 * outer[:, port - 1]
        if port == driven:
            wave = wave - emf
        result[port] = wave / emf
    return result


def first_pulse(gates):
    """Time at which the first gate rises through GATE_LEVEL_V, interpolated between samples."""
    time = gates[:, 0]
    earliest = None
    for column in gates[:, 1:].T:
        above = np.flatnonzero(column >= GATE_LEVEL_V)
        if above.size == 0:
            continue
        index = above[0]
        if index == 0:
            raise MeasureError("a gate is high at the start of the record")
        fraction = (GATE_LEVEL_V - column[index - 1]) / (column[index] - column[index - 1])
        crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
        earliest = crossing if earliest is None else min(earliest, crossing)
    if earliest is None:
        raise MeasureError("no gate pulse in the record")
    return earliest


def check_window(gates, window_start):
    """First gate pulse; the window must open at least SETTLE_S after it, so the layers have settled."""
    first = first_pulse(gates)
    if window_start - first < SETTLE_S:
        raise MeasureError(f"window opens {(window_start - first) * 1e9:.2f} ns after the first gate pulse, "
                           f"less than {SETTLE_S * 1e9:.0f} ns")
    return first


def figures(data, direction, driven):
    through = next_port(driven, direction)
    isolated = next_port(through, direction)
    s = s_parameters(data, driven)
    db = {port: 20 * np.log10(np.abs(values)) for port, values in s.items()}
    lines = []
    for index, tone in enumerate(TONES_MHZ):
        lines.append((f"il_{driven}{through}_f{tone:03d}_db", -db[through][index]))
        lines.append((f"iso_{driven}{isolated}_f{tone:03d}_db", -db[isolated][index]))
        lines.append((f"s{driven}{driven}_f{tone:03d}_db", db[driven][index]))
    middle = TONES_MHZ.index(210)
    lines.append(("circ_f210_db", db[through][middle] - db[isolated][middle]))
    return lines


def main(argv):
    if len(argv) != 3 or argv[1] not in ("fwd", "rev") or argv[2] not in ("1", "2", "3"):
        print("usage: sparam.py fwd|rev 1|2|3", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        data = read_ports(os.path.join(folder, DATA_FILE))
        gates = read_columns(os.path.join(folder, GATE_FILE), GATE_COLUMNS)
        first = check_window(gates, data[-1, 0] - WINDOW_S)
        lines = figures(data, argv[1], int(argv[2]))
        lines.append(("first_pulse_ns", first * 1e9))
    except MeasureError as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
