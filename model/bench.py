#!/usr/bin/env python3
"""Command bench of the core model: transistor reference, switch runs, model and noise estimate."""
import csv
import json
import os
import re
import resource
import subprocess
import sys

# The model's matrices are small and run fastest on one BLAS thread, and the cores are shared with
# the simulations.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import lptv, spice, switching, waves  # noqa: E402
from model.network import ModelError, Network, Rotation  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
CAROTOR = os.path.join(ROOT, "circuit", "carotor.sp")
PACKAGE = os.path.join(ROOT, "benches", "package.inc")
TONE = 210e6
GATE_LEVEL = 0.3
STEPS = 1000
SWEEP = np.arange(10e6, 800e6 + 1, 10e6)
IMAGE_LIMIT = 1.6e9
REPORTED = (30e6, 210e6, 390e6)
NOISE_FACTOR = 1.5
INPUTS = "model_inputs.json"

# 3.2 GHz divided by eight, and the phase map that circuit/carotor.sp wires
ROTATION = Rotation(rate=3.2e9 / 8, layers=8, offsets=(0, 3, 6))


def run_deck(name, folder, values, decks=DECKS):
    """Fill a deck's $NAMES, run ngspice on it in folder and return the log's path."""
    text = spice.read_text(os.path.join(decks, name + ".sp"))
    for key, replacement in values.items():
        text = text.replace("$" + key, replacement)
    left = re.findall(r"\$[A-Z_]+\d*", text)
    if left:
        raise ModelError(f"{name}.sp: nothing to fill {sorted(set(left))}")
    deck = os.path.join(folder, f"model_{name}.sp")
    log = os.path.join(folder, f"model_{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=open(log, "w"),
                            stderr=subprocess.STDOUT)
    content = spice.read_text(log)
    if result.returncode != 0 or re.search(r"^\s*error\b|fatal|aborted|simulation interrupted",
                                           content, re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"{name}.sp: ngspice failed, see {log}")
    return log


def thermal_check(label, resistance, density, temperature):
    """A device's current noise against 4kT/R; the noise estimate needs both to agree."""
    expected = 4 * lptv.BOLTZMANN * temperature / resistance
    ratio = density / expected
    if not 1 / NOISE_FACTOR <= ratio <= NOISE_FACTOR:
        raise ModelError(f"{label}: {density:.3e} A^2/Hz is {ratio:.2f} times 4kT/R "
                         f"({resistance:.4g} ohm), outside a factor of {NOISE_FACTOR}")
    return ratio


SWITCH_G_COLUMNS = ["v(pulse)", "v(g1p)", "v(g2p)", "v(g3p)", "i(vpos1)", "i(vneg1)",
                    "i(vpos2)", "i(vneg2)", "i(vpos3)", "i(vneg3)"]


def row_responses(data, vdd, spans):
    """G(t) of each row's switch from its pair of probe currents, and the input's VDD/2 crossings.

    spans[row] is the voltage of that row's positive probe less its negative one.
    """
    time = data[:, 0]
    rise = waves.crossings(time, data[:, 1], vdd / 2, True)
    fall = waves.crossings(time, data[:, 1], vdd / 2, False)
    if rise.size != 1 or fall.size != 1:
        raise ModelError("switch_g: the input is not one pulse")
    responses = []
    for row, span in enumerate(spans):
        positive, negative = data[:, 5 + 2 * row], data[:, 6 + 2 * row]
        # i(v) runs into the source's positive node, so the switch's current is its negative
        conductance = -(positive - negative) / span
        responses.append(switching.PulseResponse(time, conductance, rise[0], fall[0]))
    return responses


def read_switch_responses(folder, vdd):
    """Each row's G(t) from a finished switch_g run in folder, with the probe voltages of its deck."""
    deck = os.path.join(folder, "model_switch_g.sp")
    rows = sum(name.startswith("i(vpos") for name in SWITCH_G_COLUMNS)
    spans = []
    for row in range(1, rows + 1):
        span = spice.element(deck, f"Vpos{row}")[0] - spice.element(deck, f"Vneg{row}")[0]
        if span <= 0:
            raise ModelError(f"{deck}: probe pair of row {row} spans {span} V")
        spans.append(span)
    data = spice.columns(os.path.join(folder, "switch_g.txt"), SWITCH_G_COLUMNS)
    return row_responses(data, vdd, spans)


def switch_responses(folder, values, vdd, decks=DECKS):
    """Run the driver and switch deck and read each row's G(t)."""
    run_deck("switch_g", folder, values, decks)
    return read_switch_responses(folder, vdd)


