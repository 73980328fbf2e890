#!/usr/bin/env python3
"""Wiring capacitance on chosen nets of extracted cells: the total and the part to the rails and substrate.

usage: node_caps.py NETLIST NET [NET ...]
"""

import math
import re
import sys

GROUNDS = {"vss", "vdd", "untied_substrate", "0"}
CAPACITOR = re.compile(r"^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)$")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([A-Za-z]*)")

# meg and mil come before m, which is milli
SUFFIXES = [
    ("meg", 1e6),
    ("mil", 25.4e-6),
    ("t", 1e12),
    ("g", 1e9),
    ("k", 1e3),
    ("m", 1e-3),
    ("u", 1e-6),
    ("n", 1e-9),
    ("p", 1e-12),
    ("f", 1e-15),
    ("a", 1e-18),
]


class Garbled(Exception):
    pass


def value(text, line):
    """Farads of a SPICE value, whose letters after the scale suffix are a unit and are ignored."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise Garbled(f"line {line}: '{text}' is not a capacitance")
    letters = match.group(2).lower()
    scale = 1.0
    if letters:
        scales = [factor for suffix, factor in SUFFIXES if letters.startswith(suffix)]
        if not scales:
            raise Garbled(f"line {line}: '{text}' has letters but no SPICE scale suffix")
        scale = scales[0]
    farads = float(match.group(1)) * scale
    if not math.isfinite(farads) or farads < 0:
        raise Garbled(f"line {line}: '{text}' is not a capacitance")
    return farads


def statements(netlist):
    """Each line of the netlist with its continuation lines joined, and the number of its first line."""
    joined = []
    for number, line in enumerate(netlist, 1):
        text = line.strip()
        if text.startswith("+") and joined:
            joined[-1][1] += " " + text[1:]
        else:
            joined.append([number, text])
    return joined


def read(path):
    """Every capacitor of the netlist as (net, net, farads), with the nets in lower case as SPICE reads them."""
    capacitors = []
    with open(path) as netlist:
        for number, text in statements(netlist):
            if text[:1] not in ("C", "c"):
                continue
            found = CAPACITOR.match(text)
            if not found:
                raise Garbled(f"line {number}: '{text}' is not a two-terminal capacitor")
            first, second = found.group(1).lower(), found.group(2).lower()
            capacitors.append((first, second, value(found.group(3), number)))
    return capacitors


def main(arguments):
    if len(arguments) < 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    path, nets = arguments[0], arguments[1:]
    try:
        capacitors = read(path)
    except (OSError, UnicodeDecodeError, Garbled) as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 1
    # every net is summed before anything is printed, so that a failed run prints no figure
    lines = []
    for net in nets:
        name = net.lower()
        touching = [(a, b, c) for a, b, c in capacitors if name in (a, b) and a != b]
        if not touching:
            print(f"node_caps: no capacitor touches {net}", file=sys.stderr)
            return 1
        total = sum(c for _, _, c in touching)
        grounded = sum(c for a, b, c in touching if (b if a == name else a) in GROUNDS)
        lines += [f"{net}_total_ff = {total * 1e15:.4g}", f"{net}_ground_ff = {grounded * 1e15:.4g}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
