"""Reading element values from SPICE files and results from ngspice's output."""
import os
import re

import numpy as np

from .network import ModelError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(h|f|ohm|v|a|s|hz)?$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)


def value(text):
    """A SPICE number such as 4n, 100f, 0.5 or 3.4e-3."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_text(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


def element(path, name):
    """Value and tc1 of a two-terminal element line (R, L or C) named name."""
    for line in read_text(path).splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() == name.lower():
            if len(fields) < 4:
                raise ModelError(f"{path}: {name} has no value")
            tc1 = 0.0
            for extra in fields[4:]:
                key, _, text = extra.partition("=")
                if key.lower() == "tc1":
                    tc1 = value(text)
            return value(fields[3]), tc1
    raise ModelError(f"{path}: no element {name}")


def resistance(path, name, temperature_c, nominal_c=27.0):
    """A resistor's value at the corner's temperature, with its linear coefficient."""
    ohms, tc1 = element(path, name)
    return ohms * (1 + tc1 * (temperature_c - nominal_c))


def subcircuit(path, name):
    """Lines of one .subckt in a netlist, continuations joined."""
    lines = []
    for raw in read_text(path).splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    body = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            body = []
        elif body is not None and keyword == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise ModelError(f"{path}: no complete subcircuit {name}")


def switch_parameters(path, model="sg13_lv_nmos"):
    """Instance parameters of the core's switches, which must all be alike.

    The extracted core holds them itself, the schematic in its cell.
    """
    found = set()
    for cell in ("sc_core", "sc_cell"):
        for line in subcircuit(path, cell):
            fields = line.split(";")[0].split()
            if len(fields) > 6 and fields[0][0].lower() == "x" and fields[5].lower() == model:
                found.add(" ".join(fields[6:]))
        if found:
            break
    if len(found) != 1:
        raise ModelError(f"{path}: expected 24 like switches in sc_core, found {len(found)} kinds")
    return found.pop()


def wiring_capacitance(path, node):
    """Sum of the plain capacitors on node inside sc_core (extracted wiring)."""
    total = 0.0
    for line in subcircuit(path, "sc_core"):
        fields = line.split()
        if fields and fields[0][0].lower() == "c" and len(fields) >= 4:
            if node.lower() in (fields[1].lower(), fields[2].lower()):
                total += value(fields[3])
    return total


def printed(path, names):
    """Values that an ngspice log printed as 'name = number'."""
    found = {}
    for line in read_text(path).splitlines():
        match = PRINTED.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: not printed: {', '.join(missing)}")
    values = {name: found[name] for name in names}
    if not all(np.isfinite(list(values.values()))):
        raise ModelError(f"{path}: value that is not a number")
    return values


def columns(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    text = read_text(path).splitlines()
    if not text or text[0].split() != ["time", *names]:
        raise ModelError(f"{path}: unexpected columns {text[0].split() if text else []}")
    try:
        data = np.loadtxt(text[1:], ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: unreadable line ({error})")
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise ModelError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: value that is not a number")
    return data
