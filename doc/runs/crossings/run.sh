#!/bin/bash
# Every crossing of signoff/s2d_sky130_crossings.toml with the benches of the specification's rows: cm in the
# 10 samples, then every bench without mismatch. Run from the project's root after make views:
# doc/runs/crossings/run.sh
set -uo pipefail

crossings=slow_cold,fast_hot_low,fast_hot_high,slow_low_res,fast_high_res,sf,fs,sf_hot_low,fs_hot_low,sf_cold_high,fs_cold_high
signoff sim signoff/s2d_sky130_crossings.toml cm --corner $crossings --samples 10 -j 4 \
    --out build/signoff/crossings_cm > build/crossings_cm.txt
signoff sim signoff/s2d_sky130_crossings.toml headroom phase thd startup step cm --corner $crossings --samples 0 -j 4 \
    --out build/signoff/crossings_nom > build/crossings_nom.txt
