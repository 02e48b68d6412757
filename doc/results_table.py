#!/usr/bin/env python3
"""Prints the results table of the README (Markdown) or the datasheet (--rst) from a sign-off run's
spec/values.csv (generator of both tables).
Usage: results_table.py [--rst] VALUES [CORE_VALUES]
"""
import csv
import os
import sys
from collections import defaultdict

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "sf_cold", "ff_hot")
TONES = ("f030", "f210", "f390")

# Benches of the whole circuit simulate the extracted core with the other blocks as schematics.
WHOLE = "extracted core"
ALONE = "schematic"

# table line, rows of the limits file it takes the worst of, worst is the larger value, limit, bench
LINES = [
    ("insertion loss, worst path, 30 / 210 / 390 MHz (dB)", ["fwd_il_12_{t}", "fwd_il_23_{t}", "fwd_il_31_{t}"], True, 5.0, "sp_fwd_p1..p3"),
    ("isolation, worst path, 30 / 210 / 390 MHz (dB)", ["fwd_iso_13_{t}", "fwd_iso_21_{t}", "fwd_iso_32_{t}"], False, 15.0, "sp_fwd_p1..p3"),
    ("return coefficient, worst port, 30 / 210 / 390 MHz (dB)", ["fwd_s11_{t}", "fwd_s22_{t}", "fwd_s33_{t}"], True, -10.0, "sp_fwd_p1..p3"),
    ("reversed: insertion loss, worst path (dB)", ["rev_il_13_{t}", "rev_il_32_{t}", "rev_il_21_{t}"], True, 5.0, "sp_rev_p1..p3"),
    ("reversed: isolation, worst path (dB)", ["rev_iso_12_{t}", "rev_iso_23_{t}", "rev_iso_31_{t}"], False, 15.0, "sp_rev_p1..p3"),
    ("reversed: return coefficient, worst port (dB)", ["rev_s11_{t}", "rev_s22_{t}", "rev_s33_{t}"], True, -10.0, "sp_rev_p1..p3"),
]
SINGLE = [
    ("\\|S21\\| over \\|S31\\| at 210 MHz (dB)", "function", False, 10.0, "sp_fwd_p1"),
    ("least gap at the gates, 8 mismatch samples (ps)", "gap", False, 15.0, "gap_fwd"),
    ("overlap at the gates, 8 mismatch samples (ps)", "overlap", True, 0.0, "gap_fwd"),
    ("reversed: least gap, 8 mismatch samples (ps)", "rev_gap", False, 15.0, "gap_rev"),
    ("reversed: overlap, 8 mismatch samples (ps)", "rev_overlap", True, 0.0, "gap_rev"),
    ("change of loss 1 to 2 with tones 10 dB lower (dB)", "tone_level", True, 0.03, "tone_level"),
    ("supply power, forward (mW)", "power", True, 20.0, "power"),
    ("supply power, reversed (mW)", "rev_power", True, 20.0, "power"),
    ("start-up, worst of nine runs (ns)", "startup", True, 200.0, "startup"),
    ("loop phase margin of the input inverters (deg)", "clkbuf_phase_margin", False, 45.0, "stability"),
    ("input P1dB, port 1 to 2, stretch (dBm)", "p1db", False, 0.0, "p1db"),
    ("supply ripple after start-up, peak to peak (mV)", "supply_ripple", True, 30.0, "power"),
    ("model against transistors, \\|S21\\| at 210 MHz (dB)", "model_s21", True, 0.5, "model"),
    ("noise figure estimate less insertion loss, 2 to 3, stretch (dB)", "nf_23", True, 1.0, "model"),
    ("switches on together on a port or layer, mode changes (ps)", "mode_overlap", True, 0.0, "mode"),
    ("control logic: testbench failures", "logic_failures", True, 0.0, "logic"),
    ("control logic: unknown outputs after reset", "logic_unknown", True, 0.0, "logic"),
    ("control logic: setup / hold slack, slow corner (ns)", ("flow_setup_slow", "flow_hold_slow"), False, 0.0, "flow"),
    ("control logic: setup / hold slack, fast corner (ns)", ("flow_setup_fast", "flow_hold_fast"), False, 0.0, "flow"),
    ("control logic: routing violations", "flow_violations", True, 0.0, "flow"),
]
# rows of the drawn core's own configuration
CORE = [
    ("drawn core alone: insertion loss 1 to 2 at 210 MHz (dB)", "core_il_12_f210", True, 5.0, "core_sp"),
]
VIEWS = {"stability": ALONE, "model": "model and extracted core", "logic": "RTL (Icarus)",
         "flow": "routed logic (OpenSTA)"}


def read_values(path):
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            if corner not in CORNERS:
                raise SystemExit(f"results_table: unknown corner in {record['where']!r}")
            values[record["row"]][corner].append(float(record["value"]))
    return values


def worst(numbers, larger):
    return max(numbers) if larger else min(numbers)


def cell(numbers, larger, limit):
    """The worst value, marked as a miss where it breaks the limit; empty where the row has no value."""
    if not numbers:
        return ""
    value = worst(numbers, larger)
    missed = value > limit if larger else value < limit
    # limits under 0.1 get a third decimal, as a 0.03 dB bar would otherwise round onto itself
    text = f"{value:.3f}" if 0 < abs(limit) < 0.1 else f"{value:.2f}"
    if missed and float(text) == limit:
        text = f"{value:.3f}"
    return f"**{text} miss**" if missed else text


def limit_text(larger, limit):
    return f"at most {limit:g}" if larger else f"at least {limit:g}"


def markdown(lines):
    print("| " + " | ".join(HEADER) + " |")
    print("|" + "---|" * len(HEADER))
    for line in lines:
        print("| " + " | ".join(line) + " |")


def restructured(lines):
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for line in [HEADER] + lines:
        print("   * - " + (line[0] or ".."))
        for text in line[1:]:
            print("     - " + (text or ".."))


HEADER = ["figure", "limit", *CORNERS, "bench", "view"]


def main(path, core_path=None, rst=False):
    values = read_values(path)
    lines = []
    for title, rows, larger, limit, bench in LINES:
        cells = []
        for corner in CORNERS:
            tones = [cell([v for row in rows for v in values[row.format(t=tone)][corner]], larger, limit) for tone in TONES]
            cells.append(" / ".join(tones) if any(tones) else "")
        lines.append([title, limit_text(larger, limit), *cells, bench, WHOLE])
    singles = [(line, values) for line in SINGLE]
    if core_path:
        core_values = read_values(core_path)
        singles += [(line, core_values) for line in CORE]
    for (title, rows, larger, limit, bench), table in singles:
        rows = rows if isinstance(rows, tuple) else (rows,)
        cells = []
        for corner in CORNERS:
            parts = [cell(table[row][corner], larger, limit) for row in rows]
            cells.append(" / ".join(parts) if any(parts) else "")
        lines.append([title, limit_text(larger, limit), *cells, bench, VIEWS.get(bench, WHOLE)])
    (restructured if rst else markdown)(lines)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    rst = "--rst" in arguments
    arguments = [argument for argument in arguments if argument != "--rst"]
    default = os.path.join("build", "signoff", "carotor", "spec", "values.csv")
    main(arguments[0] if arguments else default, arguments[1] if len(arguments) > 1 else None, rst)
