#!/bin/sh
# The same LVS against a copy of the flat schematic in which each boost amplifier senses the other sink's
# source; it must fail. Run from the project's root after make views.
set -e
copy=$(mktemp -d)
mkdir -p "$copy/doc/runs/flat_lvs" "$copy/build/sky130"
cp -r build/sky130/gds build/sky130/lef "$copy/build/sky130/"
cp doc/runs/flat_lvs/flat_lvs.toml "$copy/doc/runs/flat_lvs/"
sed -e '/^XBOOST1_INN/s/ sink1_s / sink2_s /' -e '/^XBOOST2_INN/s/ sink2_s / sink1_s /' \
    doc/runs/flat_lvs/s2d_flat.spice > "$copy/doc/runs/flat_lvs/s2d_flat.spice"
cd "$copy"
if signoff run doc/runs/flat_lvs/flat_lvs.toml --only lvs; then
    echo "crossed.sh: the crossed senses passed LVS" >&2
    exit 1
fi
echo "crossed.sh: LVS refused the crossed senses"
