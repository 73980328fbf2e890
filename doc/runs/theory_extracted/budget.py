#!/usr/bin/env python3
"""Theory against the extracted phase bench at one corner: budget.py PROBE_FOLDER CORNER WELL_FARADS BENCH_DEG."""
import cmath
import math
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
RUST = HERE / "budget/target/release/theory_budget"
HERTZ = 20e6
OMEGA = 2 * math.pi * HERTZ
FRACTION = 19 / 63
# linear part of each well that the extraction keeps, 120 aF/um2 over 49.146 um2
WELL_EXTRACTED = 5.898e-15
# each sense leg and its MIM bypass as drawn (Common-mode feedback in the design notes), the bench's load
LEG_OHMS = 218e3
BYPASS = 206e-15
LOAD_OHMS = 1e6
QUIET = {"VDD", "VSS", "REF", "VOCM", "IBIAS", "x2", "xota1_diode"}


def read(folder):
    op, ac = {}, defaultdict(dict)
    for line in (folder / "probe.log").read_text().splitlines():
        words = line.split()
        if words and words[0] == "@@op":
            op[words[2]] = float(words[3])
        elif words and words[0] == "@@ac":
            ac[words[1]][words[2]] = complex(float(words[3]), float(words[4]))
    if not op or "tian_i" not in ac:
        sys.exit(f"budget: {folder / 'probe.log'} is incomplete")
    return op, ac


def wiring(folder, node, sense=False):
    """Extracted capacitance on a node, to quiet nets and to the rest."""
    quiet, moving = 0.0, defaultdict(float)
    for line in (folder / "cells.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and node in words[1:3]:
            other = words[2] if words[1] == node else words[1]
            if other in QUIET or other.startswith("bias"):
                quiet += float(words[3])
            else:
                moving[other] += float(words[3])
    return quiet, moving


def main(folder, corner, well, bench):
    folder, well, bench = Path(folder), float(well), float(bench)
    op, ac = read(folder)
    run = ac["bench"]
    probe_bench = 180 - abs(math.degrees(cmath.phase(run["v.outp"] / run["v.outn"])))
    low = ac["low"]
    r = ((low["v.xdut.x1"] - low["v.xdut.x2"]) / low["i.vx1_rdeg"]).real
    gain = -run["v.xdut.xsinks_g1"] / run["v.xdut.xsinks_s1"]
    a, d = ac["tian_v"]["a"], ac["tian_i"]["d"]
    loop = 1 / (2 + d - a) - 1

    quiet, moving = wiring(folder, "x1")
    sink_drain = op["capbd"] + op["cdd"] + op["cgdo"]
    c_x1 = sink_drain + quiet + well - WELL_EXTRACTED

    # each output's own admittance from the differential run, less the legs, the bypasses and the load
    zcm = (ac["out_cm"]["v.outp"] + ac["out_cm"]["v.outn"]) / 2
    zdm = (ac["out_dm"]["v.outp"] - ac["out_dm"]["v.outn"]) / 2
    ydm = 1 / zdm
    sense_wiring = sum(v for k, v in wiring(folder, "xcmfb_sense")[1].items() if k in ("OUTP", "OUTN")) / 2
    bypass = BYPASS + sense_wiring
    c_out = ydm.imag / OMEGA - bypass
    g_out = ydm.real - 1 / LEG_OHMS - 2 / LOAD_OHMS

    figures = dict(gm=op["gm"], gds=op["gds"], gmb=op["gmbs"], r=r, a_re=gain.real, a_im=gain.imag, c_x1=c_x1,
                   c_out=c_out, g_out=g_out, c_bypass=bypass, r_leg=LEG_OHMS, r_load=LOAD_OHMS,
                   t_re=loop.real, t_im=loop.imag, fraction=FRACTION, hertz=HERTZ)
    if not RUST.exists():
        sys.exit(f"budget: {RUST} is not built; run cargo build --release in budget/")
    text = subprocess.run([str(RUST), "phase"] + [f"{k}={v:.9e}" for k, v in figures.items()],
                          check=True, capture_output=True, text=True).stdout
    theory = {k: float(v) for k, v in (line.split() for line in text.splitlines())}
    y_theory = complex(theory["y_x1_re"], theory["y_x1_im"])
    ratio_theory = complex(theory["ratio_re"], theory["ratio_im"])
    y_run = (run["i.vx1_sink1"] + run["i.vx1_ota1"]) / run["v.xdut.x1"]
    ratio_run = zcm / zdm
    with_run = math.degrees(abs((y_run * ratio_run).imag) * r / FRACTION)

    def polar(z, unit=1.0):
        return f"{abs(z) * unit:.3f} at {math.degrees(cmath.phase(z)):.1f} deg"

    print(f"corner {corner}, code 41: sign-off phase bench {bench:.3f} deg, this deck {probe_bench:.3f} deg")
    print(f"  R {r:.1f} Ohm, boost gain at 20 MHz {polar(gain)}, CMFB loop gain {polar(loop)}")
    print(f"  C_X1 {c_x1 * 1e15:.1f} fF: sink drain {sink_drain * 1e15:.1f}, wiring to quiet nets {quiet * 1e15:.1f}"
          f" (with the well's extracted {WELL_EXTRACTED * 1e15:.2f}), well at the point {well * 1e15:.2f} fF")
    print("  wiring to moving nets, left out (fF): " + ", ".join(f"{k} {v * 1e15:.2f}" for k, v in moving.items() if v > 0.5e-15))
    print(f"  outputs: C {c_out * 1e15:.1f} fF, G {g_out * 1e6:.2f} uS, bypass {bypass * 1e15:.1f} fF")
    print(f"  Y_X1 uS: theory {polar(y_theory, 1e6)}, run (sink and OTA gate) {polar(y_run, 1e6)}")
    print(f"  Z_cm/Z_dm: theory {polar(ratio_theory)}, run {polar(ratio_run)}")
    print(f"  theory::phase_budget_complex {theory['error_deg']:.3f} deg; the same formula with the run's Y_X1 and ratio {with_run:.3f} deg")
    print(f"  theory over the sign-off bench {theory['error_deg'] / bench:.2f}, over this deck {theory['error_deg'] / probe_bench:.2f}")


if __name__ == "__main__":
    main(*sys.argv[1:5])
