#!/usr/bin/env python3
"""Input 1 dB compression point from a power-stepped tone (post script of the p1db bench)."""
import os
import sys

import numpy as np

from waves import MeasureError, phasors, read_columns

TONE_HZ = 100e6
STEP_S = 15e-9
SETTLE_S = 5e-9
DATA_FILE = "tone.txt"
COLUMNS = ("v(src1)", "v(out2)")


def available_dbm(emf_peak):
    return 10 * np.log10(np.abs(emf_peak) ** 2 / (8 * 50) / 1e-3)


def sweep(data):
    """Available input power and port 1 to port 2 gain in dB for each power step."""
    time = data[:, 0]
    steps = int(round((time[-1] - time[0]) / STEP_S))
    if steps < 2:
        raise MeasureError(f"{steps} power steps in the record")
    power, gain = [], []
    for index in range(steps):
        start = time[0] + index * STEP_S + SETTLE_S
        emf, wave = phasors(time, data[:, 1:], [TONE_HZ], start, start + STEP_S - SETTLE_S)[0]
        if abs(emf) < 1e-6:
            raise MeasureError(f"step {index} carries no tone")
        power.append(available_dbm(emf))
        gain.append(20 * np.log10(abs(2 * wave / emf)))
    if np.any(np.diff(power) <= 0):
        raise MeasureError("input power does not rise from step to step")
    return np.array(power), np.array(gain)


def compression_point(power, gain):
    """Input power at which the gain first falls 1 dB below that of the lowest step, and whether it was reached."""
    loss = gain[0] - gain
    # A loss of exactly 1 dB can come out of the Fourier sums a few 1e-15 dB short, so it gets a small allowance.
    beyond = np.nonzero(loss >= 1.0 - 1e-9)[0]
    if len(beyond) == 0:
        return power[-1], False
    index = beyond[0]
    fraction = (1.0 - loss[index - 1]) / (loss[index] - loss[index - 1])
    return power[index - 1] + fraction * (power[index] - power[index - 1]), True


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        power, gain = sweep(read_columns(os.path.join(folder, DATA_FILE), COLUMNS))
    except MeasureError as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1
    point, reached = compression_point(power, gain)
    for level, value in zip(power, gain):
        print(f"step {level:6.2f} dBm: gain {value:7.3f} dB")
    if not reached:
        print(f"note: the gain stays within 1 dB up to {point:.2f} dBm, so ip1db_dbm is a lower bound")
    print(f"ip1db_dbm = {point:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
