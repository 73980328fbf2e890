#!/usr/bin/env python3
"""The two paths against the whole loop, from the loop.txt of run.sh's three modes in one folder's
both/, fast/ and slow/ (or three paths given). Prints the hand-over, where |T_slow| = |T_fast|, with the
phase of each path there, the deepest phase dip of the whole loop between 100 kHz and a third of its
crossover, and a table of the three at some frequencies. T_fast + T_slow is given against T."""
import cmath
import math
import sys

def load(path):
    rows = [list(map(float, line.split())) for line in open(path) if line.strip()]
    f = [r[0] for r in rows]
    t = [10 ** (r[1] / 20) * cmath.exp(1j * math.radians(r[3])) for r in rows]
    return f, t

def unwrap(ts):
    out, prev = [], 0.0
    for t in ts:
        d = math.degrees(cmath.phase(t))
        d += 360 * round((prev - d) / 360)
        out.append(d)
        prev = d
    return out

base = sys.argv[1]
paths = sys.argv[2:5] if len(sys.argv) > 2 else [f"{base}/{m}/loop.txt" for m in ("both", "fast", "slow")]
f, tb = load(paths[0])
_, tf = load(paths[1])
_, ts = load(paths[2])
pb, pf, ps = unwrap(tb), unwrap(tf), unwrap(ts)
db = lambda t: 20 * math.log10(abs(t))
cross = next(f[i] for i in range(len(f) - 1, 0, -1) if abs(tb[i - 1]) >= 1 > abs(tb[i]))
hand = next(i for i in range(len(f)) if abs(ts[i]) < abs(tf[i]))
band = [i for i in range(len(f)) if 1e5 < f[i] < cross / 3]
dip = min(band, key=lambda i: pb[i])

print(f"handover_mhz = {f[hand] / 1e6:.4g} at {db(tf[hand]):.1f} dB, fast {pf[hand]:.1f} deg, slow {ps[hand]:.1f} deg")
print(f"dip_deg = {pb[dip]:.1f} at {f[dip] / 1e6:.3g} MHz, {db(tb[dip]):.1f} dB")
print("| f (MHz) | T (dB, deg) | T_fast | T_slow | T_fast + T_slow |")
print("| --- | --- | --- | --- | --- |")
for fr in (0.01, 0.1, 0.3, 1, 2, 3, 5, 10, 20, 50, 100):
    i = min(range(len(f)), key=lambda k: abs(math.log(f[k] / (fr * 1e6))))
    s = tf[i] + ts[i]
    cells = [f"{db(x):.1f}, {p:.0f}" for x, p in ((tb[i], pb[i]), (tf[i], pf[i]), (ts[i], ps[i]))]
    cells.append(f"{db(s):.1f}, {math.degrees(cmath.phase(s)):.0f}")
    print(f"| {fr:g} | " + " | ".join(cells) + " |")
