#!/usr/bin/env python3
"""Insertion loss 1 to 2 at 210 MHz of the drawn core (post script of core_sp)."""
import os
import sys

import numpy as np

from waves import MeasureError, phasors, read_columns

TONE_HZ = 210e6
WINDOW_S = 100e-9
DATA_FILE = "core_ports.txt"
COLUMNS = ("v(src1)", "v(out2)")


def insertion_loss_db(data):
    """-20 log |S21|, with S21 = 2 V2 / E at the outer end of the bond wire."""
    time = data[:, 0]
    amplitude = phasors(time, data[:, 1:], np.array([TONE_HZ]), time[-1] - WINDOW_S, time[-1])[0]
    emf, through = amplitude
    if abs(emf) < 1e-6:
        raise MeasureError("port 1 carries no tone")
    if abs(through) == 0:
        raise MeasureError("port 2 carries no signal")
    return -20 * np.log10(abs(2 * through / emf))


def main(argv):
    if len(argv) != 1:
        print("usage: core_sp.py", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        data = read_columns(os.path.join(folder, DATA_FILE), COLUMNS)
        loss = insertion_loss_db(data)
    except MeasureError as error:
        print(f"core_sp: {error}", file=sys.stderr)
        return 1
    print(f"il_12_f210_db = {loss:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
