#!/usr/bin/env python3
"""Wiring capacitance on chosen nets of extracted cells: the total and the part to the rails and substrate.

usage: node_caps.py NETLIST NET [NET ...]
"""

import math
import re
import sys

GROUNDS = {"VSS", "VDD", "untied_substrate", "0"}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


class Garbled(Exception):
    pass


def value(text, line):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpan]?)[fF]?", text)
    if not match:
        raise Garbled(f"line {line}: '{text}' is not a capacitance")
    try:
        farads = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    except ValueError:
        raise Garbled(f"line {line}: '{text}' is not a capacitance")
    if not math.isfinite(farads) or farads < 0:
        raise Garbled(f"line {line}: '{text}' is not a capacitance")
    return farads


def read(path):
    """Every capacitor of the netlist as (net, net, farads)."""
    capacitors = []
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            if not line.startswith("C"):
                continue
            found = CAPACITOR.match(line.strip())
            if not found:
                raise Garbled(f"line {number}: '{line.strip()}' is not a two-terminal capacitor")
            capacitors.append((found.group(1), found.group(2), value(found.group(3), number)))
    return capacitors


def main(arguments):
    if len(arguments) < 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    path, nets = arguments[0], arguments[1:]
    try:
        capacitors = read(path)
    except (OSError, Garbled) as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 1
    # every net is summed before anything is printed, so that a failed run prints no figure
    lines = []
    for net in nets:
        touching = [(a, b, c) for a, b, c in capacitors if net in (a, b) and a != b]
        if not touching:
            print(f"node_caps: no capacitor touches {net}", file=sys.stderr)
            return 1
        total = sum(c for _, _, c in touching)
        grounded = sum(c for a, b, c in touching if (b if a == net else a) in GROUNDS)
        lines += [f"{net}_total_ff = {total * 1e15:.4g}", f"{net}_ground_ff = {grounded * 1e15:.4g}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
