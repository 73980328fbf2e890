#!/usr/bin/env python3
"""Probe copy of the extracted s2d netlist for the Tian probe of doc/runs/cmfb_loop/loop.sp.

The CMFB sense node is split into xcmfb_sense (the legs, the bypasses and the wiring) and
xcmfb_sense_in (the fast sense gate and the first unit of the slow path's input resistor RS), and both
halves are brought out as two extra pins, in the order that loop.sp expects.

Modes:
  both  the whole loop, both paths on the probe
  fast  the fast path alone: the slow sense gate is held at its DC level through 1 GH and 1 F
  slow  the slow path alone: the fast sense gate is held the same way

usage: probe.py NETLIST MODE > PROBE_NETLIST
"""
import sys

SENSE, SENSE_IN, SLOW_IN = "xcmfb_sense", "xcmfb_sense_in", "xcmfb_slow_in"


def main():
    path, mode = sys.argv[1], sys.argv[2]
    if mode not in ("both", "fast", "slow"):
        sys.exit(f"unknown mode {mode}")
    lines = open(path).read().splitlines()
    # resistor units by their two terminals
    res = [(i, line.split()) for i, line in enumerate(lines) if line.startswith("X") and "res_high_po" in line]
    # follow each unit on the sense node to the far end of its string
    rs_unit = None
    for i, words in res:
        if SENSE not in words[1:3]:
            continue
        seen, net = {i}, words[1] if words[2] == SENSE else words[2]
        while True:
            nxt = [(j, w) for j, w in res if j not in seen and net in w[1:3]]
            if len(nxt) != 1:
                break
            j, w = nxt[0]
            seen.add(j)
            net = w[1] if w[2] == net else w[2]
        if net.lower() == SLOW_IN:
            rs_unit = i
    if rs_unit is None:
        sys.exit("no RS unit on the sense node")
    fast_gate = slow_gate = None
    out = []
    for i, line in enumerate(lines):
        words = line.split()
        if line.startswith(".subckt s2d "):
            line += f" {SENSE} {SENSE_IN}"
        elif i == rs_unit:
            words[words.index(SENSE)] = SENSE_IN
            line = " ".join(words)
        elif line.startswith("X") and "pfet" in line and words[2] == SENSE:
            fast_gate = i
            words[2] = "xcmfb_fgate_hold" if mode == "slow" else SENSE_IN
            line = " ".join(words)
        elif line.startswith("X") and "pfet" in line and words[2] == SLOW_IN:
            slow_gate = i
            if mode == "fast":
                words[2] = "xcmfb_sgate_hold"
                line = " ".join(words)
        if line.startswith(".ends") and mode != "both":
            # hold one path's input at its DC level
            if mode == "slow":
                out.append(f"Lhold {SENSE_IN} xcmfb_fgate_hold 1G")
                out.append("Chold xcmfb_fgate_hold VSS 1")
            else:
                out.append(f"Lhold {SLOW_IN} xcmfb_sgate_hold 1G")
                out.append("Chold xcmfb_sgate_hold VSS 1")
        out.append(line)
    if fast_gate is None or slow_gate is None:
        sys.exit("the fast or slow sense gate was not found")
    print("\n".join(out))


main()
