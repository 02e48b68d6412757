#!/usr/bin/env python3
"""CPU minutes of each bench run, from the 'Total analysis time' lines of the run logs."""
import glob
import os
import re
import sys
from collections import defaultdict

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def run_seconds(path):
    """Sum of the analysis times that one run log reports, or None if it reports none."""
    seconds = None
    with open(path, errors="replace") as handle:
        for line in handle:
            found = ANALYSIS.match(line.strip())
            if found:
                seconds = (seconds or 0.0) + float(found.group(1))
    return seconds


def main(folder):
    logs = sorted(glob.glob(os.path.join(folder, "**", "run.log"), recursive=True))
    if not logs:
        sys.exit(f"cpu_table: no run.log below {folder}")
    table = defaultdict(list)
    missing = []
    for path in logs:
        corner_folder = os.path.basename(os.path.dirname(path))
        bench = os.path.basename(os.path.dirname(os.path.dirname(path)))
        corner = corner_folder.split("_sample_")[0]
        seconds = run_seconds(path)
        if seconds is None:
            missing.append(path)
        else:
            table[(bench, corner)].append(seconds)

    print("| bench | corner | runs | CPU min, each run (largest) | CPU min, all runs |")
    print("|---|---|---|---|---|")
    for (bench, corner), times in sorted(table.items()):
        print(f"| {bench} | {corner} | {len(times)} | {max(times) / 60:.1f} | {sum(times) / 60:.1f} |")
    total = sum(sum(times) for times in table.values())
    print(f"\nall runs: {total / 60:.0f} CPU-minutes")
    for path in missing:
        print(f"not recorded: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
