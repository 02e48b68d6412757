"""Reading ngspice wrdata files and taking tone phasors, shared by the post scripts."""
import os

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["time", *names]:
            raise MeasureError(f"{path}: unexpected columns {header}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable line ({error})")
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not a number")
    return data


def phasors(time, signals, tones_hz, start, stop):
    """Complex peak amplitude of each tone over [start, stop), by direct Fourier sum on a uniform grid."""
    step = np.diff(time)
    if np.ptp(step) > 1e-3 * step.mean():
        raise MeasureError("time steps are not uniform")
    if start < time[0] - 0.5 * step.mean() or stop > time[-1] + 0.5 * step.mean():
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    first = int(round((start - time[0]) / step.mean()))
    count = int(round((stop - start) / step.mean()))
    time = time[first:first + count]
    signals = signals[first:first + count]
    basis = np.exp(-2j * np.pi * np.outer(tones_hz, time))
    return 2.0 / count * basis @ signals
