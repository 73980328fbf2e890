# rigpair

rigpair is a generator, written in Rust, for analog blocks on open process kits. A block is described once
in Rust, with its sizes in a TOML file for each kit, and rigpair writes from that description its SPICE
netlist (the schematic for LVS), its GDS and its LEF abstract. The devices are drawn by our own code, not
by kit PCells. The first block is `s2d`, a tunable single-ended-to-differential V-I converter after
Wyszynski's bipolar design, on SKY130 and IHP SG13G2. The next is the fully differential OTA with CMFB that
serves as its gm-C integrator.

On SKY130 the converter is laid out whole as the cell `s2d`, which places the parts below and routes them.
Its netlist is written from the same placement, one instance of each part's own subcircuit, so the SPICE,
GDS and LEF of every cell come from one description. The sign-off judges every cell in drc, lvs, pex and
lef, and holds the extracted converter to every row of the specification at the three corners and in the
10 mismatch samples. `doc/design.rst` explains the design and the cells, and `signoff/pending` lists
everything of the specification that is not built or not met yet. The specification's rows are taken at the
operating conditions in the table that opens "The converter schematic" in `doc/design.rst`: VOCM at 0.55 V,
REF at 0.42 V, IBIAS of 10 uA and the test load of 5 kOhm across the outputs with 0.5 pF on each.

| cell | part |
| --- | --- |
| `s2d_followers` | the two followers, each in its own isolated p-well on its source, in one deep n-well |
| `s2d_sinks` | the sink pair (`s2d_sink_pair`), the two R12 resistors interleaved in one row and the two boost amplifiers |
| `s2d_fold_pair` | the two PMOS fold sources as a centroid pair in an n-tap ring |
| `s2d_rdeg` | R as four res_high_po units with dummies in a guard ring |
| `s2d_ota` | the follower OTA, drawn once to be placed twice; the same code draws the boost amplifiers |
| `s2d_rows` | both steering rows and their trim units, interleaved, in one n-tap ring |
| `s2d_cmfb` | the output loads and both CMFB paths with the sense legs and the MIM capacitors |
| `s2d_bias` | the reference mirror, VBP, the replica loop with its strips of R's own kind and the V12 capacitor |
| `s2d_drivers` | the code logic, our own inverters and NOR gates |
| `s2d` | the converter: every part above placed once (the OTA twice) and routed, with a met5 supply comb |

## Devices

The specification's device list for SKY130 names res_xhigh_po for the resistors and pfet_01v8 for the PMOS.
The converter uses two other devices of the same kit, and each stands as a row of `signoff/pending` until
analysis and three recorded attempts with the listed device show it out of reach.

| device | used for | listed device | why |
| --- | --- | --- | --- |
| `sky130_fd_pr__res_high_po` | every resistor (R, R12, the replica, the CMFB sense legs) | res_xhigh_po | the sign-off's model library drops res_xhigh_po's temperature terms, so R would stay flat from -40 to 125 C, and its voltage term sent the DC benches to false operating points |
| `sky130_fd_pr__pfet_01v8_lvt` | the input pairs of the follower OTAs, the bias amplifier and the CMFB | pfet_01v8 | a pfet_01v8 pair needs over 1 V of VSG at ss, -40 C and 1.62 V, which left the headroom at -159 mV, against +31 mV with lvt pairs |

Every other device is `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` or the MIM capacitor
`sky130_fd_pr__cap_mim_m3_1`. The run `doc/runs/device_list/strip_temp.sp` gives one 2.85 x 10 um strip of
each resistor at -40, 27 and 125 C (7.20, 7.21 and 7.19 kOhm against 1.249, 1.282 and 1.354 kOhm).
`doc/design.rst` ("Low-threshold input pairs", "Degeneration resistor" and "R over temperature") has the
headroom figures and the resistor models.

## Commands

| command | what it does |
| --- | --- |
| `make views` | builds the generator and writes `build/sky130/{gds,spice,lef}/CELL.*` for every cell |
| `make check` | the test command: `cargo test`, then `make misses`, then `make views` and `make rules`, prints `signoff/pending`, and runs `signoff run signoff/s2d_sky130.toml` |
| `signoff run signoff/s2d_sky130.toml -D form=full` | the sign-off with the long forms of the THD, step and start-up decks, for the datasheet; CI runs the short forms (`doc/runs/short_forms`) |
| `make rules` | builds the views and runs our guard-ring check, `rules/guard_ring.py`, on every GDS; it fails when a matched group lacks a closed ring of its own on the right net |
| `make misses` | runs the listed misses, the ignored tests that each stand on a `rigpair:miss:` row of `signoff/pending`, and prints their results; their failures do not fail the build |
| `make update-views` | copies the freshly built SPICE and LEF views over the committed ones in `views/` |
| `make nodeset` | extracts the converter (`signoff extract`) and rewrites the benches' starting guesses, `signoff/s2d_nodeset.spice`, from the tt operating point of the extracted netlist under its names; run it after a change to the layout or to that point, since a guess on a net that the simulated netlist lacks fails the bench run |
| `make nodeset-rc` | the same from the extraction with wire resistance, `signoff/s2d_nodeset_rc.spice`, for `signoff/s2d_sky130_rc.toml` |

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

