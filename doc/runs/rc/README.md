# Wire resistance on the converter

The sign-off extracts `s2d` with capacitances only. These runs extract it once more with wire resistance
(`parasitics = "rc"` on the cell `s2d`, in `signoff/s2d_sky130_rc.toml`, which CI does not run) and compare
gm_high, dgm_trimmed and phase_error at tt. Magic splits the converter's nets into 4,072 nodes joined by
47,375 wire resistors, from 18 mOhm to about 1e15 Ohm. It gives no resistance to `xcmfb_sense` and
`xcmfb_slow_in`, which stay whole nets, and its log names two labels whose wire it could not find and reports
149 of 230 nets extracted.

## Figures

All runs are on commit 95fcc4b, after `make views`, one after the other and pinned to cores 4 and 5, with
ngspice on one thread. Each time is the wall time of the whole `signoff sim` command, which includes the
extraction: about 5 s with "c" and 30 s with "rc".

| row | gm_end | c | rc | move | margin from c | move / margin |
| --- | --- | --- | --- | --- | --- | --- |
| gm_high | 1 | 247.773 uS | 237.565 uS | -10.21 uS | 97.77 uS (to 150) | 0.10 |
| dgm_trimmed | 0 | 0.0018685 % | 0.017891 % | +0.0160 % | 0.998 % (to 1) | 0.016 |
| dgm_trimmed | 1 | 0.00056345 % | 0.0053947 % | +0.0048 % | 0.999 % (to 1) | 0.005 |
| phase_error | 0 | 3.08736 deg | 3.05086 deg | -0.0365 deg | 6.91 deg (to 10) | 0.005 |
| phase_error | 1 | 1.08695 deg | 1.1239 deg | +0.0370 deg | 8.91 deg (to 10) | 0.004 |

No row moves by more than a fifth of its margin. gm_low falls from 74.725 to 71.629 uS, by the same 4.1 % as
gm_high, so the tuning ratio stays at 3.316. The trim search finds code 0 at both ends with and without wire
resistance, so dgm_trimmed equals the raw figure. With "rc" the raw error at the bottom code is g+ 71.622 uS
against g- 71.635 uS, which is still well under one trim step.

The phase bench gained the follower wells' junction (the kit's pw2dn diode of each drawn well, less the
extracted area term) after these runs. With it, on commit 97e4e2b at tt, `signoff sim CONFIG phase --corner
tt --samples 0 -j 2` gives these figures.

| row | gm_end | c | rc | move | margin from c | move / margin |
| --- | --- | --- | --- | --- | --- | --- |
| phase_error | 0 | 2.5968 deg | 1.0680 deg | -1.529 deg | 7.40 deg (to 10) | 0.21 |
| phase_error | 1 | 0.9269 deg | 0.3798 deg | -0.547 deg | 9.07 deg (to 10) | 0.06 |

With the wells, phase_error at the bottom code moves by just over a fifth of its margin, and it moves down,
so the CI extraction reads the higher error. Before the wells both extractions read about 3.07 degrees. The
phase figure is sensitive to small changes on X1 and F1 (see "Parasitics on X1, X2, F1 and F2" in the design
notes), and the cause of this move is not traced.

| run | c | rc |
| --- | --- | --- |
| gm | 10.7 s | 31.1 s |
| dgm, gm_end 0 | 19.7 s | 52.7 s |
| dgm, gm_end 1 | 19.3 s | 55.3 s |
| phase, gm_end 0 | 9.2 s | 29.9 s |
| phase, gm_end 1 | 7.5 s | 31.5 s |

The commands were, from the worktree's root:

    make views
    make nodeset-rc
    taskset -c 4,5 signoff sim CONFIG gm --corner tt --samples 0
    taskset -c 4,5 signoff sim CONFIG dgm --corner tt --samples 0 --at gm_end=0
    taskset -c 4,5 signoff sim CONFIG dgm --corner tt --samples 0 --at gm_end=1
    taskset -c 4,5 signoff sim CONFIG phase --corner tt --samples 0 --at gm_end=0
    taskset -c 4,5 signoff sim CONFIG phase --corner tt --samples 0 --at gm_end=1

