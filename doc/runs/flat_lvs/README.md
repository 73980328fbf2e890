# LVS of the assembled converter against the flat schematic

Until commit 39fb21f the generator wrote the converter twice: as the flat schematic of `s2d::schematic`, which
sized the block and which the benches ran on, and as the netlist of the placement, one instance of each
part's own subcircuit on the nets that the top cell's routes join. Before the flat schematic was retired,
the sign-off's LVS compared the layout of the assembled converter with it once.

`flat_lvs.toml` names `s2d_flat.spice` (the flat schematic written from commit 39fb21f) as the schematic of
`s2d` and the layout that `make views` builds. The run

    make views
    signoff run doc/runs/flat_lvs/flat_lvs.toml --only lvs -v

on commit 39fb21f gave `PASS lvs 1 of 1 items passed`, with `s2d: 676 devices and 19 ports match`. The sign-off's
LVS compares device kinds, sizes within 1 % (after parallel devices and series resistors are merged and
shorted dummies dropped) and the ports; resistor bodies are not compared.

The part check that this run replaces could not see two identical halves crossed (the listed miss
`rigpair:miss:crossed_halves`). `crossed.sh` runs the same LVS on a copy of the flat schematic in which
each boost amplifier senses the other sink's source. On commit 39fb21f it failed as it must, with "devices wired
differently in the layout".