The corner crossings outside CI (slow and cold, fast and hot at low and at high supply, the two with swapped
resistor corners, and sf and fs) are in `signoff/s2d_sky130_crossings.toml`, which CI does not run. They run on the
extracted netlist of the converter, as CI does, one bench at one crossing at a time, for example
`signoff sim signoff/s2d_sky130_crossings.toml thd --corner slow_cold --samples 0` after `make views`.

`signoff/s2d_sky130_rc.toml` is the CI configuration with wire resistance on `s2d`, also outside CI, with a
1 pS shunt on every node so that Newton settles on that netlist. `doc/runs/rc` compares its gm, dgm and phase
figures at tt with the CI extraction.

## Continuous integration

`.ci/run` installs what the build uses, sets a cargo home of its own so that an empty `HOME` works, and
runs `make check`. It fails when the tests or the sign-off fail.

We time CI from a fresh clone of main, with the shared lock beside it, an empty `HOME`, and the whole run
held to two cores by `taskset -c` on the `bash .ci/run` that we start (cores 0 and 1, except cores 6 and 7
for d790cea).

| run | wall time | of which |
| --- | --- | --- |
| `.ci/run` on commit 1ef3f64, two cores | 48 s | crate download and build 31 s, `cargo test` 12 s (three ngspice runs), `signoff run` about 6 s |
| `.ci/run` on commit 10393e2, two cores | 8 min 45 s | build and `cargo test` about 1.5 min (the leak test 27 s, the strip tests 21 s), `signoff run` about 7 min: the benches 352 s, the two faults 85 s |
| `.ci/run` on commit d790cea, two cores | 22 min 3 s | build and `cargo test` about 1.5 min, `signoff run` about 20.5 min: the benches 1073 s, the two faults 125 s, drc, lvs and pex of the ten drawn cells 36 s |
| `.ci/run` on commit c0b50b7, two cores | 18 min 12 s | `signoff run` about 16 min: the benches 881 s, the two faults 99 s; the listed misses and the new bench tests add under a minute to `cargo test` |
| `.ci/run` on commit 93dfa9f, two cores | 20 min 48 s | every row judged on the extracted converter: `signoff run` about 19.5 min, the benches 1013 s (about 80 runs), the two faults 116 s, drc of the eleven cells 26 s and lvs and pex 35 s each |
| `.ci/run` on commit 3364623, two cores | 13 min 49 s | the same benches on a quieter machine: the benches 641 s, the two faults 96 s, drc 20 s, lvs and pex 27 s each |
| `.ci/run` on commit c38d002, two cores | 13 min 31 s | the short bench forms, and the mismatch rows also at the corners: build and `cargo test` about 2 min, the benches 592 s (79 runs), the two faults 101 s, drc 28 s, lvs and pex 33 s each |
| `.ci/run` on commit 89a5c46, two cores | 11 min 6 s | with the guard-ring check and its fault, on a quieter machine: the benches 473 s (79 runs, 895 s on one core), the three faults 87 s, drc 25 s, lvs and pex 26 s each |
| `.ci/run` on commit b1261f6, two cores | 8 min 47 s | the CMFB sizes of a55abfd: the spec group 360 s, the three faults 72 s, drc 23 s, lvs and pex 25 s each |

The benches of the run on c38d002 took these times, summed over their runs on one core each. Other work ran
on the machine's other six cores at the time, so a quiet machine is somewhat faster.

| bench | runs | time | longest run |
| --- | --- | --- | --- |
| dgm | 26 | 339 s | 82 s (slow_hot) |
| step | 6 | 290 s | 55 s |
| thd | 6 | 119 s | 24 s |
| cm | 13 | 113 s | 15 s |
| startup | 3 | 111 s | 41 s |
| gm | 13 | 73 s | 18 s |
| headroom | 3 | 30 s | 13 s |
| phase | 6 | 25 s | 5 s |
| noise | 3 | 25 s | 11 s |
| all | 79 | 1123 s | |

The same benches took 1238 s on 3364623 before the short forms. The dgm runs at slow_hot are the longest,
because the tt guesses are far from that corner's operating point and every DC sweep steps gmin. With
SKY130 at 11 to 14 minutes on two cores, SG13G2 has about 45 minutes of the hour.

## Crates

The GDS and LEF writers use `gds21` and `lef21` at version 3.0.0-pre.2, as served by the registry.

## Layout of the repository

| path | contents |
| --- | --- |
| `src/` | the generator: `error`, `geom`, `kit`, `theory`, `cell`, `device`, `prim`, `sizes`, `block`, `write`, each importing only the ones before it |
| `kits/sky130.toml` | SKY130 layers, rules, model names and resistor model terms, as data |
| `designs/s2d/sky130.toml` | sizes of the converter on SKY130 |
| `benches/` | the ngspice decks of the benches and the scripts that read the headroom and THD benches |
| `rules/` | our own layout checks in KLayout Python, so far the guard-ring check |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `views/` | committed SPICE and LEF views, compared with the rebuilt ones in CI |
| `tests/`, `tests/cases/` | our tests and the inputs we wrote for them, among them behavioural stand-ins of the converter for the bench tests (`tests/benches.rs` for the DC benches, `tests/dynamic.rs` for the others) |
| `doc/` | design notes, the review table, the changed plan for the input stacks (`plan_stacks.rst`, not built) and the runs they name (`doc/runs/`: the short and full bench forms, wire resistance, the theory against the extracted benches, every crossing, the stack attempts, the bias amplifier's pair, THD away from the operating conditions, the CMFB's overshoot, the CMFB loop gain, the noise split and the reviews' decks) |
