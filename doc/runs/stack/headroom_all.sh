#!/bin/sh
# Headroom of the extracted converter at the three corners and at every crossing, with the worst devices
# by the nets they touch. Run from the project's root after make views; writes doc/runs/stack/LABEL/.
label=${1:?usage: headroom_all.sh LABEL}
out=doc/runs/stack/$label
mkdir -p "$out"
: > "$out/headroom.txt"
for corner in tt slow_hot fast_cold; do
    signoff sim signoff/s2d_sky130.toml headroom --corner $corner --samples 0 | grep '^headroom' >> "$out/headroom.txt"
    python3 doc/runs/stack/worst.py build/signoff/s2d_sky130.sim.headroom/spec/headroom/$corner >> "$out/headroom.txt"
done
for corner in slow_cold fast_hot_low slow_low_res fast_high_res sf fs sf_hot_low fs_hot_low sf_cold_high fs_cold_high; do
    signoff sim signoff/s2d_sky130_crossings.toml headroom --corner $corner --samples 0 | grep '^headroom' >> "$out/headroom.txt"
    python3 doc/runs/stack/worst.py build/signoff/s2d_sky130_crossings.sim.headroom/spec/headroom/$corner >> "$out/headroom.txt"
done
