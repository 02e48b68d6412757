#!/usr/bin/env python3
"""The model over layer capacitance and bond-wire inductance, from finished model bench runs."""
import argparse
import csv
import json
import os
import sys
import tomllib

# The model's matrices are small and run fastest on one BLAS thread, and the cores are shared with
# the simulations.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bench, lptv, switching  # noqa: E402
from model.network import ModelError, Network, Rotation  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "carotor.limits.toml")
LAYER_PF = np.round(np.arange(2.6, 3.61, 0.2), 2)
BOND_NH = np.arange(2.0, 6.01, 1.0)
FIGURES = ("il", "iso", "s11")


class Run:
    """What one model bench run took from the transistors: rotation, network, pulses and G(t)."""

    def __init__(self, folder):
        self.folder = folder
        self.corner = os.path.basename(os.path.normpath(folder))
        path = os.path.join(folder, bench.INPUTS)
        if not os.path.isfile(path):
            raise ModelError(f"{path}: no such file; run the model bench first")
        try:
            with open(path) as handle:
                inputs = json.load(handle)
            rotation = inputs["rotation"]
            self.rotation = Rotation(rotation["rate"], rotation["layers"], tuple(rotation["offsets"]))
            self.network = Network(**inputs["network"], c_bus=inputs["c_bus"], c_layer=inputs["c_layer"])
            rises, falls, self.vdd = np.array(inputs["rises"]), np.array(inputs["falls"]), float(inputs["vdd"])
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{path}: unreadable ({error!r})")
        responses = bench.read_switch_responses(folder, self.vdd)
        self.conductance = switching.schedule(self.rotation, responses, rises, falls, bench.STEPS)

    def network_at(self, layer_scale, bond):
        """The run's network with every layer scaled and the bond wire at its Q."""
        net = self.network
        return Network(r_source=net.r_source, l_bond=bond, r_bond=net.r_bond * bond / net.l_bond,
                       c_pin=net.c_pin, r_bus=net.r_bus, c_bus=net.c_bus, c_layer=net.c_layer * layer_scale,
                       temperature=net.temperature)


def worst_figures(s_matrices, rotation):
    """Worst insertion loss, worst isolation and worst return coefficient (dB) from S at each
    frequency, by name such as il_f210.

    The forward rotation carries each port to the next in the order of the phase map's offsets.
    """
    order = sorted(range(rotation.ports), key=lambda port: rotation.offsets[port])
    after = {port: order[(index + 1) % len(order)] for index, port in enumerate(order)}
    before = {port: order[index - 1] for index, port in enumerate(order)}
    result = {}
    for frequency, s in s_matrices.items():
        s = np.abs(np.asarray(s))
        if s.shape != (rotation.ports, rotation.ports) or not np.all(np.isfinite(s)) or np.any(s <= 0):
            raise ModelError(f"S at {frequency / 1e6:g} MHz is not a {rotation.ports}-port matrix of finite gains")
        tag = f"f{frequency / 1e6:03.0f}"
        result[f"il_{tag}"] = max(-20 * np.log10(s[after[p], p]) for p in order)
        result[f"iso_{tag}"] = min(-20 * np.log10(s[before[p], p]) for p in order)
        result[f"s11_{tag}"] = max(20 * np.log10(s[p, p]) for p in order)
    return result


