#!/bin/sh
# Sizes changed directly in an extracted s2d netlist, for quick trials with vocm.sh. The wiring is the
# netlist's own and does not follow the change, so a trial is only a guide until the generator builds it.
# usage: edit.sh NETLIST EDIT... > EDITED_NETLIST
# EDIT: slowcap31 slowcap44 bypass12 bypass14 fastpair12 fastpair8 slowpair8 slowpair4 slowtail1 slowtail05 sense20f
netlist=$1
shift
script=""
for edit in "$@"; do
    case $edit in
        slowcap31) e='s/^\(X[0-9]* xcmfb_slow VSS sky130_fd_pr__cap_mim_m3_1\) l=22 w=22/\1 l=31 w=31/' ;;
        slowcap44) e='s/^\(X[0-9]* xcmfb_slow VSS sky130_fd_pr__cap_mim_m3_1\) l=22 w=22/\1 l=44 w=44/' ;;
        bypass12) e='s/^\(X[0-9]* xcmfb_sense OUT[PN] sky130_fd_pr__cap_mim_m3_1\) l=10 w=10/\1 l=12 w=12/' ;;
        bypass14) e='s/^\(X[0-9]* xcmfb_sense OUT[PN] sky130_fd_pr__cap_mim_m3_1\) l=1[02] w=1[02]/\1 l=14 w=14/' ;;
        fastpair12) e='/xcmfb_ftail VDD sky130_fd_pr__pfet_01v8_lvt/ s/ w=16 / w=12 /' ;;
        fastpair8) e='/xcmfb_ftail VDD sky130_fd_pr__pfet_01v8_lvt/ s/ w=16 / w=8 /' ;;
        slowpair8) e='/xcmfb_stail VDD sky130_fd_pr__pfet_01v8_lvt/ s/ w=16 / w=8 /' ;;
        slowpair4) e='/xcmfb_stail VDD sky130_fd_pr__pfet_01v8_lvt/ s/ w=16 / w=4 /' ;;
        slowtail1) e='/^X[0-9]* xcmfb_stail bias_vbp VDD VDD/ s/ w=2 / w=1 /' ;;
        slowtail05) e='/^X[0-9]* xcmfb_stail bias_vbp VDD VDD/ s/ w=2 / w=0.5 /' ;;
        sense20f) e='s/^\.ends s2d/Cextra xcmfb_sense VSS 20f\n.ends s2d/' ;;
        *) echo "unknown edit $edit" >&2; exit 1 ;;
    esac
    script="$script$e
"
done
sed -e "$script" "$netlist"
