#!/bin/sh
# VOCM step and AC of the plain extracted converter at one corner, into a run folder.
# usage: vocm.sh CORNER_HEADER RUN_FOLDER [NETLIST]   (header and netlist as in run.sh)
set -e
here=$(cd "$(dirname "$0")" && pwd)
repo=$(cd "$here/../../.." && pwd)
netlist=${3:-$repo/build/extracted/s2d.spice}
mkdir -p "$2"
{
    echo "* s2d VOCM closed loop, extracted"
    grep -v '^\.param gm_end' "$1"
    echo ".param gm_end=0"
    echo ".include $repo/signoff/s2d_nodeset.spice"
    echo ".include $netlist"
    tail -n +2 "$here/vocm.sp"
} > "$2/deck.sp"
cd "$2" && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2> run.err
python3 "$here/tail.py" "$2"
