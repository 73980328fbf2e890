#!/usr/bin/env python3
"""Probe variant of the s2d netlist for the phase-budget runs.

Every device terminal on x1, x2, f1 and f2 is moved onto its own node and joined back through a 0 V source
named after its part (vx1_sink1 carries the current from x1 into the SINK1 fingers), so an AC run can split
each node's current by part without changing the circuit. Each of those nodes also gets an AC current source
(iinj_x1 ...) that is off unless a deck turns it on with alter. The CMFB loop is cut at cmfb_sense, between
the sense network and the gates it drives, for a Tian probe (vtian, itian), which is also off by default.
"""
import sys
from collections import OrderedDict

PROBED = ("x1", "x2", "f1", "f2")
TIAN_NET = "cmfb_sense"
TIAN_PARTS = ("CMFB_FSENSE", "CMFB_RS")


def part_of(name):
    word = name[1:].split("_")[0].lower()
    return word


MOS_FIELDS = ("gm gds gmbs id vgs vds vbs vdsat cgg cgs cgd cgb cdd cdg cds cdb css csg csd csb cbb cbg cbd cbs "
              "capbd capbs cgso cgdo cgbo").split()


def op_lines(devices):
    """Control lines that echo the operating point of each listed device, one figure a line."""
    lines = []
    for name, model, nodes in devices:
        path = f"@m.xdut.{name.lower()}.m{model.lower()}"
        for field in MOS_FIELDS:
            lines.append(f'echo "@@op {name.lower()} {field} $&{path}[{field}]"')
    return lines


def probe_netlist(source, target, dump=None):
    lines = open(source).read().splitlines()
    out = []
    probes = OrderedDict()
    op_devices = []
    tian_moved = 0
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == "s2d":
            inside = True
            out.append(line)
            continue
        if head.startswith(".ends") and inside:
            for net, parts in probes.items():
                for part in parts:
                    out.append(f"v{net}_{part} {net} {net}_{part} dc 0 ac 0")
            for net in PROBED:
                out.append(f"iinj_{net} VSS {net} dc 0 ac 0")
            out.append(f"vtian {TIAN_NET} {TIAN_NET}_amp dc 0 ac 0")
            out.append(f"itian VSS {TIAN_NET}_amp dc 0 ac 0")
            out.append(line)
            inside = False
            continue
        if not inside or not head.startswith("x"):
            out.append(line)
            continue

        # nodes run up to the model name
        last = next(i for i, w in enumerate(words) if w.lower().startswith("sky130_"))
        name = words[0]
        part = part_of(name)
        nets = [w.lower() for w in words[1:last]]
        if words[last].lower().startswith("sky130_fd_pr__") and "fet" in words[last] and (
            {"x1", "x2"} & set(nets) or part in ("sink1", "sink2")
        ):
            op_devices.append((name, words[last], nets))
        for i in range(1, last):
            net = words[i].lower()
            if net in PROBED:
                words[i] = f"{net}_{part}"
                probes.setdefault(net, [])
                if part not in probes[net]:
                    probes[net].append(part)
            elif net == TIAN_NET and any(name[1:].upper().startswith(p) for p in TIAN_PARTS):
                words[i] = f"{TIAN_NET}_amp"
                tian_moved += 1
        out.append(" ".join(words))

    if tian_moved == 0:
        sys.exit(f"no CMFB gate found on {TIAN_NET}; the Tian cut needs updating")
    open(target, "w").write("\n".join(out) + "\n")
    dump_lines = [f"echo \"@@dev {n.lower()} {' '.join(nodes)}\"" for n, m, nodes in op_devices]
    dump_lines += op_lines(op_devices)
    if dump:
        open(dump, "w").write("\n".join(dump_lines) + "\n")
    return probes, dump_lines


if __name__ == "__main__":
    probes, _ = probe_netlist(*sys.argv[1:4])
    for net, parts in probes.items():
        print(f"{net}: {' '.join(parts)}")
