#!/usr/bin/env python3
"""Probe deck of the phase bench on the extracted converter, and the inputs of the theory's budget.

probe.py RUN_FOLDER OUT_FOLDER writes OUT_FOLDER/probe.sp from a phase bench run of `signoff sim` (its run.sp and
cells.spice). The extracted netlist has no parts, so each device terminal on x1 and x2 is told apart by its
model and the nets it touches and moved onto its own node through a 0 V source. The CMFB loop is cut for a Tian
probe between the sense network and the two inputs that it drives.
"""
import sys
from pathlib import Path

SENSE = "xcmfb_sense"
MOS_FIELDS = "gm gds gmbs cdd capbd cgdo cgd cgs cgb cgso cgbo".split()


def part(model, nets, node):
    """Which part a device terminal on x1 or x2 belongs to."""
    side = node[-1]
    if "res_high_po" in model:
        return "rdeg"
    if "cap_mim" in model:
        raise SystemExit(f"a MIM capacitor touches {node}; the probe does not know it")
    drain, gate, source, body = nets
    if "pfet" in model and gate == node:
        return f"ota{side}"
    if "nfet" in model and gate == f"xsinks_g{side}":
        return f"sink{side}"
    if "nfet" in model and gate == f"ota{side}_out":
        return f"mf{side}"
    raise SystemExit(f"a {model} on {' '.join(nets)} touches {node} and fits no part")


def resistor_ends(lines):
    """Two-terminal resistor units as (name, a, b)."""
    units = []
    for words in lines:
        if words[0].upper().startswith("X") and any("res_high_po" in w for w in words):
            units.append((words[0], words[1], words[2]))
    return units


def slow_input_unit(lines):
    """The unit on the sense net whose chain leads to the slow path's input rather than to an output."""
    units = resistor_ends(lines)
    for name, a, b in units:
        if SENSE not in (a, b):
            continue
        net, seen = (b if a == SENSE else a), {name}
        while True:
            if net.upper() in ("OUTP", "OUTN"):
                break
            if net == "xcmfb_slow_in":
                return name
            step = [(n, x, y) for n, x, y in units if n not in seen and net in (x, y)]
            if len(step) != 1:
                break
            n, x, y = step[0]
            seen.add(n)
            net = y if x == net else x
    raise SystemExit("no resistor chain from the sense net reaches xcmfb_slow_in")


def probe_netlist(text):
    lines = [line.split() for line in text.splitlines()]
    body = [w for w in lines if w and not w[0].startswith(("*", "."))]
    slow_unit = slow_input_unit(body)
    out, probes, sinks, others, cut = [], {}, [], [], 0
    for words in lines:
        if not words or words[0].startswith("*"):
            out.append(" ".join(words))
            continue
        if words[0].lower() == ".ends":
            for (node, name) in probes:
                out.append(f"v{node}_{name} {node} {node}_{name} dc 0 ac 0")
            out.append(f"vtian {SENSE} {SENSE}_amp dc 0 ac 0")
            out.append(f"itian VSS {SENSE}_amp dc 0 ac 0")
            out.append(" ".join(words))
            continue
        if not words[0].upper().startswith("X"):
            out.append(" ".join(words))
            continue
        model_at = next(i for i, w in enumerate(words) if w.startswith("sky130_"))
        model, nets = words[model_at], words[1:model_at]
        if "fet" in model and nets[1] == "xsinks_g1" and "x1" in (nets[0], nets[2]):
            sinks.append(words[0])
        if "fet" in model and "x1" in nets[1:3] + nets[:1] and words[0] not in sinks:
            others.append(words[0])
        for i, net in enumerate(nets):
            if net in ("x1", "x2"):
                name = part(model, nets, net)
                probes[(net, name)] = True
                words[1 + i] = f"{net}_{name}"
            elif net == SENSE and (("pfet" in model and i == 1) or words[0] == slow_unit):
                words[1 + i] = f"{SENSE}_amp"
                cut += 1
        out.append(" ".join(words))
    if cut != 2:
        raise SystemExit(f"the Tian cut moved {cut} terminals, expected the fast pair's gate and the slow input")
    return "\n".join(out) + "\n", sinks, others


def main(run, target):
    run, target = Path(run), Path(target)
    target.mkdir(parents=True, exist_ok=True)
    netlist, sinks, others = probe_netlist((run / "cells.spice").read_text())
    (target / "cells.spice").write_text(netlist)

    deck = []
    for line in (run / "run.sp").read_text().splitlines():
        if line.strip().lower() == ".control":
            break
        deck.append(line)
    deck += ["icp 0 outp dc 0 ac 0", "icn 0 outn dc 0 ac 0", ".control", "op"]

    def mos(name, field):
        return f"@m.xdut.{name.lower()}.msky130_fd_pr__nfet_01v8[{field}]"

    for field in MOS_FIELDS:
        deck.append(f"let sink_{field} = " + " + ".join(mos(n, field) for n in sinks))
        deck.append(f'echo "@@op sink {field} $&sink_{field}"')
    voltages = "outp outn xdut.x1 xdut.x2 xdut.xsinks_g1 xdut.xsinks_s1".split()
    currents = [f"v{node}_{name}" for node, name in
                [("x1", "sink1"), ("x1", "ota1"), ("x1", "mf1"), ("x1", "rdeg"), ("x2", "rdeg")]]
    steps = [
        ("bench", [], "20meg"),
        ("out_cm", ["alter vin acmag = 0", "alter icp acmag = 1", "alter icn acmag = 1"], "20meg"),
        ("out_dm", ["alter icn acphase = 180"], "20meg"),
        ("low", ["alter icp acmag = 0", "alter icn acmag = 0", "alter vin acmag = 1"], "1k"),
    ]
    for tag, alters, hertz in steps:
        deck += alters + [f"ac lin 1 {hertz} {hertz}"]
        for node in voltages:
            deck += [f"let tmp = v({node})", "let re = real(tmp)", "let im = imag(tmp)",
                     f'echo "@@ac {tag} v.{node} $&re $&im"']
        for source in currents:
            deck += [f"let tmp = i(v.xdut.{source})", "let re = real(tmp)", "let im = imag(tmp)",
                     f'echo "@@ac {tag} i.{source} $&re $&im"']
    deck += [
        "alter vin acmag = 0",
        "alter @v.xdut.vtian[acmag] = 1",
        "ac lin 1 20meg 20meg",
        "let tmp = v(xdut.xcmfb_sense)", "let re = real(tmp)", "let im = imag(tmp)", 'echo "@@ac tian_v a $&re $&im"',
        "alter @v.xdut.vtian[acmag] = 0",
        "alter @i.xdut.itian[acmag] = 1",
        "ac lin 1 20meg 20meg",
        "let tmp = i(v.xdut.vtian)", "let re = real(tmp)", "let im = imag(tmp)", 'echo "@@ac tian_i d $&re $&im"',
        'echo "@@done"', ".endc", ".end",
    ]
    (target / "probe.sp").write_text("\n".join(deck) + "\n")
    print(f"sink fingers {len(sinks)}: {' '.join(sinks)}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
