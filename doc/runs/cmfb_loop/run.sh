#!/bin/sh
# Loop gain of the CMFB at one corner, into a run folder.
# usage: run.sh CORNER_HEADER GM_END RUN_FOLDER
# The corner headers are the sign-off's own (the lines above the bench in its run.sp files: tt.sp, slow_hot.sp,
# fast_cold.sp); the ss, -40 C crossing is slow_hot.sp with .temp -40.
set -e
here=$(cd "$(dirname "$0")" && pwd)
repo=$(cd "$here/../../.." && pwd)
mkdir -p "$3"
"$here/probe.sh" "$repo/build/sky130/spice/s2d.spice" > "$3/s2d_probe.spice"
{
    echo "* s2d CMFB loop gain, $(basename "$1" .sp), gm_end=$2"
    echo ".include $1"
    echo ".param gm_end=$2"
    echo ".include $repo/signoff/s2d_nodeset.spice"
    echo ".include $3/s2d_probe.spice"
    tail -n +2 "$here/loop.sp"
} > "$3/deck.sp"
cd "$3" && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2> run.err
grep -E '^(crossover_mhz|margin_deg) = ' "$3/run.log"
