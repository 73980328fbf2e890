#!/bin/sh
# The CMFB loop at tt and fast_cold in the three modes of probe.py, and the two paths against the whole
# loop (compare.py), into results/LABEL_loop.txt. Run folders go under WORK.
# usage: loops.sh LABEL NETLIST HEADER_FOLDER WORK   (HEADER_FOLDER holds tt.sp and fast_cold.sp, see run.sh)
set -e
here=$(cd "$(dirname "$0")" && pwd)
label=$1 netlist=$2 headers=$3 work=$4
mkdir -p "$here/results"
out="$here/results/${label}_loop.txt"
: > "$out"
for corner in tt fast_cold; do
    for mode in both fast slow; do
        "$here/run.sh" "$headers/$corner.sp" $mode "$work/${label}_${corner}/$mode" "$netlist" > /dev/null
        echo "$label $corner $mode: $(grep -E '^(crossover_mhz|margin_deg) = ' "$work/${label}_${corner}/$mode/run.log" | tr '\n' ' ')" >> "$out"
    done
    python3 "$here/compare.py" "$work/${label}_${corner}" >> "$out"
done
