"""Spread of the gap over mismatch samples, from the post logs of one `signoff sim --samples` run."""
import glob
import os
import re
import sys

import numpy as np

LINE = re.compile(r"^(gap_\w+_ps) = (-?[0-9.]+(?:e[-+]?\d+)?)$")


class SpreadError(Exception):
    pass


def read_samples(folder, prefix):
    """Per sample, the boundary gaps printed as PREFIX_K_ps, in boundary order."""
    logs = sorted(glob.glob(os.path.join(folder, "**", "*_sample_*", "post.log"), recursive=True))
    if not logs:
        raise SpreadError(f"{folder}: no sample post logs")
    pattern = re.compile(rf"^{prefix}_(\d)_ps$")
    samples = []
    for log in logs:
        gaps = {}
        with open(log) as handle:
            for line in handle:
                match = LINE.match(line.strip())
                if match and pattern.match(match.group(1)):
                    gaps[int(pattern.match(match.group(1)).group(1))] = float(match.group(2))
        if sorted(gaps) != list(range(8)):
            raise SpreadError(f"{log}: {len(gaps)} of the 8 boundaries of {prefix}")
        samples.append([gaps[k] for k in range(8)])
    return np.array(samples)


def summary(gaps):
    """Mean, mismatch sigma (each boundary about its own mean) and least gap."""
    if gaps.shape[0] < 2:
        raise SpreadError("one sample gives no spread")
    centred = gaps - gaps.mean(axis=0)
    sigma = np.sqrt((centred ** 2).sum() / (gaps.size - gaps.shape[1]))
    return gaps.mean(), sigma, gaps.min()


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: spread.py FOLDER [PREFIX]", file=sys.stderr)
        return 2
    prefix = argv[2] if len(argv) == 3 else "gap"
    try:
        gaps = read_samples(argv[1], prefix)
        mean, sigma, least = summary(gaps)
    except SpreadError as error:
        print(f"spread.py: {error}", file=sys.stderr)
        return 1
    print(f"samples = {gaps.shape[0]}")
    print(f"gap_mean_ps = {mean:.3f}")
    print(f"gap_sigma_ps = {sigma:.3f}")
    print(f"gap_least_ps = {least:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
