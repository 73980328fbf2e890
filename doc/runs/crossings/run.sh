#!/bin/bash
# Every crossing of signoff/s2d_sky130_crossings.toml with the benches of the specification's rows, cm in 10 samples
# Run from the project's root after make views: doc/runs/crossings/run.sh
set -uo pipefail

signoff sim signoff/s2d_sky130_crossings.toml headroom phase cm thd startup step \
    --corner slow_cold,fast_hot_low,fast_hot_high,slow_low_res,fast_high_res,sf,fs,sf_hot_low,fs_hot_low,sf_cold_high,fs_cold_high \
    --samples 10 -j 4 --out build/signoff/crossings_all > build/crossings_all.txt
