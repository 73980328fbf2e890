#!/usr/bin/env python3
"""Write the benches' starting guesses from the converter's tt operating point.

The guesses cover every analog net of the netlist that the benches simulate, under that netlist's names
(the extracted one in CI). The code logic is left out, because its nets swing rail to rail with the code
and a guess on the wrong rail slows Newton down; it is told apart by the nets that its devices touch.
"""
import math
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402

LINE = re.compile(r"(\S+)\s*=\s*(\S+)")
# The extraction names a net that the schematic does not name, such as the joint of two merged series
# resistors, after its place in the layout, so the name moves with any change to the layout.
PLACED = re.compile(r"(xdut\.)?net_[0-9_]+")
FEWEST_NETS = 20
# A netlist with wire resistance never converges at these tolerances without a shunt. Its wires, down to
# 18 mOhm, leave rounding errors that a high-impedance node turns into more than the 1 nV that vntol allows.
# The 1 pS from every node to ground is the size of gmin and lets Newton settle.
WIRE_AIDS = " klu rshunt=1e12"

BENCH = """
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d
vdd vdd 0 1.8
ibias vdd ibias 10u
vref ref 0 0.42
vin in 0 0.42
vvocm vocm 0 0.55
vp outp 0 0.55
vn outn 0 0.55
vg5 g5 0 1.8
vg4 g4 0 0
vg3 g3 0 1.8
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 1.8
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
.options reltol=1e-6 abstol=1e-14 vntol=1e-9{aids}
.control
op
print all > {dump}
.endc
.end
"""


class Garbled(Exception):
    pass


def analog_nets(text):
    """The converter's nets as ngspice names them under xdut, code logic and rails left out."""
    devices = netlist.flatten(netlist.subcircuits(text))
    logic = netlist.logic_nets(devices) | netlist.RAILS
    ports = set(netlist.subcircuits(text)["S2D"][0])
    nets = set()
    for _, _, nodes in devices:
        for node in nodes:
            if node in logic or node in ports or PLACED.fullmatch(node.lower()):
                continue
            # a net of the top cell is plain, one inside a part carries the part's path
            nets.add((node if node.startswith("xdut.") else f"xdut.{node}").lower())
    return nets


def guesses(dump, nets):
    """(net, volts) of each analog net of the converter, in the order of the dump."""
    found = []
    for number, line in enumerate(dump.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise Garbled(f"line {number} of the operating point, '{line.strip()}', is not a 'name = value' line")
        name, text = match.groups()
        try:
            volts = float(text)
        except ValueError:
            raise Garbled(f"line {number} of the operating point: '{text}' is not a number")
        if not math.isfinite(volts):
            raise Garbled(f"line {number} of the operating point: '{text}' is not a finite number")
        if name.lower() in nets:
            found.append((name, volts))
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: nodeset.py NETLIST > signoff/s2d_nodeset.spice")
    try:
        with open(sys.argv[1]) as handle:
            netlist_text = handle.read()
    except OSError as error:
        sys.exit(f"nodeset.py: cannot read the netlist: {error}")
    try:
        nets = analog_nets(netlist_text)
        wired = bool(netlist.split_nets(netlist_text))
    except netlist.Garbled as error:
        sys.exit(f"nodeset.py: {error}")
    pdk = os.environ.get("PDK_ROOT") or sys.exit("nodeset.py: PDK_ROOT must name the folder of the process kits")

    with tempfile.TemporaryDirectory() as folder:
        dump = os.path.join(folder, "op.txt")
        deck = os.path.join(folder, "op.sp")
        with open(deck, "w") as out:
            out.write("* s2d operating point at tt for the benches' starting guesses\n")
            out.write(f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt\n.temp 27\n')
            out.write(netlist_text)
            out.write(BENCH.replace("{dump}", dump).replace("{aids}", WIRE_AIDS if wired else ""))
        try:
            run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
        except OSError as error:
            sys.exit(f"nodeset.py: cannot run ngspice: {error}")
        if run.returncode != 0 or "Error" in run.stdout + run.stderr:
            sys.exit("nodeset.py: ngspice failed\n" + run.stdout[-2000:] + run.stderr[-2000:])
        if not os.path.exists(dump):
            sys.exit("nodeset.py: ngspice wrote no operating point\n" + run.stdout[-2000:] + run.stderr[-2000:])
        with open(dump) as handle:
            text = handle.read()

    if not text.strip():
        sys.exit("nodeset.py: the operating point is empty")
    try:
        found = guesses(text, nets)
    except Garbled as error:
        sys.exit(f"nodeset.py: {error}")
    if len(found) < FEWEST_NETS:
        sys.exit(f"nodeset.py: only {len(found)} nets of the converter in the operating point")

    target = "make nodeset-rc" if wired else "make nodeset"
    print(f"* Generated by benches/nodeset.py ({target}) from the tt operating point of {os.path.basename(sys.argv[1])}.")
    print("* Starting guesses for every bench: with them Newton converges at once at the benches' tight tolerances,")
    print("* in the mismatch samples too, instead of stepping gmin, which takes several times as long.")
    for net, volts in found:
        print(f".nodeset v({net})={volts:.4g}")


if __name__ == "__main__":
    main()