with CONFIG `signoff/s2d_sky130.toml` for c and `signoff/s2d_sky130_rc.toml` for rc. `make nodeset-rc`
writes `signoff/s2d_nodeset_rc.spice` from the rc extraction. It guesses the same 43 nets as the CI
guesses, under the same names, since each split net keeps its plain name on one of its pieces.

## Convergence on the rc netlist

The benches ask for reltol 1e-6 and vntol 1e-9. On the rc netlist ngspice's Newton iteration never meets
that, not even from a guess on every one of the 4,072 nodes taken from a converged op at reltol 1e-3. It
converges with vntol 1e-6 or with reltol 1e-5, so the limit is the 1 nV step and not the starting point.
The wires of a few tens of milliohms raise the rounding error of each solution, and a high-impedance node
turns it into more than 1 nV. ngspice then steps gmin, steps the sources and last runs its transient
operating point. The first rc gm run, with the CI guesses and the CI `[spice]` section, was still at that
last stage when `signoff sim` stopped it after 30 minutes (1,830 s, no figure).

`signoff/s2d_sky130_rc.toml` therefore adds `rshunt=1e12`, 1 pS from every node to ground, and KLU for
speed. The benches' decks set reltol, abstol and vntol after the configuration's options, so these could not
be loosened there, and the decks were left alone. The shunt's effect was measured on the c netlist with
`doc/runs/rc/s2d_sky130_c_aids.toml` (the CI configuration plus the same options), same commit and commands:

| figure | c | c with shunt and KLU |
| --- | --- | --- |
| gm_high | 247.77 uS | 247.77 uS |
| dgm raw and trimmed, gm_end 0 | 0.0018685 % | 0.0019169 % |
| dgm raw and trimmed, gm_end 1 | 0.00056345 % | 0.00057816 % |
| phase_error, gm_end 0 and 1 | 3.0874, 1.087 deg | 3.0874, 1.087 deg |

The c-with-shunt runs took 8.6, 13.1, 15.6, 7.8 and 7.3 s in the order of the table above.

## The transient operating point gives a false dgm

`doc/runs/rc/s2d_sky130_rc_optran.toml` is the rc configuration without the shunt, with gmin and source
stepping turned off so that each DC point that Newton cannot settle goes straight to the transient operating
point. Its dgm run at gm_end 0 (same commit and command form, 196 s) ends in that fallback at 12 of its 20
DC points and reads g+ 71.629 and g- 71.630 uS, a raw error of 0.0015 %, where the run with the shunt reads
0.018 %.

The true figure was found by ngspice decks written for this check, not kept in the repository, that solve the bench's
circuit at code 41, trim 0 and IN at 0.41 and 0.43 V on the rc netlist of the same views. Each point first
converged at reltol 1e-3, and every node was then guessed from that point for a run at the benches' reltol and
abstol. Without the shunt at vntol 1e-6 the slopes are g+ 71.6223 and g- 71.6352 uS, and with the shunt at
vntol 1e-9 they are 71.6223 and 71.6351 uS. Without the shunt the point at 0.41 V still ended in the transient
operating point, but that transient started from the full guess at its own point. The shunt moves both output
currents by 12.6 nA alike at each point and leaves the slopes unchanged. The 0.018 % of the shunted bench is
therefore the rc figure. The transient operating point ends 10 us into a transient from the guesses on the 43
whole nets. Its error in each output's change over the 20 mV step, 0.1 to 0.14 nA, is of the size of the whole
rc mismatch between the two outputs, 0.26 nA. In this run the trim search still kept code 0. An earlier
attempt, whose files are lost, is reported to have read 0.91 % for dgm_trimmed with "rc" through the same
fallback. That figure was not reproduced here.

## Not run

The other benches (cm, headroom, thd, step, startup, noise), the other corners and the mismatch samples were
not run with "rc". The transient-fallback dgm run was made at gm_end 0 only.
