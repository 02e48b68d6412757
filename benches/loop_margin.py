"""Phase margin of each measured loop at every 0 dB crossing, and the decay of a closed-loop step."""
import argparse
import os
import sys

import numpy as np

from waves import MeasureError, read_columns

MAX_PHASE_STEP_DEG = 45.0
STEP_RESIDUE = 0.05
STEP_RESPONSE_FLOOR_V = 1e-7


def read_loops(path):
    """Frequency and the complex ratios of a wrdata file whose columns come in re_NAME, im_NAME pairs."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 3 or header[0] != "frequency" or len(header) % 2 != 1:
            raise MeasureError(f"{path}: unexpected columns {header}")
        names = []
        for real, imaginary in zip(header[1::2], header[2::2]):
            if not real.startswith("re_") or imaginary != "im_" + real[3:]:
                raise MeasureError(f"{path}: columns {real} and {imaginary} are not one ratio")
            names.append(real[3:])
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable line ({error})")
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not a number")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    return frequency, {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}


def return_ratio(ratio, convention):
    """The return ratio T, whose critical point is -1, from a file in either sign convention ('gain' holds -T)."""
    if convention == "return":
        return ratio
    if convention == "gain":
        return -ratio
    raise MeasureError(f"unknown sign convention {convention}")


def crossings(frequency, ratio, name):
    """Frequency, phase and margin at every 0 dB crossing of one return ratio."""
    magnitude_db = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.ceil((phase[0] - 180) / 360)
    jumps = np.abs(np.diff(phase))
    if jumps.max() > MAX_PHASE_STEP_DEG:
        where = frequency[np.argmax(jumps)]
        raise MeasureError(f"{name}: the phase moves {jumps.max():.0f} deg between two points near "
                           f"{where / 1e6:.4g} MHz, too coarse to follow")
    if magnitude_db[0] >= 0 and abs(phase[0]) > 90:
        raise MeasureError(f"{name}: the return ratio is regenerative at {frequency[0] / 1e6:.4g} MHz "
                           f"({magnitude_db[0]:.1f} dB at {phase[0]:.0f} deg); a latch, or the wrong sign convention")
    if magnitude_db[-1] >= 0:
        raise MeasureError(f"{name}: the loop gain is still {magnitude_db[-1]:.1f} dB at "
                           f"{frequency[-1] / 1e6:.4g} MHz, the end of the sweep")

    found = []
    log_frequency = np.log10(frequency)
    for k in np.flatnonzero((magnitude_db[:-1] >= 0) != (magnitude_db[1:] >= 0)):
        fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        at = 10 ** (log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k]))
        angle = phase[k] + fraction * (phase[k + 1] - phase[k])
        found.append((at, angle, 180 - abs(angle), "down" if magnitude_db[k] >= 0 else "up"))
    if not found:
        raise MeasureError(f"{name}: the loop gain never reaches 0 dB "
                           f"(at most {magnitude_db.max():.1f} dB), so it has no margin to read")
    return found


def step_decay(path):
    """For each mode, the step's largest excursion and the swing left in the last quarter of the record."""
    data = read_columns(path, ["v(kick)", "v(xdut.gate_p)", "v(xdut.gate_n)"])
    time, kick = data[:, 0], data[:, 1]
    above = kick > 0.5
    if above[0] or not above[-1] or np.count_nonzero(np.diff(above.astype(int))) != 1:
        raise MeasureError(f"{path}: the kick is not one rising step")
    first = int(np.argmax(above))
    if first < 2 or time[first] - time[0] > 0.25 * (time[-1] - time[0]):
        raise MeasureError(f"{path}: the step must come after the start and within the first quarter of the record")
    last_quarter = time >= time[-1] - 0.25 * (time[-1] - time[first])

    modes = {"cm": 0.5 * (data[:, 2] + data[:, 3]), "dm": 0.5 * (data[:, 2] - data[:, 3])}
    results = {}
    for mode, wave in modes.items():
        before = wave[:first].mean()
        excursion = np.abs(wave[first:] - before).max()
        if excursion < STEP_RESPONSE_FLOOR_V:
            raise MeasureError(f"{path}: the step moves the {mode} gate voltage by only {excursion:.3g} V")
        results[mode] = (excursion, np.ptp(wave[last_quarter]))
    return results


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--convention", required=True, choices=["return", "gain"])
    parser.add_argument("--step", required=True)
    parser.add_argument("loops", nargs="+")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")

    # margins at every crossing of every loop
    worst = None
    count = 0
    problems = []
    for file_name in arguments.loops:
        frequency, ratios = read_loops(os.path.join(folder, file_name))
        for name, ratio in ratios.items():
            try:
                found = crossings(frequency, return_ratio(ratio, arguments.convention), name)
            except MeasureError as error:
                print(error)
                problems.append(f"{name} has no margin to read")
                continue
            for at, angle, margin, direction in found:
                print(f"{name}: 0 dB {direction} at {at / 1e6:.4g} MHz, phase {angle:+.1f} deg, "
                      f"margin {margin:.2f} deg")
                count += 1
                if worst is None or margin < worst[0]:
                    worst = (margin, at)

    # closed-loop step
    for mode, (excursion, residue) in step_decay(os.path.join(folder, arguments.step)).items():
        print(f"step, {mode}: excursion {excursion * 1e3:.4g} mV, swing in the last quarter {residue * 1e3:.4g} mV")
        if residue > STEP_RESIDUE * excursion:
            print(f"step, {mode}: does not decay (a swing over {STEP_RESIDUE:.0%} of its excursion is left)")
            problems.append(f"the step does not decay in {mode}")
    if problems:
        raise MeasureError(f"no margin printed: {', '.join(problems)}")

    print(f"crossings = {count}")
    print(f"phase_margin_deg = {worst[0]:.3f}")
    print(f"crossover_mhz = {worst[1] / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"loop_margin.py: {error}")
