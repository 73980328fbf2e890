#!/bin/sh
# The rows of the extracted converter at the three corners and at fs_hot_low, one bench and corner at a
# time, with the verdict lines that signoff sim prints. Run from the project's root after make views.
label=${1:?usage: rows.sh LABEL [SAMPLES]}
samples=${2:-0}
out=doc/runs/stack/$label
mkdir -p "$out"
: > "$out/rows.txt"
for bench in phase thd cm step startup; do
    for corner in tt slow_hot fast_cold; do
        signoff sim signoff/s2d_sky130.toml $bench --corner $corner --samples $samples 2>&1 | grep -E "^($bench|row) " >> "$out/rows.txt"
    done
    signoff sim signoff/s2d_sky130_crossings.toml $bench --corner fs_hot_low --samples $samples 2>&1 | grep -E "^($bench|row) " >> "$out/rows.txt"
done