def model_network(folder, values, temperature_c, rotation):
    """Package and pad from package.inc and carotor.sp, node capacitances from the core run."""
    ports, layers = rotation.ports, rotation.layers
    capacitance = spice.printed(run_deck("core_cap", folder, values),
                                [f"bus{port + 1}_pf" for port in range(ports)]
                                + [f"layer{layer}_pf" for layer in range(layers)])
    return Network(
        r_source=spice.element(PACKAGE, "Rterm1")[0],
        l_bond=spice.element(PACKAGE, "Lbond1")[0],
        r_bond=spice.element(PACKAGE, "Rbond1")[0],
        c_pin=spice.element(CAROTOR, "Cw_pad1")[0],
        r_bus=spice.resistance(CAROTOR, "Rw_p1", temperature_c),
        c_bus=[capacitance[f"bus{port + 1}_pf"] * 1e-12 for port in range(ports)],
        c_layer=[capacitance[f"layer{layer}_pf"] * 1e-12 for layer in range(layers)],
        temperature=temperature_c + 273.15,
    )


def write_inputs(path, rotation, network, rises, falls, vdd):
    """What the model took from the runs, so that it can be run again on other element values."""
    inputs = {
        "rotation": {"rate": rotation.rate, "layers": rotation.layers, "offsets": list(rotation.offsets)},
        "network": {name: getattr(network, name) for name in ("r_source", "l_bond", "r_bond", "c_pin", "r_bus",
                                                              "temperature")},
        "c_bus": network.c_bus.tolist(),
        "c_layer": network.c_layer.tolist(),
        "rises": list(map(float, rises)),
        "falls": list(map(float, falls)),
        "vdd": vdd,
    }
    with open(path, "w") as handle:
        json.dump(inputs, handle, indent=1)


def write_sparameters(path, system):
    ports = system.network.ports
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        names = [f"s{q + 1}{p + 1}" for p in range(ports) for q in range(ports)]
        out.writerow(["f_mhz"] + [f"{name}_db" for name in names] + [f"{name}_deg" for name in names])
        for frequency in SWEEP:
            s = lptv.s_parameters(system, frequency)
            flat = [s[q, p] for p in range(ports) for q in range(ports)]
            out.writerow([f"{frequency / 1e6:.0f}"]
                         + [f"{20 * np.log10(abs(v)):.4f}" for v in flat]
                         + [f"{np.degrees(np.angle(v)):.2f}" for v in flat])


