#!/usr/bin/env python3
"""Reads one corner's budget.log and Tian data, and compares theory::phase_budget with the bench."""
import cmath
import json
import math
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
RUST = HERE / "phase_budget/target/release/phase_budget"
HERTZ = 20e6
OMEGA = 2 * math.pi * HERTZ
FRACTION = 19 / 63
C_LOAD = 0.5e-12
R_LOAD = 1e6
R12_NOMINAL = 500.0
R_UNITS = 4
R12_UNITS_PARALLEL = 2


def read_log(path):
    dc, cap, op, ac, devices = {}, {}, defaultdict(dict), defaultdict(dict), {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("@@"):
            continue
        kind = words[0][2:]
        if kind == "dc":
            dc[words[1]] = float(words[2])
        elif kind == "cap":
            cap[(words[1], words[2])] = float(words[3]) * float(words[4])
        elif kind == "dev":
            devices[words[1]] = words[2:]
        elif kind == "op" and len(words) > 3:
            op[words[1]][words[2]] = float(words[3])
        elif kind == "ac":
            ac[words[1]][words[2]] = complex(float(words[3]), float(words[4]))
    return dc, cap, op, ac, devices


def read_complex(path):
    rows = []
    for line in path.read_text().split("\n"):
        if line.strip():
            hz, re, im = (float(x) for x in line.split()[:3])
            rows.append((hz, complex(re, im)))
    return rows


def tian(outdir):
    """Loop gain of the CMFB, T = 1/(2 + D - A) - 1, from the series-voltage and shunt-current runs."""
    volts = read_complex(outdir / "tian_v.dat")
    amps = read_complex(outdir / "tian_i.dat")
    loop = [(hz, 1 / (2 + d - a) - 1) for (hz, a), (_, d) in zip(volts, amps)]
    crossing, margin = None, None
    for (h0, t0), (h1, t1) in zip(loop, loop[1:]):
        if abs(t0) >= 1 > abs(t1):
            x = math.log(abs(t0)) / (math.log(abs(t0)) - math.log(abs(t1)))
            crossing = math.exp(math.log(h0) + x * (math.log(h1) - math.log(h0)))
            # T is the return ratio, positive for negative feedback, so the margin is the phase of -T
            margin = math.degrees(cmath.phase(-(t0 + x * (t1 - t0))))
            break
    at_f0 = min(loop, key=lambda row: abs(math.log(row[0] / HERTZ)))[1]
    return loop, crossing, margin, loop[0][1], at_f0


def mos_caps(op, name, nets):
    """Capacitances from the device's terminals on x1 or x2 to its other terminals, by other terminal."""
    d, g, s, b = nets
    p = op[name]
    on = {n for n in nets if n in ("x1", "x2")}
    parts = {}
    if d in on and s not in on:
        # drain alone on the node (sink): intrinsic drain, drain overlap, drain junction
        parts["intrinsic (cdd)"] = p["cdd"]
        parts["overlap to gate (cgdo)"] = p["cgdo"]
        parts["junction to body (capbd)"] = p["capbd"]
    elif g in on:
        # gate on the node (OTA input)
        parts["gate to drain (-cgd + cgdo)"] = -p["cgd"] + p["cgdo"]
        parts["gate to source and body (-cgs - cgb + cgso)"] = -p["cgs"] - p["cgb"] + p["cgso"] + p["cgbo"]
    elif s in on and b in on:
        # source and body on the node (follower)
        parts["to gate (-cgs - cgb + cgso)"] = -p["cgs"] - p["cgb"] + p["cgso"] + p["cgbo"]
        parts["to drain (-cds - cdb, capbd)"] = -p["cds"] - p["cdb"] + p["capbd"]
    return parts


def python_budget(args):
    """The same arithmetic as theory::phase_budget, as a check of the Rust program."""
    fs, fw, sd, og, wi, z, c, rl, fu, r, frac, hz = args
    cap = fs + fw + sd + og + wi
    y = math.hypot(2 * math.pi * hz * cap, 1 / z)
    w = 2 * math.pi * hz
    ratio = math.hypot(w * c, 2 / rl) / math.hypot(w * c, 2 * math.pi * fu * c)
    return {"c_x1": cap, "y_x1": y, "cm_ratio": ratio, "error_deg": math.degrees(y * r / abs(frac) * ratio)}


def rust_budget(args):
    if not RUST.exists():
        sys.exit(f"budget: {RUST} is not built; run cargo build --release in phase_budget/")
    text = subprocess.run([str(RUST)] + [f"{a:.9e}" for a in args], check=True, capture_output=True, text=True).stdout
    result = {k: float(v) for k, v in (line.split() for line in text.splitlines())}
    check = python_budget(args)["error_deg"]
    if abs(result["error_deg"] - check) > 1e-6 * abs(check):
        sys.exit(f"budget: theory::phase_budget gives {result['error_deg']} deg, the same formula here {check}")
    return result


def signed_error(vp, vn):
    """Bench figure 180 - |phase(OUTP/OUTN)|, in degrees."""
    return 180 - abs(math.degrees(cmath.phase(vp / vn)))


def main(outdir, corner):
    outdir = Path(outdir)
    dc, cap, op, ac, devices = read_log(outdir / "budget.log")
    lines = []
    say = lines.append
    result = {"corner": corner}

    # bench figure
    bench = ac["bench"]
    vp, vn = bench["v.outp"], bench["v.outn"]
    error_bench = signed_error(vp, vn)
    result["error_bench_deg"] = error_bench

    # R from the 1 kHz run; R12 is two of the same units in parallel
    low = ac["low"]
    r = ((low["v.xdut.x1"] - low["v.xdut.x2"]) / low["i.vx1_rdeg"]).real
    r12 = r / R_UNITS / R12_UNITS_PARALLEL
    result["r_ohms"] = r

    # capacitances on x1 by part
    groups = defaultdict(lambda: defaultdict(float))
    for name, nets in devices.items():
        if "x1" not in nets:
            continue
        part = name[1:].split("_")[0]
        for what, farads in mos_caps(op, name, nets).items():
            groups[part][what] += farads
    groups["rdeg"]["substrate, X1 end of unit 0 (cap_p2ps)"] = cap[("xrdeg_0", "xc0")]
    total_all = sum(sum(v.values()) for v in groups.values())

    # to AC-quiet nodes only: the follower's gate and drain move with the signal path, and the OTA's tail
    # follows its input common mode
    effective = {
        "follower_source": 0.0,
        "follower_well": 0.0,
        "sink_drain": sum(groups["sink1"].values()),
        "ota_gate": groups["ota1"]["gate to drain (-cgd + cgdo)"],
        "wiring": groups["rdeg"]["substrate, X1 end of unit 0 (cap_p2ps)"],
    }
    naive = dict(effective)
    naive["follower_source"] = sum(groups["mf1"].values())
    naive["ota_gate"] = sum(groups["ota1"].values())
    result["c_x1"] = {k: {kk: vv for kk, vv in v.items()} for k, v in groups.items()}

    # sink impedance: degenerated source from the finger sums, and measured with its boost loop at 20 MHz
    sink = [op[n] for n, nets in devices.items() if n.startswith("xsink1_")]
    gm = sum(p["gm"] for p in sink)
    gds = sum(p["gds"] for p in sink)
    gmbs = sum(p["gmbs"] for p in sink)
    ro = 1 / gds

    def degenerated(r12_ohms):
        return ro + r12_ohms + ro * r12_ohms * (gm + gmbs)

    z_sink_500 = degenerated(R12_NOMINAL)
    z_sink_corner = degenerated(r12)
    y_sink = bench["i.vx1_sink1"] / bench["v.xdut.x1"]
    c_sink_ac = y_sink.imag / OMEGA
    result.update(sink_gm=gm, sink_gds=gds, sink_gmbs=gmbs, z_sink_500=z_sink_500, z_sink_corner=z_sink_corner,
                  z_sink_ac=abs(1 / y_sink), r_sink_ac=1 / y_sink.real, c_sink_ac=c_sink_ac)

    # measured |Y_X1|: everything on x1 except R and the follower, plus the follower's gate current
    v1 = bench["v.xdut.x1"]
    y_ota = bench["i.vx1_ota1"] / v1
    y_gate = (bench["i.vf1_mf1"] + bench["i.vx1_mf1"]) / v1
    y_rsub = (bench["i.vx1_rdeg"] + bench["i.vx2_rdeg"]) / v1
    y_x1 = y_sink + y_ota
    result.update(y_x1_ac=abs(y_x1), y_ota_ac=abs(y_ota), y_mf1_gate_ac=abs(y_gate), y_rsub_ac=abs(y_rsub))

    # common-mode ratio at the outputs and the CMFB loop
    zcm = (ac["out_cm"]["v.outp"] + ac["out_cm"]["v.outn"]) / 2
    zdm = (ac["out_dm"]["v.outp"] - ac["out_dm"]["v.outn"]) / 2
    ratio = zcm / zdm
    loop, unity, margin, loop_dc, loop_f0 = tian(outdir)
    result.update(zcm_zdm=abs(ratio), zcm_zdm_phase_deg=math.degrees(cmath.phase(ratio)), cmfb_unity_hz=unity,
                  cmfb_margin_deg=margin, cmfb_dc_gain=abs(loop_dc), cmfb_loop_at_f0=abs(loop_f0))
    ratio_from_loop = abs((1 / (1 + loop_f0)) * (zcm * (1 + loop_f0)) / zdm) if loop_f0 else None

    # theory, through the crate's own function
    def theory(c, z_sink, fu):
        return rust_budget([c["follower_source"], c["follower_well"], c["sink_drain"], c["ota_gate"], c["wiring"],
                            z_sink, C_LOAD, R_LOAD, fu, r, FRACTION, HERTZ])

    th = theory(effective, z_sink_corner, unity)
    th_500 = theory(effective, z_sink_500, unity)
    th_naive = theory(naive, z_sink_corner, unity)
    result.update(theory_deg=th["error_deg"], theory_500_deg=th_500["error_deg"], theory_naive_deg=th_naive["error_deg"],
                  theory_y_x1=th["y_x1"], theory_ratio=th["cm_ratio"])

    # the same formula with the measured factors, in magnitude and with phases kept
    formula_measured = math.degrees(abs(y_x1) * r / FRACTION * abs(ratio))
    formula_complex = math.degrees((y_x1 * r / FRACTION * ratio).imag)
    result.update(formula_measured_deg=formula_measured, formula_complex_deg=formula_complex)

    # split of the bench error: each leak current times the measured transfer from its node to the outputs
    d = (vp - vn) / 2
    leaks = {
        "sink1 (x1)": ("inj_x1", bench["i.vx1_sink1"]),
        "ota1 gate (x1)": ("inj_x1", bench["i.vx1_ota1"]),
        "R to substrate": ("inj_x1", bench["i.vx1_rdeg"] + bench["i.vx2_rdeg"]),
        "mf1 gate (f1)": ("inj_f1", bench["i.vf1_mf1"] + bench["i.vx1_mf1"]),
        "fold1 (f1)": ("inj_f1", bench["i.vf1_fold1"]),
        "sink2 (x2)": ("inj_x2", bench["i.vx2_sink2"]),
        "ota2 gate (x2)": ("inj_x2", bench["i.vx2_ota2"]),
        "mf2 gate (f2)": ("inj_f2", bench["i.vf2_mf2"] + bench["i.vx2_mf2"]),
        "fold2 (f2)": ("inj_f2", bench["i.vf2_fold2"]),
    }
    split = {}
    for name, (tag, amps) in leaks.items():
        out = ac[tag]
        c = -amps * (out["v.outp"] + out["v.outn"]) / 2
        split[name] = math.degrees((2 * c / d).imag)
    # the intended current itself, through any difference between the two sides' transfers
    i_diff = (bench["i.vx1_rdeg"] - bench["i.vx2_rdeg"]) / 2
    c_x1 = (ac["inj_x1"]["v.outp"] + ac["inj_x1"]["v.outn"]) / 2
    c_x2 = (ac["inj_x2"]["v.outp"] + ac["inj_x2"]["v.outn"]) / 2
    split["side mismatch of i"] = math.degrees((2 * (-i_diff * c_x1 + i_diff * c_x2) / d).imag)
    # sign of the bench figure: positive when |phase| falls short of 180
    sign = -1 if math.degrees(cmath.phase(vp / vn)) > 0 else 1
    split = {k: sign * v for k, v in split.items()}
    linear = math.degrees((2 * ((vp + vn) / 2) / d).imag) * sign
    result.update(split_deg=split, linear_total_deg=linear, split_sum_deg=sum(split.values()))

    # report
    say(f"corner {corner}: bench error {error_bench:.3f} deg (deck budget.sp, step bench)")
    say(f"  DC: x1 {dc['xdut.x1']:.4f} V, f1 {dc['xdut.f1']:.4f} V, outp {dc['outp']:.4f} V")
    say(f"  R {r:.1f} Ohm (1 kHz AC, (v(x1)-v(x2))/i(vx1_rdeg)), R12 = R/8 = {r12:.1f} Ohm")
    say("  C_X1 by part (op, fF):")
    for part, items in groups.items():
        for what, farads in items.items():
            say(f"    {part:6s} {what:45s} {farads * 1e15:8.2f}")
    say(f"    all device terminals on x1 {total_all * 1e15:.1f} fF; to AC-quiet nodes {sum(effective.values()) * 1e15:.1f} fF")
    say(f"  sink: gm {gm * 1e3:.3f} mS, gds {gds * 1e6:.2f} uS, gmbs {gmbs * 1e3:.3f} mS")
    say(f"    formula, R12 = 500 Ohm: {z_sink_500 / 1e3:.1f} kOhm; R12 = R/8: {z_sink_corner / 1e3:.1f} kOhm")
    say(f"    AC at 20 MHz with boost loop: |Z| {abs(1 / y_sink) / 1e3:.1f} kOhm = {1 / y_sink.real / 1e3:.1f} kOhm"
        f" || {c_sink_ac * 1e15:.1f} fF")
    say(f"  |Y_X1| AC {abs(y_x1) * 1e6:.2f} uS (sink {abs(y_sink) * 1e6:.2f}, ota1 {abs(y_ota) * 1e6:.3f});"
        f" theory {th['y_x1'] * 1e6:.2f} uS")
    say(f"    left out by the theory: mf1 gate {abs(y_gate) * 1e6:.3f} uS, R to substrate {abs(y_rsub) * 1e6:.3f} uS,"
        f" |v(x2)/v(x1)| {abs(bench['v.xdut.x2'] / v1):.4f}")
    say(f"  CMFB (Tian at cmfb_sense): unity {unity / 1e6 if unity else float('nan'):.1f} MHz,"
        f" margin {margin if margin is not None else float('nan'):.1f} deg, DC gain {abs(loop_dc):.1f},"
        f" |T(20 MHz)| {abs(loop_f0):.2f}")
    say(f"  |Zcm/Zdm| at 20 MHz: AC {abs(ratio):.4f} (phase {math.degrees(cmath.phase(ratio)):.1f} deg);"
        f" theory at the Tian unity {th['cm_ratio']:.4f}")
    say(f"  theory::phase_budget: {th['error_deg']:.3f} deg (sink R12=R/8); {th_500['error_deg']:.3f} deg (R12=500);"
        f" {th_naive['error_deg']:.3f} deg (every terminal cap on x1)")
    say(f"  ratio theory/bench: {th['error_deg'] / error_bench:.2f}")
    say(f"  formula with AC factors: {formula_measured:.3f} deg in magnitude, {formula_complex:.3f} deg keeping phases")
    say(f"  bench split by leak (deg), sum {sum(split.values()):.3f} against {linear:.3f} linearised:")
    for name, deg in split.items():
        say(f"    {name:16s} {deg:8.3f}")
    print("\n".join(lines))
    (outdir / "budget.json").write_text(json.dumps(result, indent=1, default=str) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
