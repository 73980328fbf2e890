#!/usr/bin/env python3
"""OTA input pair candidates at 5 uA, gate at 0.22 and 0.62 V, body on the source or on VDD.

usage: lvt_pair.py HEADER...  (the corner headers that the sign-off writes, ending with .param vdd)
Margins take the mirror VGS and tail Vdsat of the converter's headroom bench at that corner, given below.
"""
import os
import re
import subprocess
import sys

# mirror VGS at 5 uA and OTA tail Vdsat, from benches/headroom.sp, by the header's process and temperature
MIRROR = {("ss", "-40"): (0.72, 0.214), ("tt", "27"): (0.66, 0.247), ("ss", "125"): (0.63, 0.289),
          ("ff", "-40"): (0.69, 0.23), ("ff", "125"): (0.59, 0.284)}
PAIRS = [("pfet_01v8", 8, 0.18), ("pfet_01v8_lvt", 8, 0.35), ("pfet_01v8_lvt", 8, 1.0),
         ("pfet_01v8_lvt", 16, 0.7), ("pfet_01v8_lvt", 24, 0.7)]


def run(header):
    text = open(header).read()
    process = re.search(r"corners/(\w\w)\.spice", text).group(1)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M).group(1)
    mirror, tail = MIRROR[(process, temp)]
    lines = [f"* OTA pair candidates, {process} at {temp} C", f".include {header}", "vdd vdd 0 {vdd}"]
    devices = [(model, w, l, body) for (model, w, l) in PAIRS for body in ("source", "vdd")]
    for k, (model, w, l, body) in enumerate(devices):
        for level, gate in (("low", 0.22), ("high", 0.62)):
            source = f"s{k}{level}"
            well = source if body == "source" else "vdd"
            lines += [f"i{k}{level} 0 {source} 5u", f"vg{k}{level} g{k}{level} 0 {gate}",
                      f"xp{k}{level} 0 g{k}{level} {source} {well} sky130_fd_pr__{model} w={w} l={l}"]
    lines += [".control", "set altshow", "op", "show m : vgs vdsat", "print v(vdd)", ".endc", ".end"]
    deck = f"lvt_pair_{process}_{temp}.sp"
    open(deck, "w").write("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1")).stdout
    values, device = {}, None
    for line in out.splitlines():
        header_line = re.match(r"^m\.(x\w+)\.\S+:\s*$", line)
        if header_line:
            device = values.setdefault(header_line.group(1), {})
            continue
        value = re.match(r"^\s+(vgs|vdsat)\s+(\S+)", line)
        if value and device is not None:
            device[value.group(1)] = abs(float(value.group(2)))
        supply = re.match(r"^v\(vdd\)\s+=\s+(\S+)", line)
        if supply:
            vdd = float(supply.group(1))
    print(f"{process} {temp} C, {vdd} V: pair margin at IN = 0.22 V, tail margin at IN = 0.62 V")
    for k, (model, w, l, body) in enumerate(devices):
        low, high = values[f"xp{k}low"], values[f"xp{k}high"]
        pair = 0.22 + low["vgs"] - mirror - low["vdsat"]
        tail_margin = vdd - 0.62 - high["vgs"] - tail
        print(f"  {model:14} {w}/{l} body on {body:6}  VSG {low['vgs']:.3f} / {high['vgs']:.3f} V"
              f"  pair {1000 * pair:5.0f} mV  tail {1000 * tail_margin:5.0f} mV")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    for header in sys.argv[1:]:
        run(header)
