"""Supply power, ripple and rotation of each run of the power bench, over windows found in the run."""
import os
import sys

import numpy as np

from gaps import crossings
from waves import MeasureError, read_columns

GATE_LEVEL_V = 0.3
SETTLE_S = 10e-9
REVOLUTIONS = 2
GATES = [f"v(xdut.g1_{layer})" for layer in range(8)]
COLUMNS = ["v(supply)", "i(vsupply)", "v(vdd)", "v(xdut.run)", *GATES, "v(xdut.g2_0)"]


def running_stretches(time, run, level):
    """(rise, fall) of each stretch in which RUN is above level; a run still high at the end closes there."""
    rises = list(crossings(time, run, level, True))
    falls = list(crossings(time, run, level, False))
    if run[0] > level:
        raise MeasureError("RUN is high at the start of the record")
    stretches = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        stretches.append((rise, later[0] if later else time[-1]))
    return stretches


def first_gate_pulse(time, gates, after):
    """Earliest rise of any of port 1's gates through GATE_LEVEL_V after the given time."""
    rises = [edge for wave in gates.T for edge in crossings(time, wave, GATE_LEVEL_V, True) if edge > after]
    if not rises:
        raise MeasureError(f"no gate pulse after {after * 1e9:.2f} ns")
    return min(rises)


def pulse_midpoints(time, wave, level):
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    middles = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            middles.append(0.5 * (rise + later[0]))
    return np.array(middles)


def window(time, g1_0, first_pulse, stop, level, name):
    """Whole revolutions from the first G1_0 pulse at least SETTLE_S after the first gate pulse."""
    middles = pulse_midpoints(time, g1_0, level)
    start = middles[middles >= first_pulse + SETTLE_S]
    if start.size < REVOLUTIONS + 1 or start[REVOLUTIONS] > stop:
        raise MeasureError(f"{name}: the run stops at {stop * 1e9:.2f} ns, before {REVOLUTIONS} whole revolutions "
                           f"from {SETTLE_S * 1e9:.0f} ns after its first gate pulse at {first_pulse * 1e9:.2f} ns")
    return start[0], start[REVOLUTIONS]


def average(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule, with the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points) / (stop - start)


def slot_of_g2_0(time, g1_0, g2_0, level, start, stop):
    """Slots from the first G1_0 pulse in the window to the next G2_0 pulse, a slot being an eighth of a revolution."""
    first = pulse_midpoints(time, g1_0, level)
    first = first[(first >= start) & (first <= stop)]
    second = pulse_midpoints(time, g2_0, level)
    second = second[second > first[0]] if first.size else second[:0]
    if first.size < 2 or second.size == 0:
        raise MeasureError("no G1_0 pulse followed by a G2_0 pulse in the window")
    slot = (first[1] - first[0]) / 8
    return int(np.floor((second[0] - first[0]) / slot + 0.5))


def measure(data):
    time = data[:, 0]
    supply, current, vdd, run = (data[:, 1 + k] for k in range(4))
    gates = data[:, 5:13]
    g1_0, g2_0 = data[:, 5], data[:, 13]
    half = 0.5 * supply.max()
    stretches = running_stretches(time, run, half)
    if len(stretches) != 2:
        raise MeasureError(f"RUN rises {len(stretches)} times, once forward and once reversed expected")

    figures = []
    for name, (rise, fall) in zip(("fwd", "rev"), stretches):
        first = first_gate_pulse(time, gates, rise)
        start, stop = window(time, g1_0, first, fall, half, name)
        power = -average(time, supply * current, start, stop)
        inside = (time >= start) & (time <= stop)
        figures += [(f"{name}_first_pulse_ns", first * 1e9), (f"{name}_window_start_ns", start * 1e9),
                    (f"{name}_window_stop_ns", stop * 1e9), (f"{name}_mw", power * 1e3),
                    ("ripple_mv", np.ptp(vdd[inside]) * 1e3),
                    (f"{name}_slot", slot_of_g2_0(time, g1_0, g2_0, half, start, stop))]
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    for name, value in measure(read_columns(os.path.join(folder, "power.txt"), COLUMNS)):
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"power.py: {error}")
