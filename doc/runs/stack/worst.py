#!/usr/bin/env python3
"""Worst device of each part in a headroom run, named by the nets it touches.

usage: worst.py RUN_FOLDER  (a folder of signoff sim with headroom.txt and cells.spice)
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "benches"))
import netlist  # noqa: E402

PART = re.compile(r"^X(OTA1|OTA2|CMFB|BIAS|ROWS|SINKS|FOLD|FOLLOWERS|RDEG)")


def part(terminals):
    for net in terminals:
        found = PART.match(net)
        if found:
            return found.group(1)
    return "routed nets"


def main():
    folder = sys.argv[1]
    devices = netlist.flatten(netlist.subcircuits(open(os.path.join(folder, "cells.spice")).read()))
    nets = {path: terminals for path, _, terminals in devices}
    worst = {}
    for line in open(os.path.join(folder, "headroom.txt")):
        words = line.split()
        if len(words) < 4 or words[1] != "judged":
            continue
        name = words[-1].lower().split(".")
        path = ".".join(name[1:-1]) if ".".join(name[1:-1]) in nets else ".".join(name[1:])
        terminals = nets.get(path, [])
        margin = float(words[2])
        key = part(terminals)
        if key not in worst or margin < worst[key][0]:
            worst[key] = (margin, words[0], line.split("mV")[1].split("m.xdut")[0].split(), terminals)
    for key, (margin, level, figures, terminals) in sorted(worst.items(), key=lambda item: item[1][0]):
        values = dict(zip(figures[0::2], figures[1::2]))
        print(f"  {key:11} {margin:7.1f} mV at {level:4}  vds {values['vds']:>8} vdsat {values['vdsat']:>7} "
              f"id {values['id']:>11}  d g s b = {' '.join(terminals)}")


if __name__ == "__main__":
    main()
