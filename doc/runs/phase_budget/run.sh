#!/bin/bash
# Phase budget of s2d at one corner: ./run.sh CORNER NETLIST [OUTDIR]
# CORNER names $HEADERS/CORNER.sp, a corner header as the sign-off writes it; OUTDIR defaults to runs/CORNER.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
corner=$1
netlist=$(realpath "$2")
outdir=$(realpath -m "${3:-$here/runs/$corner}")
gm_end=${GM_END:-0}

python3 "$here/make_deck.py" "$corner" "$netlist" "$outdir" "$gm_end"

# ngspice writes the Tian data into its working directory
cd "$outdir"
OMP_NUM_THREADS=1 ngspice -b budget.sp > budget.log 2>&1
grep -q "@@done" budget.log || { echo "ngspice did not finish, see $outdir/budget.log" >&2; exit 1; }

python3 "$here/budget.py" "$outdir" "$corner" | tee summary.txt
