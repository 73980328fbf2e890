#!/usr/bin/env python3
"""Shape of one vocm.sh run: the closed loop's AC peak from VOCM to the output common mode, and the
step's overshoot, time of the peak and the decay of the excess after the peak (the time it takes to
fall to 1/e of the peak excess, and to 10 %)."""
import math
import sys

run = sys.argv[1]
log = open(f"{run}/run.log").read().split("\n")
for line in log:
    for key in ("peak_db", "peak_hz", "overshoot_pct", "t_peak"):
        if line.strip().startswith(key):
            print(line.strip())
rows = [list(map(float, l.split())) for l in open(f"{run}/vocm_tran.txt") if l.strip()]
t = [r[0] for r in rows]
cm = [r[1] for r in rows]
before = sum(c for x, c in zip(t, cm) if x < 19e-9) / max(1, sum(1 for x in t if x < 19e-9))
late = [c for x, c in zip(t, cm) if x > 520e-9]
settled = sum(late) / len(late)
swing = settled - before
ip = max(range(len(t)), key=lambda i: cm[i])
excess = [(c - settled) / swing for c in cm]
print(f"swing_mv = {1e3 * swing:.2f}")
print(f"peak_pct = {100 * excess[ip]:.2f} at {1e9 * (t[ip] - 20e-9):.1f} ns after the edge")
for frac, name in ((1 / math.e, "1/e"), (0.1, "10 %")):
    j = next((i for i in range(ip, len(t)) if excess[i] < frac * excess[ip]), None)
    if j is not None:
        print(f"excess falls to {name} of its peak at {1e9 * (t[j] - t[ip]):.1f} ns after the peak")
for ns in (5, 10, 20, 40, 80, 150, 300):
    i = min(range(len(t)), key=lambda k: abs(t[k] - 20e-9 - ns * 1e-9))
    print(f"excess at {ns} ns = {100 * excess[i]:.2f} %")
