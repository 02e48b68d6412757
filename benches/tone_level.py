#!/usr/bin/env python3
"""Change of the loss from port 1 to port 2 with tones 10 dB under the benches' level (post script
of the tone_level bench)."""
import os
import sys

import numpy as np

from sparam import GATE_COLUMNS, TONES_MHZ, WINDOW_S, check_window, next_port, read_ports, s_parameters
from waves import MeasureError, phasors, read_columns

RUNS = (("ports.txt", "gates.txt"), ("ports_low.txt", "gates_low.txt"))
STEP_DB = 10.0
STEP_TOLERANCE_DB = 0.05
DRIVEN = 1


def losses(data):
    """Insertion loss from the driven port to the next one at each tone (dB)."""
    through = next_port(DRIVEN, "fwd")
    return -20 * np.log10(np.abs(s_parameters(data, DRIVEN)[through]))


def source_level(data):
    """Peak EMF of each tone on the driven port over the window."""
    time = data[:, 0]
    return np.abs(phasors(time, data[:, DRIVEN:DRIVEN + 1], np.array(TONES_MHZ) * 1e6,
                          time[-1] - WINDOW_S, time[-1]))[:, 0]


def figures(high, low):
    """Each run's losses, and the largest change between them, once the second run is shown to lie
    STEP_DB under the first at every tone."""
    step = 20 * np.log10(source_level(high) / source_level(low))
    if np.any(np.abs(step - STEP_DB) > STEP_TOLERANCE_DB):
        raise MeasureError("the second run's tones lie " + ", ".join(f"{value:.2f}" for value in step)
                           + f" dB under the first, not {STEP_DB:g} dB")
    loss_high, loss_low = losses(high), losses(low)
    through = next_port(DRIVEN, "fwd")
    lines = []
    for index, tone in enumerate(TONES_MHZ):
        lines.append((f"il_{DRIVEN}{through}_f{tone:03d}_db", loss_high[index]))
        lines.append((f"il_{DRIVEN}{through}_f{tone:03d}_low_db", loss_low[index]))
    lines.append(("level_change_db", float(np.max(np.abs(loss_high - loss_low)))))
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        records = []
        for ports, gates in RUNS:
            data = read_ports(os.path.join(folder, ports))
            check_window(read_columns(os.path.join(folder, gates), GATE_COLUMNS), data[-1, 0] - WINDOW_S)
            records.append(data)
        lines = figures(*records)
    except MeasureError as error:
        print(f"tone_level: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
