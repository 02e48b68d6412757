"""Spread of the slot gaps over the mismatch samples of one nonoverlap_tb run (make gap_sigma).

Reads every sample's run.log of one corner under the run folder (gap_sigma.py FOLDER CORNER), takes
each boundary's gate gap in each rotation (gap_fwd_b<k>_ps and gap_rev_b<k>_ps, printed by the deck)
as one draw, and prints their count, mean, sigma and least value, and the nominal gap that 15 ps plus
3.6 sigma calls for.
"""
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from waves import MeasureError  # noqa: E402

PATTERN = re.compile(r"^gap_(fwd|rev)_b([0-7])_ps\s*=\s*([-+0-9.eE]+)$")


def draws(folder, corner):
    """Gaps of every boundary and rotation in every sample folder of the corner, in ps."""
    logs = sorted(glob.glob(os.path.join(folder, "**", f"{corner}_sample_*", "run.log"), recursive=True))
    if not logs:
        raise MeasureError(f"{folder}: no run.log of a sample at {corner}")
    values = []
    for log in logs:
        text = open(log).read()
        if "failed" in text.lower():
            raise MeasureError(f"{log}: the simulation or a measurement failed")
        found = [float(match.group(3)) for line in text.splitlines()
                 if (match := PATTERN.match(line.strip()))]
        if len(found) != 16:
            raise MeasureError(f"{log}: {len(found)} boundary gaps in place of 16")
        values += found
    return len(logs), np.array(values)


def main():
    if len(sys.argv) != 3:
        raise MeasureError("usage: gap_sigma.py RUN_FOLDER CORNER")
    samples, values = draws(sys.argv[1], sys.argv[2])
    sigma = float(np.std(values, ddof=1))
    print(f"samples = {samples}")
    print(f"gaps = {values.size}")
    print(f"gap_mean_ps = {values.mean():.3f}")
    print(f"gap_sigma_ps = {sigma:.3f}")
    print(f"gap_least_ps = {values.min():.3f}")
    print(f"nominal_needed_ps = {15 + 3.6 * sigma:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"gap_sigma.py: {error}")
