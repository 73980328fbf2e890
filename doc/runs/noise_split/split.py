#!/usr/bin/env python3
"""Integrated input-referred noise of doc/runs/noise_split/split.sp, summed in power over each part."""

import collections
import math
import os
import re
import sys

SHARE = re.compile(r"^inoise_total\.m\.xdut\.x([a-z]+?)(\d*)_\S*?\.msky130_fd_pr__\w+ = (\S+)$")
TOTAL = re.compile(r"^inoise_total = (\S+)$")

log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
parts = collections.Counter()
total = None
with open(log) as lines:
    for line in lines:
        line = line.strip()
        share = SHARE.match(line)
        if share:
            parts[share.group(1)] += float(share.group(3)) ** 2
            continue
        found = TOTAL.match(line)
        if found:
            total = float(found.group(1))
if total is None or not parts:
    print("split: no noise totals in run.log", file=sys.stderr)
    sys.exit(1)
print(f"total_uvrms = {1e6 * total:.4g}")
for part, power in parts.most_common():
    print(f"{part}_uvrms = {1e6 * math.sqrt(power):.4g}")
