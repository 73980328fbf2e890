#!/usr/bin/env python3
"""Figures of one loop.txt (frequency, dB, frequency, degrees from doc/runs/cmfb_loop/loop.sp):
the gain at 10 Hz and 1 kHz, the crossover and its margin, and the deepest phase dip below the
crossover, with its frequency and the gain there."""
import math
import sys

rows = [list(map(float, line.split())) for line in open(sys.argv[1]) if line.strip()]
f = [r[0] for r in rows]
db = [r[1] for r in rows]
deg = [r[3] for r in rows]
# continuous phase relative to 0 at DC
deg = [d - 360 * round(deg[0] / 360) for d in deg]


def at(freq):
    i = min(range(len(f)), key=lambda k: abs(math.log(f[k] / freq)))
    return db[i], deg[i]


# last fall through 0 dB
cross = None
for i in range(len(f) - 1):
    if db[i] >= 0 > db[i + 1]:
        t = db[i] / (db[i] - db[i + 1])
        cross = (f[i] * (f[i + 1] / f[i]) ** t, deg[i] + t * (deg[i + 1] - deg[i]))
out = {}
out["gain_10hz_db"] = db[0]
out["gain_1khz_db"], _ = at(1e3)
if cross:
    out["crossover_mhz"] = cross[0] / 1e6
    out["margin_deg"] = 180 + cross[1]
    below = [i for i in range(len(f)) if f[i] < cross[0] and f[i] > 1e3]
    i = min(below, key=lambda k: deg[k])
    out["dip_deg"] = deg[i]
    out["dip_mhz"] = f[i] / 1e6
    out["dip_gain_db"] = db[i]
for freq in (1e5, 1e6, 3e6, 1e7, 3e7):
    g, p = at(freq)
    out[f"at_{freq/1e6:g}mhz"] = f"{g:.1f} dB {p:.1f} deg"
for k, v in out.items():
    print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