def read_limits(path, frequencies):
    """The specification's forward limits at each frequency, as (bound, is_max) by figure name."""
    try:
        with open(path, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: unreadable ({error!r})")
    limits = {}
    for frequency in frequencies:
        tag = f"f{frequency / 1e6:03.0f}"
        for figure, row in (("il", f"fwd_il_12_{tag}"), ("iso", f"fwd_iso_13_{tag}"), ("s11", f"fwd_s11_{tag}")):
            if row not in rows or ("max" in rows[row]) == ("min" in rows[row]):
                raise ModelError(f"{path}: no single bound on {row}")
            limits[f"{figure}_{tag}"] = (rows[row].get("max", rows[row].get("min")), "max" in rows[row])
    return limits


def margins(values, limits):
    """Least distance inside the limits for each figure over its frequencies, and over all of them,
    negative where one is missed."""
    found = {}
    for name, (bound, is_max) in limits.items():
        figure = name.split("_")[0]
        distance = bound - values[name] if is_max else values[name] - bound
        found[figure] = min(found.get(figure, np.inf), distance)
    found["least"] = min(found.values())
    return {f"{key}_margin_db": value for key, value in found.items()}


def sweep(runs, layer_pf, bond_nh, frequencies, limits):
    """One row for every corner, layer capacitance and bond wire.

    The layer axis is the layer node at tt, so every run's layers are scaled by the swept value
    over the tt run's mean layer; a corner keeps its own ratio to tt.
    """
    typical = [run for run in runs if run.corner == "tt"]
    if len(typical) != 1:
        raise ModelError("the sweep needs exactly one run at tt, which sets the layer axis")
    typical_layer = float(np.mean(typical[0].network.c_layer))
    rows = []
    for run in runs:
        for layer in layer_pf:
            for bond in bond_nh:
                network = run.network_at(layer * 1e-12 / typical_layer, bond * 1e-9)
                system = lptv.discretise(network, run.rotation, run.conductance)
                values = worst_figures({f: lptv.s_parameters(system, f) for f in frequencies}, run.rotation)
                rows.append({"corner": run.corner, "layer_pf": float(layer), "bond_nh": float(bond), **values,
                             **margins(values, limits)})
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        out = csv.DictWriter(handle, fieldnames=list(rows[0]))
        out.writeheader()
        for row in rows:
            out.writerow({key: value if isinstance(value, str) else f"{value:.3f}" for key, value in row.items()})


def least_margins(rows, key):
    """Least of one margin over the corners at each (layer, bond wire) point."""
    points = {}
    for row in rows:
        point = (row["layer_pf"], row["bond_nh"])
        points[point] = min(points.get(point, np.inf), row[key])
    return points


def table(rows, frequencies):
    """Every row, then each point's least margins over the corners and the points that balance them.

    The layers and the bond wire trade isolation against return, so the balance is taken on those
    two, and on all three figures apart.
    """
    tags = [f"f{frequency / 1e6:03.0f}" for frequency in frequencies]
    names = [f"{figure}_{tag}" for figure in FIGURES for tag in tags]
    lines = ["corner   C pF  L nH  " + "  ".join(f"{name:>8}" for name in names) + "  margin"]
    for row in rows:
        lines.append(f"{row['corner']:<7} {row['layer_pf']:5.2f} {row['bond_nh']:5.1f}  "
                     + "  ".join(f"{row[name]:8.2f}" for name in names) + f"  {row['least_margin_db']:6.2f}")

    corners = ", ".join(sorted({row["corner"] for row in rows}))
    least = {figure: least_margins(rows, f"{figure}_margin_db") for figure in FIGURES + ("least",)}
    trade = {point: min(least["iso"][point], least["s11"][point]) for point in least["least"]}
    lines += ["", f"least margin over {corners} (dB)", " C pF  L nH      il     iso     s11     all"]
    for point in sorted(trade):
        lines.append(f"{point[0]:5.2f} {point[1]:5.1f}  " + "  ".join(
            f"{least[figure][point]:6.2f}" for figure in FIGURES + ("least",)))
    for label, points in (("isolation and return", trade), ("all three figures", least["least"])):
        best = max(points, key=points.get)
        lines.append(f"largest least margin of {label}: {points[best]:.2f} dB at {best[0]:.2f} pF and "
                     f"{best[1]:.1f} nH")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="model bench run folders, .../spec/model/CORNER, one at tt")
    parser.add_argument("--csv", required=True, help="table to write")
    arguments = parser.parse_args(argv)
    try:
        runs = [Run(folder) for folder in arguments.runs]
        limits = read_limits(LIMITS, bench.REPORTED)
        rows = sweep(runs, LAYER_PF, BOND_NH, bench.REPORTED, limits)
    except ModelError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    write_csv(arguments.csv, rows)
    print(table(rows, bench.REPORTED))
    return 0


if __name__ == "__main__":
    sys.exit(main())
