# rigpair

rigpair is a generator, written in Rust, for analog blocks on open process kits. A block is described once
in Rust, with its sizes in a TOML file for each kit, and rigpair writes from that description its SPICE
netlist (the schematic for LVS), its GDS and its LEF abstract. The devices are drawn by our own code, not
by kit PCells. The first block is `s2d`, a tunable single-ended-to-differential V-I converter after
Wyszynski's bipolar design, on SKY130 and IHP SG13G2. The next is the fully differential OTA with CMFB that
serves as its gm-C integrator.

On SKY130 the whole converter exists as a transistor-level schematic, `s2d`, written by the generator from
`src/block/s2d.rs` and the sizes, and the sign-off holds that schematic to every row of the specification,
the DC rows and the AC and transient ones (phase, thd, step, startup and the noise stretch row). Three
of its matched groups are also drawn as cells: `s2d_sink_pair` (the two current sinks as a centroid pair in a
guard ring), `s2d_fold_pair` (the two PMOS fold sources as a centroid pair in an n-tap ring) and `s2d_rdeg`
(the degeneration resistor as four res_high_po units with dummies in a guard ring). The follower OTA is
drawn once as `s2d_ota`, which the converter will place twice, mirrored. Its input pair, its NMOS mirror
with the second stage and its PMOS tail with the load each sit in one row between dummies and in a ring of
their own, and the Miller capacitor is a cap_mim_m3_1 drawn by our code. The same code draws the sinks'
boost amplifier. `s2d_followers` holds the two followers, each in its own isolated p-well on its source, in one deep
n-well. The bias block is drawn as `s2d_bias`: the replica of R as 41 res_high_po units of R's own
kind in two rows with dummies in a p-tap ring, the IBIAS mirror, the VBP diode with the replica PMOS and the
amplifier's NMOS mirror each in one row between dummies, the amplifier's lvt pair in its own n-tap ring, and
the V12 capacitor. The sinks are drawn as `s2d_sinks`, which holds the sink pair, the two R12 resistors as
one row of four res_high_po units between dummies (interleaved ABBA, so that both sides share a centroid) and
the two boosts, and each boost senses its sink's source at R12 on a line of its own. The output loads and
the common-mode feedback are drawn as `s2d_cmfb`, with the sense legs and the slow path's input resistor in
one array and the bypass capacitors next to the sense node. The layout of the whole converter, which places
these parts, is not drawn yet. `doc/design.rst` explains the design, and `signoff/pending` lists everything of
the specification that is not built or not met yet.

## Commands

| command | what it does |
| --- | --- |
| `make views` | builds the generator and writes `build/sky130/{gds,spice,lef}/CELL.*` for every cell (a cell that is only a schematic gets no GDS or LEF) |
| `make check` | the test command: `cargo test`, then `make views`, prints `signoff/pending`, and runs `signoff run signoff/s2d_sky130.toml` |
| `make update-views` | copies the freshly built SPICE and LEF views over the committed ones in `views/` |
| `make nodeset` | rewrites the benches' starting guesses, `signoff/s2d_nodeset.spice`, from the tt operating point of the converter; run it after a change that moves that point |

`make views` runs `target/debug/rigpair build --kit sky130 --out build/sky130`, which reads
`designs/s2d/sky130.toml`. A kit that rigpair does not know, a missing sizes file or a garbled one ends the
run with an error before anything is written.

## The sign-off

The project needs the `signoff` command of this machine, with Magic, Netgen, KLayout and ngspice, and the
SKY130 kit under `$PDK_ROOT`. `signoff run` is the project's sign-off: it runs DRC, LVS, extraction, the LEF
check, the comparison of the committed views with the rebuilt ones, and the specification's benches after
extraction. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
is on the pending list, which is where the project stands until every row of the specification is built
and met.

The locked specification is copied from the shared lock with `rsync -rl --exclude pending` into `signoff/`
and included by `signoff/s2d_sky130.toml`. Its limits are never changed here.

The corner crossings outside CI (slow and cold, fast and hot at low supply, and the two with swapped
resistor corners) are in `signoff/s2d_sky130_crossings.toml`, which CI does not run. One bench at one
crossing runs with, for example,
`signoff sim signoff/s2d_sky130_crossings.toml thd --corner slow_cold --schematic --samples 0`.

## Continuous integration

`.ci/run` installs what the build uses, sets a cargo home of its own so that an empty `HOME` works, and
runs `make check`. It fails when the tests or the sign-off fail.

We time CI from a fresh clone of main, with the shared lock beside it, an empty `HOME`, and the whole run
held to two cores by `taskset -c 0,1` on the `bash .ci/run` that we start.

| run | wall time | of which |
| --- | --- | --- |
| `.ci/run` on commit 1ef3f64, two cores | 48 s | crate download and build 31 s, `cargo test` 12 s (three ngspice runs), `signoff run` about 6 s |
| `.ci/run` on commit 10393e2, two cores | 8 min 45 s | build and `cargo test` about 1.5 min (the leak test 27 s, the strip tests 21 s), `signoff run` about 7 min: the benches 352 s, the two faults 85 s |

The DC benches come to about 55 ngspice runs of the whole converter (gm, cm and headroom at the three
corners, dgm at both ends of the range, and gm, dgm and cm in 10 samples), most of them 15 to 25 s on one
core; each dgm run steps through ten DC sweeps. The budget of about 33 minutes of wall time for both kits
still holds, with the AC and transient benches and the extracted netlists still to come.

## Crates

The GDS and LEF writers use `gds21` and `lef21` at version 3.0.0-pre.2, as served by the registry.

## Layout of the repository

| path | contents |
| --- | --- |
| `src/` | the generator: `error`, `geom`, `kit`, `theory`, `cell`, `device`, `prim`, `sizes`, `block`, `write`, each importing only the ones before it |
| `kits/sky130.toml` | SKY130 layers, rules, model names and resistor model terms, as data |
| `designs/s2d/sky130.toml` | sizes of the converter on SKY130 |
| `benches/` | the ngspice decks of the benches and the scripts that read the headroom and THD benches |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `views/` | committed SPICE and LEF views, compared with the rebuilt ones in CI |
| `tests/`, `tests/cases/` | our tests and the inputs we wrote for them, among them behavioural stand-ins of the converter for the bench tests (`tests/benches.rs` for the DC benches, `tests/dynamic.rs` for the others) |
| `doc/` | design notes, the review table and the runs they name (`doc/runs/`: the phase budget against the bench, the CMFB loop gain, the noise split and the reviews' decks) |
