#!/usr/bin/env python3
"""Leak deck of the driven sink on the extracted converter at one temperature.

leak.py DGM_RUN PROBE_CELLS OUT_FOLDER takes the corner header of a dgm run of `signoff sim` (its run.sp, with
the run's .temp) and the probe netlist that probe.py writes, holds the outputs at VOCM at code 41, and prints
the sink's summed gm, gds and gmbs, the boost amplifier's gain at 1 Hz and R from the same point.
"""
import re
import sys
from pathlib import Path

BENCH = """xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref ref 0 0.42
vin in 0 dc 0.42 ac 1
vvocm vocm 0 0.55
vp outp 0 0.55
vn outn 0 0.55
vg5 g5 0 {vdd}
vg4 g4 0 0
vg3 g3 0 {vdd}
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
"""


def main(run, cells, target):
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    header = []
    for line in (Path(run) / "run.sp").read_text().splitlines():
        if line.strip() == ".include cells.spice":
            break
        header.append(line)
    netlist = Path(cells).read_text()
    sinks = re.findall(r"^(X\d+) \S+ xsinks_g1 \S+ VSS sky130_fd_pr__nfet_01v8", netlist, re.M)
    if not sinks:
        raise SystemExit("no sink finger on xsinks_g1 in the probe netlist")
    (target / "cells.spice").write_text(netlist)
    deck = header + [".include cells.spice", BENCH, ".control", "op"]
    for field in ("gm", "gds", "gmbs"):
        terms = " + ".join(f"@m.xdut.{n.lower()}.msky130_fd_pr__nfet_01v8[{field}]" for n in sinks)
        deck += [f"let sink_{field} = {terms}", f'echo "sink_{field} = $&sink_{field}"']
    deck += [
        "ac lin 1 1 1",
        "let boost_gain = abs(v(xdut.xsinks_g1) / v(xdut.xsinks_s1))",
        "let r_ohms = real((v(xdut.x1) - v(xdut.x2)) / i(v.xdut.vx1_rdeg))",
        "let raw_pct = 200 * abs(abs(i(vp)) - abs(i(vn))) / (abs(i(vp)) + abs(i(vn)))",
        'echo "boost_gain = $&boost_gain"', 'echo "r_ohms = $&r_ohms"', 'echo "raw_pct = $&raw_pct"',
        ".endc", ".end",
    ]
    (target / "leak.sp").write_text("\n".join(deck) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:4])
