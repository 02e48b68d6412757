#!/usr/bin/env python3
"""Simulation netlist of the drawn core from Magic's extraction. Usage: pex.py MAGIC.spice OUTPUT.spice

Magic gives every 5 um finger as its own transistor and keeps the shorted dummies, which costs 38 times
the device evaluations of the schematic's switches. We merge fingers that share all four terminals into
one device with ng, summing junction areas side by side, drop shorted dummies and keep every capacitor.
"""
import re
import sys
from collections import OrderedDict

SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(words):
    result = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word}")
        key, text = word.split("=", 1)
        result[key.lower()] = text
    return result


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def merge(text):
    header, devices, others, footer = [], OrderedDict(), [], []
    seen_subckt = False
    for line in joined_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            (others if seen_subckt else header).append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            seen_subckt = True
            header.append(line)
        elif keyword == ".ends":
            footer.append(line)
        elif keyword.startswith("x") and len(words) > 5 and words[5].lower().endswith("_nmos"):
            drain, gate, source, bulk, model = words[1:6]
            if drain == gate == source == bulk:
                continue
            fields = parameters(words[6:])
            first, second = sorted((drain, source))
            # pre_layout=0 and any other flag must survive, or the model adds its own estimate of
            # the overlap capacitance that the extraction already holds
            kept = tuple((name, text) for name, text in fields.items() if name not in SUMMED)
            key = (first, gate, second, bulk, model, kept)
            swap = drain != first
            group = devices.setdefault(key, {"w": 0.0, "ng": 0, "a1": 0.0, "a2": 0.0, "p1": 0.0, "p2": 0.0,
                                             "name": words[0]})
            group["w"] += value(fields["w"])
            group["ng"] += int(fields.get("ng", "1"))
            near, far = ("as", "ad") if swap else ("ad", "as")
            near_p, far_p = ("ps", "pd") if swap else ("pd", "ps")
            group["a1"] += value(fields[near])
            group["a2"] += value(fields[far])
            group["p1"] += value(fields[near_p])
            group["p2"] += value(fields[far_p])
        elif keyword.startswith("x") and len(words) > 3 and words[3].lower() == "cap_cmim":
            if words[1] != words[2]:
                others.append(line)
        else:
            others.append(line)
    if not seen_subckt or not footer:
        raise NetlistError("no complete .subckt")
    if not devices:
        raise NetlistError("no transistor found")
    out = list(header)
    for (first, gate, second, bulk, model, kept), group in devices.items():
        flags = " ".join(f"{name}={text}" for name, text in kept)
        out.append(f"{group['name']} {first} {gate} {second} {bulk} {model} "
                   f"w={group['w'] * 1e6:.4g}u ng={group['ng']} ad={group['a1'] * 1e12:.5g}p "
                   f"as={group['a2'] * 1e12:.5g}p pd={group['p1'] * 1e6:.5g}u "
                   f"ps={group['p2'] * 1e6:.5g}u {flags}")
    out.extend(others)
    out.extend(footer)
    return "\n".join(out) + "\n", len(devices)


def main(argv):
    if len(argv) != 3:
        print("usage: pex.py MAGIC.spice OUTPUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text, count = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"pex.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    print(f"pex.py: {count} transistors, {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
