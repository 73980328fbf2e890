#!/bin/bash
# Every bench at tt in both forms on the extracted converter, one run folder for each form and bench
# Run from the project's root after make views: doc/runs/short_forms/run.sh
set -euo pipefail

mkdir -p build/short_forms
for form in short full; do
    for bench in gm dgm cm headroom phase thd step startup noise; do
        at=()
        if [ "$bench" = dgm ]; then
            at=(--at gm_end=0,1)
        fi
        signoff sim signoff/s2d_sky130.toml "$bench" -D form="$form" --corner tt --samples 0 -j 1 \
            --out "build/short_forms/$form.$bench" "${at[@]}" > "build/short_forms/$form.$bench.txt"
    done
done
