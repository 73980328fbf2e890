#!/usr/bin/env python3
"""Saturation margins of the bias amplifier's lvt pair for several sizes, at every corner and crossing.

Each device stands alone at its current under the sign-off's corner header (nominal R and C). A is the REF
device over VPR, whose level is VDD less the VSG of one fold-source finger at the replica current:
REF + VSG - VPR - Vdsat. B is the tail: VDD - REF - VSG - Vdsat(tail). C is the other device over the
8/1 NMOS mirror: REF + VSG - VGS(mirror) - Vdsat.

usage: probe.py > margins.txt
"""
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "stack"))
from devices import header  # noqa: E402

CORNERS = [("tt", "tt", 27, 1.8), ("slow_hot", "ss", 125, 1.62), ("fast_cold", "ff", -40, 1.98),
           ("slow_cold", "ss", -40, 1.62), ("fast_hot_low", "ff", 125, 1.62), ("fast_hot_high", "ff", 125, 1.98),
           ("sf", "sf", 27, 1.8), ("fs", "fs", 27, 1.8), ("sf_hot_low", "sf", 125, 1.62), ("fs_hot_low", "fs", 125, 1.62),
           ("sf_cold_high", "sf", -40, 1.98), ("fs_cold_high", "fs", -40, 1.98)]
PAIRS = [(8, 1), (4, 1), (2, 1), (4, 2), (2, 2), (1, 2), (2, 4), (1, 1)]
REF = 0.42


def measure(process, temp, vdd, folder):
    lines = [f"* bias pair at {process}, {temp} C, {vdd} V"] + header(process, temp, vdd) + ["vdd vdd 0 {vdd}", f"vr r 0 {REF}"]
    # one fold-source finger at the replica current, the tail finger at 10 uA, the NMOS mirror at 5 uA
    lines += ["ir gf 0 10.6u", "xf gf gf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1"]
    lines += ["it gt 0 10u", "xt gt gt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1"]
    lines += ["im vdd nm 5u", "xm nm nm 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1"]
    for index, (w, l) in enumerate(PAIRS):
        lines += [f"ip{index} vdd s{index} 5u", f"xp{index} 0 r s{index} vdd sky130_fd_pr__pfet_01v8_lvt w={w} l={l}"]
    devices = ["xt.msky130_fd_pr__pfet_01v8"] + [f"xp{index}.msky130_fd_pr__pfet_01v8_lvt" for index in range(len(PAIRS))]
    lines += [".control", "op"]
    lines += [f"print v({net})" for net in ["gf", "nm"] + [f"s{index}" for index in range(len(PAIRS))]]
    lines += [f"print @m.{device}[vdsat]" for device in devices]
    lines += [".endc", ".end"]
    deck = os.path.join(folder, "probe.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder).stdout
    volts = {net: float(value) for net, value in re.findall(r"^v\((\w+)\) = (\S+)", out, re.M)}
    vdsat = {name: abs(float(value)) for name, value in re.findall(r"^@m\.(\S+)\[vdsat\] = (\S+)", out, re.M)}
    if len(volts) != len(PAIRS) + 2 or len(vdsat) != len(devices):
        raise SystemExit(f"probe.py: the run at {process}, {temp} C, {vdd} V printed too little:\n{out}")
    rows = []
    for index, (w, l) in enumerate(PAIRS):
        vsg = volts[f"s{index}"] - REF
        pair = vdsat[devices[index + 1]]
        a = REF + vsg - volts["gf"] - pair
        b = vdd - REF - vsg - vdsat[devices[0]]
        c = REF + vsg - volts["nm"] - pair
        rows.append(f"{w}/{l} A{a * 1e3:+.0f} B{b * 1e3:+.0f} C{c * 1e3:+.0f}")
    return volts["gf"], rows


def main():
    with tempfile.TemporaryDirectory() as folder:
        for name, process, temp, vdd in CORNERS:
            vpr, rows = measure(process, temp, vdd, folder)
            print(f"{name:14s} VPR {vpr:.3f} V | " + " | ".join(rows))


if __name__ == "__main__":
    main()
