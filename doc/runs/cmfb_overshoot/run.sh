#!/bin/sh
# Loop gain of the CMFB on the extracted converter at one corner, into a run folder.
# usage: run.sh CORNER_HEADER MODE RUN_FOLDER [NETLIST]
# CORNER_HEADER is the sign-off's own header, the lines above ".param gm_end" in a run.sp of
# `signoff sim signoff/s2d_sky130.toml step --corner CORNER --samples 0 --at gm_end=0`.
# MODE is both, fast or slow (probe.py). NETLIST defaults to build/extracted/s2d.spice, which
# `signoff extract signoff/s2d_sky130.toml s2d` writes after make views. Code 41 (gm_end = 0).
set -e
here=$(cd "$(dirname "$0")" && pwd)
repo=$(cd "$here/../../.." && pwd)
netlist=${4:-$repo/build/extracted/s2d.spice}
mkdir -p "$3"
python3 "$here/probe.py" "$netlist" "$2" > "$3/s2d_probe.spice"
{
    echo "* s2d CMFB loop gain, extracted, mode $2"
    grep -v '^\.param gm_end' "$1"
    echo ".param gm_end=0"
    echo ".include $repo/signoff/s2d_nodeset.spice"
    echo ".include $3/s2d_probe.spice"
    tail -n +2 "$repo/doc/runs/cmfb_loop/loop.sp"
} > "$3/deck.sp"
cd "$3" && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2> run.err
python3 "$here/shape.py" "$3/loop.txt"
