"""Mode-change figures from the mode bench's gates.txt, control.txt and ports.txt in the run folder."""
import os
import sys

import numpy as np

from gaps import LAYERS, NAMES, PORTS, crossings, pair_overlaps
from waves import MeasureError, phasors, read_columns

SLOT_S = 312.5e-12

# the bench's sequence, seconds
RUNNING_FORWARD = (6.5e-9, 12e-9)
TURNED_RUNNING = (21.5e-9, 26e-9)
BACK_FORWARD = (39e-9, 44.5e-9)
STOPPED_STANDBY = (48e-9, 70e-9)
STANDBY_WINDOW = (50e-9, 70e-9)
STANDBY_TONE_HZ = 200e6


def overlap_total(time, waves):
    """Total time that any two gates sharing a port node or a layer node are both above 0.3 V."""
    return sum(pair_overlaps(time, waves))


def pulse_midpoints(time, wave, level, span):
    """Midpoints of the pulses that rise and fall through level inside span."""
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    middles = []
    for rise in rises[(rises >= span[0]) & (rises < span[1])]:
        later = falls[falls > rise]
        if later.size and later[0] < span[1]:
            middles.append(0.5 * (rise + later[0]))
    return middles


def slot_of_g2_0(time, waves, level, span):
    """Slots from a pulse of G1_0 to the next pulse of G2_0, both inside span."""
    first = pulse_midpoints(time, waves[(1, 0)], level, span)
    second = pulse_midpoints(time, waves[(2, 0)], level, span)
    for start in first:
        after = [middle for middle in second if middle > start]
        if after:
            return int(np.floor((after[0] - start) / SLOT_S + 0.5))
    raise MeasureError(f"no pulse of G1_0 followed by one of G2_0 between {span[0] * 1e9:g} and {span[1] * 1e9:g} ns")


def select_changes_while_running(time, run, select, level):
    """Edges of the rotation select at which the enable is above level."""
    edges = np.concatenate([crossings(time, select, level, True), crossings(time, select, level, False)])
    return int(sum(np.interp(edge, time, run) > level for edge in edges))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    gates = read_columns(os.path.join(folder, "gates.txt"), NAMES)
    control = read_columns(os.path.join(folder, "control.txt"), ["v(xdut.run)", "v(xdut.dir_sel)"])
    ports = read_columns(os.path.join(folder, "ports.txt"), ["v(src1)", "v(out1)", "v(out2)", "v(out3)"])
    time = gates[:, 0]
    waves = {(port, layer): gates[:, 1 + 8 * (port - 1) + layer] for port in PORTS for layer in LAYERS}
    supply = np.max(gates[:, 1:])
    if supply < 0.6:
        raise MeasureError(f"no gate rises above {supply:.3f} V")
    half = supply / 2

    lines = [
        ("overlap_ps", overlap_total(time, waves) * 1e12),
        ("fwd_slot", slot_of_g2_0(time, waves, half, RUNNING_FORWARD)),
        ("turned_slot", slot_of_g2_0(time, waves, half, TURNED_RUNNING)),
        ("back_slot", slot_of_g2_0(time, waves, half, BACK_FORWARD)),
        ("select_changes_running", select_changes_while_running(control[:, 0], control[:, 1], control[:, 2], half)),
    ]
    stopped = (time >= STOPPED_STANDBY[0]) & (time <= STOPPED_STANDBY[1])
    if not stopped.any():
        raise MeasureError("the record ends before the stopped standby")
    lines.append(("gates_on_stopped", int(sum(np.max(wave[stopped]) > 0.3 for wave in waves.values()))))

    source = phasors(ports[:, 0], ports[:, 1:2], [STANDBY_TONE_HZ], *STANDBY_WINDOW)[0, 0]
    outputs = phasors(ports[:, 0], ports[:, 2:], [STANDBY_TONE_HZ], *STANDBY_WINDOW)[0]
    if abs(source) < 0.3:
        raise MeasureError(f"the standby tone is {abs(source):.3f} V, not 0.632 V")
    lines.append(("standby_s11_db", 20 * np.log10(abs((2 * outputs[0] - source) / source))))
    lines.append(("standby_s21_db", 20 * np.log10(abs(2 * outputs[1] / source))))
    lines.append(("standby_s31_db", 20 * np.log10(abs(2 * outputs[2] / source))))

    for name, value in lines:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"mode.py: {error}")
