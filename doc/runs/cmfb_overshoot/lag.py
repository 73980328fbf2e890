#!/usr/bin/env python3
"""Inputs of the two CMFB paths after the VOCM step of one vocm.sh run: the error of each path's input
(VOCM - sense for the fast pair, VOCM - slow_in for the slow pair), the slow integrating node, the
slow mirror's diode and the fast output diode's node, as changes from the level before the edge,
and the error integrated over the first 40 ns."""
import sys

rows = [list(map(float, line.split())) for line in open(f"{sys.argv[1]}/vocm_tran.txt") if line.strip()]
t = [r[0] for r in rows]
cm, sense, fast, slow, slow_in, sdiode = ([r[2 * k + 1] for r in rows] for k in range(6))
settled = sum(cm[-50:]) / 50
swing = settled - cm[0]
print("| ns after the edge | CM excess (%) | VOCM - sense (mV) | VOCM - slow_in (mV) | slow (mV) | sdiode (mV) | fast (mV) |")
print("| --- | --- | --- | --- | --- | --- | --- |")
for ns in (2, 4, 6, 8, 10, 15, 20, 30, 40, 60, 80, 120):
    i = min(range(len(t)), key=lambda k: abs(t[k] - 20e-9 - ns * 1e-9))
    print(f"| {ns} | {100 * (cm[i] - settled) / swing:.1f} | {50 - 1e3 * (sense[i] - sense[0]):.2f} | "
          f"{50 - 1e3 * (slow_in[i] - slow_in[0]):.2f} | {1e3 * (slow[i] - slow[0]):.2f} | "
          f"{1e3 * (sdiode[i] - sdiode[0]):.2f} | {1e3 * (fast[i] - fast[0]):.2f} |")
area_fast = area_slow = 0.0
for k in range(1, len(t)):
    if 20e-9 <= t[k] <= 60e-9:
        dt = 1e9 * (t[k] - t[k - 1])
        area_fast += dt * (50 - 1e3 * (sense[k] - sense[0]))
        area_slow += dt * (50 - 1e3 * (slow_in[k] - slow_in[0]))
print(f"error integrated over 40 ns: fast input {area_fast:.0f} mV ns, slow input {area_slow:.0f} mV ns")
print(f"slow node at the end: {1e3 * (slow[-1] - slow[0]):.2f} mV")
