#!/usr/bin/env python3
"""Saturation margins of the PMOS-input stacks, device by device, at every corner and crossing.

Each pair device is biased at its current with its gate at the stack's input level, and each NMOS load as a
diode at its own current. A stack's margin is gate + VSG - VGS(load) - Vdsat(pair), and its tail's margin
VDD - gate(high) - VSG(high) - Vdsat(tail), with the tail at the current of the whole pair. The headers are
those that the sign-off writes for a corner.

usage: devices.py [--before] [STACKS...]
"""
import os
import re
import subprocess
import sys
import tempfile

LIBS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")
CORNERS = [("tt", "tt", 27, 1.8), ("slow_hot", "ss", 125, 1.62), ("fast_cold", "ff", -40, 1.98),
           ("slow_cold", "ss", -40, 1.62), ("fast_hot_low", "ff", 125, 1.62), ("sf", "sf", 27, 1.8),
           ("fs", "fs", 27, 1.8), ("sf_hot_low", "sf", 125, 1.62), ("fs_hot_low", "fs", 125, 1.62),
           ("sf_cold_high", "sf", -40, 1.98), ("fs_cold_high", "fs", -40, 1.98)]

# name: (pair model, w, l, body, current each, gate low, gate high, load w, l, load current, tail w, l,
# tail count). The slow pair's worst drain is the integrating node, which sits at the VGS of the slow loads.
BEFORE = {
    "cmfb_fast": ("pfet_01v8_lvt", 16, 0.35, "vdd", 10e-6, 0.55, 0.55, 1.6, 0.5, 10e-6, 4, 1, 2),
    "cmfb_slow": ("pfet_01v8_lvt", 16, 1.5, "source", 2.8e-6, 0.55, 0.55, 1.6, 0.5, 10e-6, 2, 1, 1),
    "ota": ("pfet_01v8_lvt", 24, 0.7, "vdd", 5e-6, 0.22, 0.62, 4, 0.5, 5e-6, 4, 1, 1),
    "bias": ("pfet_01v8_lvt", 8, 1, "vdd", 5e-6, 0.42, 0.42, 2, 2, 5e-6, 4, 1, 1),
}
AFTER = {
    "cmfb_fast": ("pfet_01v8_lvt", 16, 0.7, "vdd", 10e-6, 0.55, 0.55, 3.2, 0.5, 10e-6, 4, 1, 2),
    "cmfb_slow": ("pfet_01v8_lvt", 16, 1.5, "vdd", 2.8e-6, 0.55, 0.55, 3.2, 0.5, 10e-6, 2, 1, 1),
    "ota": BEFORE["ota"],
    "bias": ("pfet_01v8_lvt", 8, 1, "vdd", 5e-6, 0.42, 0.42, 8, 1, 5e-6, 4, 1, 1),
}
STACKS = AFTER


def header(process, temp, vdd):
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {LIBS}/continuous/parameters_fet_{process}.spice"]
    lines += [f".include {LIBS}/continuous/{name}.spice" for name in
              ["parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet"]]
    lines += [f".include {LIBS}/corners/{process}.spice", f".temp {temp}", f".param vdd={vdd}"]
    return lines


def measure(stacks, process, temp, vdd):
    lines = [f"* stacks at {process}, {temp} C, {vdd} V"] + header(process, temp, vdd) + ["vdd vdd 0 {vdd}"]
    for name, (model, w, l, body, current, low, high, nw, nl, load, tw, tl, tcount) in stacks.items():
        for level, gate in (("low", low), ("high", high)):
            source = f"s_{name}_{level}"
            well = source if body == "source" else "vdd"
            lines += [f"i_{name}_{level} vdd {source} {current}", f"vg_{name}_{level} g_{name}_{level} 0 {gate}",
                      f"xp_{name}_{level} 0 g_{name}_{level} {source} {well} sky130_fd_pr__{model} w={w} l={l}"]
        lines += [f"i_{name}_n vdd d_{name}_n {load}",
                  f"xn_{name} d_{name}_n d_{name}_n 0 0 sky130_fd_pr__nfet_01v8 w={nw} l={nl}"]
        # tail: a diode at the pair's whole current sets its own gate, then a copy at 0.1 V below
        lines += [f"i_{name}_t t_{name} 0 {2 * current}",
                  f"xt_{name} t_{name} t_{name} vdd vdd sky130_fd_pr__pfet_01v8 w={tw * tcount} l={tl}"]
    lines += [".control", "set altshow", "op", "show m : vgs vdsat id", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "stack.sp")
        open(deck, "w").write("\n".join(lines) + "\n")
        out = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder,
                             env=dict(os.environ, OMP_NUM_THREADS="1")).stdout
    values, device = {}, None
    for line in out.splitlines():
        head = re.match(r"^m\.(x\w+)\.\S+:\s*$", line)
        if head:
            device = values.setdefault(head.group(1), {})
            continue
        value = re.match(r"^\s+(vgs|vdsat|id)\s+(\S+)", line)
        if value and device is not None:
            device[value.group(1)] = abs(float(value.group(2)))
    return values


def main():
    arguments = sys.argv[1:]
    stacks = BEFORE if "--before" in arguments else AFTER
    names = [name for name in arguments if name != "--before"]
    chosen = {name: stacks[name] for name in (names or stacks)}
    for corner, process, temp, vdd in CORNERS:
        values = measure(chosen, process, temp, vdd)
        print(f"{corner} ({process}, {temp} C, {vdd} V)")
        for name, stack in chosen.items():
            low, high, load = values[f"xp_{name}_low"], values[f"xp_{name}_high"], values[f"xn_{name}"]
            tail = values[f"xt_{name}"]
            pair = stack[5] + low["vgs"] - load["vgs"] - low["vdsat"]
            tail_margin = vdd - stack[6] - high["vgs"] - tail["vdsat"]
            print(f"  {name:10} VSG {low['vgs']:.3f} Vdsat {low['vdsat']:.3f}  VGS(load) {load['vgs']:.3f}"
                  f"  pair {1000 * pair:5.0f} mV  tail {1000 * tail_margin:5.0f} mV")


if __name__ == "__main__":
    main()
