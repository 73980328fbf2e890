#!/usr/bin/env python3
"""Writes the phase-budget deck of one corner: probe netlist, bench and an unrolled control section."""
import os
import sys
from pathlib import Path

from make_probe import probe_netlist

HERE = Path(__file__).resolve().parent
# corner headers as the sign-off writes them (the lines above the deck in any of its run.sp files)
HEADERS = Path(os.environ.get("HEADERS", HERE / "headers"))
NODESET = HERE.parents[2] / "signoff" / "s2d_nodeset.spice"

VOLTAGES = "outp outn xdut.x1 xdut.x2 xdut.f1 xdut.f2 xdut.boost1_out xdut.sink1_s xdut.ota1_out xdut.ota2_out".split()
DC_NODES = "vdd outp outn xdut.x1 xdut.x2 xdut.f1 xdut.f2 xdut.boost1_out xdut.sink1_s xdut.ota1_out".split()

# each step: tag, alters before it, frequency
STEPS = [
    ("bench", [], "20meg"),
    ("inj_x1", ["alter vin acmag = 0", "alter @i.xdut.iinj_x1[acmag] = 1"], "20meg"),
    ("inj_x2", ["alter @i.xdut.iinj_x1[acmag] = 0", "alter @i.xdut.iinj_x2[acmag] = 1"], "20meg"),
    ("inj_f1", ["alter @i.xdut.iinj_x2[acmag] = 0", "alter @i.xdut.iinj_f1[acmag] = 1"], "20meg"),
    ("inj_f2", ["alter @i.xdut.iinj_f1[acmag] = 0", "alter @i.xdut.iinj_f2[acmag] = 1"], "20meg"),
    ("out_cm", ["alter @i.xdut.iinj_f2[acmag] = 0", "alter icp acmag = 1", "alter icn acmag = 1"], "20meg"),
    ("out_dm", ["alter icn acphase = 180"], "20meg"),
    ("low", ["alter icp acmag = 0", "alter icn acmag = 0", "alter vin acmag = 1"], "1k"),
]


def control(probes, dump_lines):
    lines = [".control", "set noaskquit", "op", "", "* DC levels"]
    for node in DC_NODES:
        lines += [f"let tmp = v({node})", f'echo "@@dc {node} $&tmp"']
    lines += ["", "* parasitic caps at the ends of each R unit"]
    for unit in range(4):
        for end in ("xc0", "xc1"):
            path = f"@c.xdut.xrdeg_{unit}.x0.{end}.c0"
            lines.append(f'echo "@@cap xrdeg_{unit} {end} $&{path}[capacitance] $&{path}[m]"')
    lines += ["", "* operating point of every MOS on x1 and x2 and of the sink fingers"] + dump_lines

    sources = [f"v{net}_{part}" for net, parts in probes.items() for part in parts]
    for tag, alters, hertz in STEPS:
        lines += ["", f"* {tag}"] + alters + [f"ac lin 1 {hertz} {hertz}"]
        for vec in VOLTAGES:
            lines += [f"let tmp = v({vec})", "let re = real(tmp)", "let im = imag(tmp)",
                      f'echo "@@ac {tag} v.{vec} $&re $&im"']
        for src in sources:
            lines += [f"let tmp = i(v.xdut.{src})", "let re = real(tmp)", "let im = imag(tmp)",
                      f'echo "@@ac {tag} i.{src} $&re $&im"']

    # Tian: series voltage run, then shunt current run, at cmfb_sense
    lines += [
        "",
        "* CMFB loop cut at cmfb_sense",
        "alter vin acmag = 0",
        "alter @v.xdut.vtian[acmag] = 1",
        "ac dec 40 100k 5g",
        "wrdata tian_v.dat v(xdut.cmfb_sense)",
        "alter @v.xdut.vtian[acmag] = 0",
        "alter @i.xdut.itian[acmag] = 1",
        "ac dec 40 100k 5g",
        "wrdata tian_i.dat i(v.xdut.vtian)",
        'echo "@@done"',
        ".endc",
        ".end",
    ]
    return lines


def main(corner, netlist, outdir, gm_end="0"):
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    probes, dump_lines = probe_netlist(netlist, out / "s2d_probe.spice")
    deck = [
        f"* s2d phase budget at {corner}, gm_end = {gm_end}",
        f".include {HEADERS / (corner + '.sp')}",
        f".param gm_end={gm_end}",
        f".include {NODESET}",
        f".include {out.resolve() / 's2d_probe.spice'}",
        (HERE / "budget_bench.sp").read_text(),
    ] + control(probes, dump_lines)
    (out / "budget.sp").write_text("\n".join(deck) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