def write_images(path, system):
    """Conversion from port 1 at f into every port at f + k fs, up to IMAGE_LIMIT."""
    fs = system.rotation.rate
    orders = list(range(-int(IMAGE_LIMIT / fs) - 2, int(IMAGE_LIMIT / fs) + 3))
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["f_in_mhz", "k", "f_out_mhz", "port", "conversion_db"])
        for frequency in SWEEP:
            waves_out = lptv.conversions(system, frequency, orders)
            for index, order in enumerate(orders):
                image = frequency + order * fs
                if order == 0 or abs(image) > IMAGE_LIMIT or abs(image) < 1.0:
                    continue
                for port in range(system.network.ports):
                    level = abs(waves_out[index, port, 0])
                    out.writerow([f"{frequency / 1e6:.0f}", order, f"{abs(image) / 1e6:.0f}", port + 1,
                                  f"{20 * np.log10(max(level, 1e-30)):.2f}"])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not (folder and header and netlist):
            raise ModelError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
        switch = spice.switch_parameters(netlist)
        # The top level names the control logic's library by $ROOT, which only signoff's own decks fill.
        top_level = os.path.join(folder, "model_carotor.sp")
        with open(top_level, "w") as handle:
            handle.write(spice.read_text(CAROTOR).replace("$ROOT", ROOT))
        values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "ROOT": ROOT, "TOP_LEVEL": top_level,
                  "SWITCH": switch, "VDD": f"{vdd:g}"}
        lines = []

        # noise of a closed switch, a poly resistor and a driver
        noise = spice.printed(run_deck("noise", folder, values),
                              ["switch_r", "switch_in2", "poly_r", "poly_in2", "driver_low_vn2",
                               "driver_high_vn2", "gate_drain_pf", "gate_source_pf"])
        kelvin = temperature_c + 273.15
        lines.append(("switch_noise_ratio", thermal_check("closed switch", noise["switch_r"],
                                                          noise["switch_in2"], kelvin)))
        lines.append(("poly_noise_ratio", thermal_check("rppd", noise["poly_r"], noise["poly_in2"], kelvin)))

        rotation = ROTATION
        network = model_network(folder, values, temperature_c, rotation)

        # transistor reference
        run_deck("reference", folder, values)
        gates = spice.columns(os.path.join(folder, "reference_gates.txt"),
                              [f"v(xdut.g1_{layer})" for layer in range(rotation.layers)])
        first, start = waves.window(gates[:, 0], gates[:, 1:].T, GATE_LEVEL)
        ports = spice.columns(os.path.join(folder, "reference_ports.txt"),
                              ["v(src1)", "v(out1)", "v(out2)", "v(out3)"])
        if abs(ports[-1, 0] - gates[-1, 0]) > 1e-12:
            raise ModelError("reference records end at different times")
        emf, _, out2, _ = waves.tone_phasors(ports[:, 0], ports[:, 1:], TONE, start, rotation.rate)
        transistor_s21 = 2 * out2 / emf
        pulses = spice.columns(os.path.join(folder, "reference_pulses.txt"),
                               [f"v(xdut.pulse{pulse})" for pulse in range(rotation.layers)])
        rises, falls, edge_rise, edge_fall = waves.pulse_timing(pulses[:, 0], pulses[:, 1:].T, vdd, start,
                                                                rotation)
        width = float(np.mean((falls - rises) % rotation.period))

        # driver and switch of each row over one pulse of the same shape
        line_values = {}
        for port in range(rotation.ports):
            line_values[f"RLINE{port + 1}"] = f"{spice.resistance(CAROTOR, f'Rw_g{port + 1}_0', temperature_c):.6g}"
            line_values[f"CLINE{port + 1}"] = f"{max(spice.wiring_capacitance(netlist, f'G{port + 1}_0'), 1e-18):.6g}"
        pulse_values = {"EDGE_RISE": f"{edge_rise:.6g}", "EDGE_FALL": f"{edge_fall:.6g}",
                        "WIDTH": f"{width:.6g}"}
        responses = switch_responses(folder, {**values, **line_values, **pulse_values}, vdd)
        on_conductance = [response.closed(width) for response in responses]

        # model
        write_inputs(os.path.join(folder, INPUTS), rotation, network, rises, falls, vdd)
        system = lptv.discretise(network, rotation, switching.schedule(rotation, responses, rises, falls, STEPS))
        model_s = {frequency: lptv.s_parameters(system, frequency) for frequency in REPORTED}
        write_sparameters(os.path.join(folder, "model_sparameters.csv"), system)
        write_images(os.path.join(folder, "model_images.csv"), system)

        # noise figure estimate, port 2 to port 3
        sources = lptv.noise_sources(system, noise["switch_in2"] * noise["switch_r"],
                                     max(noise["driver_low_vn2"], noise["driver_high_vn2"]),
                                     (noise["gate_source_pf"] * 1e-12, noise["gate_drain_pf"] * 1e-12), TONE)
        nf_estimate, _ = lptv.noise_figure_db(system, sources, TONE, 1, 2)
        il_23 = -20 * np.log10(abs(model_s[TONE][2, 1]))
    except (ModelError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    model_s21_db = 20 * np.log10(abs(model_s[TONE][1, 0]))
    transistor_s21_db = 20 * np.log10(abs(transistor_s21))
    lines += [
        ("s21_error_db", abs(model_s21_db - transistor_s21_db)),
        ("nf_il_error_db", abs(nf_estimate - il_23)),
        ("model_s21_f210_db", model_s21_db),
        ("transistor_s21_f210_db", transistor_s21_db),
        ("nf_estimate_23_f210_db", nf_estimate),
        ("model_il_23_f210_db", il_23),
    ]
    for frequency in REPORTED:
        s = model_s[frequency]
        tag = f"f{frequency / 1e6:03.0f}"
        lines += [(f"model_il_12_{tag}_db", -20 * np.log10(abs(s[1, 0]))),
                  (f"model_iso_13_{tag}_db", -20 * np.log10(abs(s[2, 0]))),
                  (f"model_s11_{tag}_db", 20 * np.log10(abs(s[0, 0])))]
    lines += [("first_pulse_ns", first * 1e9), ("window_ns", (ports[-1, 0] - start) * 1e9),
              ("pulse_edge_rise_ps", edge_rise * 1e12), ("pulse_edge_fall_ps", edge_fall * 1e12),
              ("pulse_width_ps", width * 1e12),
              ("switch_ron_ohm", 1 / np.mean(on_conductance)),
              ("layer_pf", float(np.mean(network.c_layer)) * 1e12),
              ("bus_pf", float(np.mean(network.c_bus)) * 1e12)]
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    lines.append(("cpu_min", sum(u.ru_utime + u.ru_stime for u in usage) / 60))
    for name, figure in lines:
        print(f"{name} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
