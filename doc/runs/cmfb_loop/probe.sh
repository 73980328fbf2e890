#!/bin/sh
# Probe copy of the s2d netlist for loop.sp. The CMFB sense node is split into
# cmfb_sense (the sense legs) and cmfb_sense_in (the inputs of both paths), and
# both halves are brought out as two extra pins.
# usage: probe.sh NETLIST > PROBE_NETLIST
sed -e 's/^\(\.subckt s2d .*\)$/\1 cmfb_sense cmfb_sense_in/' \
    -e 's/^\(XCMFB_FSENSE_[0-9]* cmfb_fdiode\) cmfb_sense /\1 cmfb_sense_in /' \
    -e 's/^\(XCMFB_RS_[0-9]*\) cmfb_sense /\1 cmfb_sense_in /' "$1"
