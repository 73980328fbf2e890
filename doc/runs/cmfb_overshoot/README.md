# Why wider CMFB loads raise the VOCM step's overshoot (issue 20)

These runs look for the cause of the 30.3 % VOCM step overshoot at tt with the sizes of attempt 1 in
`doc/runs/stack` (16.2 % with main's sizes), and try sizes that keep the headroom mend. Every figure is from
the extracted converter (`make views`, then `signoff extract signoff/s2d_sky130.toml s2d`), at code 41
(gm_end = 0), with no mismatch, on commit 09c71a0 with the sizes named.

- "main" is the sizes file of commit 09c71a0.
- "attempt 1" is `doc/runs/stack/attempt1.toml` copied over the sizes file, with the CMFB slow pair's well
  moved from its tail to VDD in `src/block/cmfb.rs` (`body: "VDD"` in the slow pair's row), as the stack
  runs did.
- "candidate A", "candidate B" and "candidate C" are `candidate_a.toml`, `candidate_b.toml` and
  `candidate_c.toml` beside this file, run with the same well change.

These runs predate the design's present CMFB, which is candidate C with the slow mirror at 6/16 and the
fast pair at 10/0.7 (commit a55abfd). The corner headers are the sign-off's own, the lines above
`.param gm_end` in a `run.sp` of `signoff sim signoff/s2d_sky130.toml step --corner CORNER --samples 0
--at gm_end=0`.

| file | what it does |
| --- | --- |
| `probe.py` | probe copy of the extracted netlist: the sense node split between the legs and the inputs of both paths (mode `both`), or with the slow or the fast sense gate held at its DC level through 1 GH and 1 F (modes `fast` and `slow`, which leave one path in the loop) |
| `run.sh` | the Tian probe of "Common-mode feedback" in the design notes (the deck body of `doc/runs/cmfb_loop/loop.sp`) on that copy at one corner |
| `shape.py` | gain and phase of one `loop.txt` at some frequencies |
| `compare.py` | the two paths against the whole loop: the hand-over, where the slow path's gain falls below the fast path's, and a table of T, T_fast, T_slow and their sum |
| `loops.sh` | `run.sh` in the three modes at tt and fast_cold, with `compare.py`, into `results/LABEL_loop.txt` |
| `vocm.sp`, `vocm.sh` | the closed loop from VOCM: AC to the output common mode and the sense node, and a 50 mV VOCM step at IN = REF - 0.2 V as at the step bench's VOCM edges |
| `tail.py` | the step's overshoot, the time of its peak and the excess at fixed times after the edge |
| `lag.py` | the error at each path's input, the slow integrating node, the slow mirror's diode and the fast output node after the step |
| `edit.sh` | sizes changed directly in an extracted netlist, for quick trials; the wiring does not follow |
| `results/` | the text output of the runs above |

`vocm.sh` reproduces the step bench at tt: 16.16 % for main and 30.34 % for attempt 1, against 16.158 % and
30.3 % from `signoff sim`.

## The loop at the sense node

`loops.sh LABEL NETLIST HEADER_FOLDER WORK` (`results/main_loop.txt`, `results/att1_loop.txt`,
`results/c18_loop.txt` for candidate A, `results/c5_loop.txt` for candidate B, `results/cc_loop.txt` for
candidate C). "Slow alone" is the slow path's own crossover and margin with the fast sense gate held. The
hand-over is where |T_slow| falls below |T_fast|.

| sizes | corner | crossover | phase margin | fast alone | slow alone | hand-over | phase there, fast and slow | gain at 10 kHz, whole and fast |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| main | tt | 84.3 MHz | 62.4 deg | 83.8 MHz, 62.3 deg | 9.7 MHz, -48.1 deg | 2.1 MHz at 29.7 dB | -51, -147 deg | 61.9, 34.6 dB |
| main | fast_cold | 104.3 MHz | 61.4 deg | 103.8 MHz, 61.2 deg | 13.4 MHz, -51.5 deg | 3.5 MHz at 27.9 dB | -58, -161 deg | 64.4, 34.4 dB |
| attempt 1 | tt | 80.8 MHz | 54.6 deg | 80.5 MHz, 54.5 deg | 12.5 MHz, -63.5 deg | 2.8 MHz at 28.6 dB | -57, -148 deg | 65.5, 35.6 dB |
| attempt 1 | fast_cold | 98.7 MHz | 53.8 deg | 98.3 MHz, 53.6 deg | 17.5 MHz, -68.8 deg | 5.3 MHz at 25.9 dB | -64, -167 deg | 67.7, 35.1 dB |
| candidate A | tt | 71.9 MHz | 59.1 deg | 71.8 MHz, 58.9 deg | 8.1 MHz, -28.2 deg | 1.1 MHz at 31.2 dB | -34, -120 deg | 64.4, 33.9 dB |
| candidate A | fast_cold | 87.6 MHz | 58.2 deg | 87.5 MHz, 57.9 deg | 11.9 MHz, -32.3 deg | 2.1 MHz at 29.2 dB | -41, -130 deg | 66.8, 33.4 dB |
| candidate B | tt | 72.0 MHz | 59.3 deg | 72.0 MHz, 59.2 deg | 11.2 MHz, -35.2 deg | 2.1 MHz at 28.8 dB | -49, -133 deg | 58.4, 34.0 dB |
| candidate B | fast_cold | 87.7 MHz | 58.4 deg | 87.8 MHz, 58.3 deg | 16.5 MHz, -39.8 deg | 4.2 MHz at 26.0 dB | -58, -149 deg | 60.7, 33.5 dB |
| candidate C | tt | 73.2 MHz | 60.2 deg | 73.2 MHz, 60.0 deg | 8.3 MHz, -25.8 deg | 1.1 MHz at 31.4 dB | -35, -119 deg | 58.4, 34.0 dB |
| candidate C | fast_cold | 89.4 MHz | 59.2 deg | 89.4 MHz, 59.1 deg | 12.3 MHz, -30.4 deg | 2.1 MHz at 29.5 dB | -44, -128 deg | 60.6, 33.5 dB |

The crossover and margin columns are the probe's own measures in `run.log`; the hand-over and the gains are
read from the sampled curves (40 points a decade) by `compare.py`.

The fast path has only about 35 dB at DC, with a pole near 1.5 MHz from the outputs. The slow path is an
integrator from about 60 kHz and has further poles of its own, so it is more than 90 degrees behind the
fast path at the hand-over and would be unstable alone. Both paths are comparable integrators between
1 and 3 MHz. The whole loop's phase stays between -81 and -100 degrees over the hand-over, so the doublet
shows as a plateau of phase and a slow settling tail, not as a deep dip. The crossover and margin are set
by the fast path alone (the slow path is 30 dB or more below it at the crossover). T_fast + T_slow agrees
with T within 3 dB, worst between 1 and 3 MHz, because holding one path's gate changes the loading of the
probe.

## The step, split into its two parts

`vocm.sh` and `lag.py` at tt (`results/vocm.txt`, `results/lag_main_tt.txt`, `results/lag_att1_tt.txt`).
The output common mode after a 50 mV VOCM step, as excess over its settled level:

| sizes | peak | at 10 ns | at 20 ns | at 40 ns | at 80 ns |
| --- | --- | --- | --- | --- | --- |
| main | 16.2 % at 5.7 ns | 7.2 % | 8.3 % | 7.0 % | 4.2 % |
| attempt 1 | 30.3 % at 6.2 ns | 17.3 % | 22.9 % | 24.1 % | 13.5 % |

The response has two parts: a ring of the fast loop that peaks about 6 ns after the edge, and a hump that
peaks at 30 to 40 ns and decays in about 80 ns. Attempt 1 raises both.

### The hump: the slow pair's second input lags VOCM

VOCM reaches the slow pair's reference gate at once. The slow pair's other gate, slow_in, follows the sense
node through RS (217.66 kOhm) and its own gate capacitance. The slow pair integrates the difference on its
1 pF node, and that charge has to be taken back by the fast path, which holds the outputs only to about
1/56 of a disturbance (35 dB). At tt:

| sizes | VOCM - slow_in at 2 ns | at 10 ns | decay | error integrated over 40 ns | slow node at 40 ns | slow node settled |
| --- | --- | --- | --- | --- | --- | --- |
| main | 23.7 mV | 6.4 mV | about 6 ns | 220 mV ns | -4.6 mV | -1.8 mV |
| attempt 1 | 38.6 mV | 20.7 mV | about 11 ns | 496 mV ns | -14.4 mV | -1.4 mV |

With main's sizes slow_in moves 26 mV in the first 2 ns, more than the sense node (21 mV) that feeds it
through RS. Only a lift from VOCM through the slow pair's tail and its well, which sat on the tail, can do
that. With the well on VDD that lift is gone and the gate to well capacitance is no longer bootstrapped, so
RS drives more capacitance and slow_in lags longer (these two are inferred from the waveforms and were not
split by a run). The slow path alone also reaches 12.5 MHz against 9.7 MHz at tt, from the 24/4 mirror and
the wider slow loads together (not split here either), so it turns the error into current sooner. The slow
node overshoots its final shift ten times, and the outputs carry the hump of 24 % while it unwinds.

Two trials on attempt 1's netlist confirm the path (`results/vocm.txt`). A resistor of 217.66 kOhm in
series with the slow pair's VOCM gate, which matches the lag of slow_in, cuts the hump at 40 ns from 24.1 to
13.7 % (added to a copy of the netlist, see the trials). A slow pair of 4/1.5 on a 0.5/1 tail (a quarter of the gate area
and, nominally, of the tail current) cuts it to 7.7 %. The overshoot stays above 27 % in both, because of
the ring.

### The ring: the fast loop's margin and the sense node

The fast path's margin falls from 62.4 to 54.6 degrees at tt (61.4 to 53.8 at fast_cold) with attempt 1's
sizes, and the first peak, 6 ns after the edge, rises from 15.7 to 30.3 %. The sense node's ratio to the
output common mode (`vocm_ac.txt`, closed loop) falls to -1.28 dB near 10 MHz with attempt 1 against
-0.67 dB with main, so the outputs run 16 % ahead of the sense node there against 8 %. The 16/0.7 fast pair
has twice the gate area of the 16/0.35 pair on the sense node, and 20 fF added to the sense node of main
raise its overshoot from 16.2 to 19.8 % (`edit.sh main.spice sense20f`). With the slow path mended
(4/1.5 slow pair) and the fast pair at 16/0.7 the peak is still 27.7 % at 6.2 ns, and with the fast pair at
8/0.7 and the slow path of attempt 1 the peak moves to the hump, 26.5 % at 34 ns. Each part alone keeps the
step above 25 %.

### In short

Attempt 1's overshoot is the sum of two things. The slow pair's well on VDD and its faster mirror let the
slow path integrate about 2.3 times more error while slow_in lags VOCM through RS, which leaves a 24 % hump
that the 35 dB fast path cannot hold down. The fast loop's margin falls by 8 degrees and the sense node's lag
behind the outputs doubles, and the ring rises to 30 % on top of the rising hump. The 16/0.7 fast pair adds
gate capacitance to the sense node, and finding 25 of the design review ties the fast path's lost margin to
the 3.2/0.5 NMOS on the fast node. How the 8 degrees split between the two was not measured here.

## Trials

Quick trials with `edit.sh` on attempt 1's extracted netlist and `vocm.sh` (`results/vocm.txt`), the
overshoot in percent:

| edits | tt | fast_cold | slow_hot |
| --- | --- | --- | --- |
| none | 30.3 | | |
| slow capacitor 31 x 31 um | 28.6 | | |
| slow capacitor 44 x 44 um | 27.4 | | |
| bypasses 12 x 12 um | 27.7 | | |
| fast pair 8/0.7 | 26.5 | | |
| slow tail 1/1 | 29.2 | | |
| slow pair 4/1.5 and tail 0.5/1 | 27.7 | | |
| fast pair 8/0.7 and slow capacitor 31 x 31 um | 22.5 | 25.6 | |
| fast pair 8/0.7 and slow capacitor 44 x 44 um | 21.0 | | |
| fast pair 12/0.7 and slow capacitor 31 x 31 um | 25.9 | | |
| fast pair 8/0.7 and slow tail 1/1 | 23.2 | 26.7 | |
| fast pair 8/0.7, slow tail 1/1, slow capacitor 31 x 31 um | 21.6 | | |
| slow pair 8/1.5 and tail 1/1 | 28.7 | | |
| fast pair 8/0.7, slow pair 8/1.5, tail 1/1 | 22.5 | | |
| fast pair 8/0.7, slow pair 4/1.5, tail 0.5/1 | 21.3 | 23.8 | |
| as above with bypasses 12 x 12 um | 19.3 | 21.7 | 17.5 |
| 217.66 kOhm ideal resistor in series with the slow pair's VOCM gate | 27.3 | | |

The last row's resistor is an ideal element added to a copy of the netlist (`Rmatch` from VOCM to the slow pair's reference
gate), not an edit of `edit.sh`.

On candidate B's extracted netlist (below), with `edit.sh`:

| edits | tt | fast_cold |
| --- | --- | --- |
| none | 20.3 | 23.6 |
| bypasses 14 x 14 um | 18.9 | 22.0 |
| slow capacitor 31 x 31 um | | 21.6 |

## Candidates built by the generator

All keep attempt 1's other sizes and the slow pair's well on VDD:

| size | attempt 1 | candidate A | candidate B | candidate C |
| --- | --- | --- | --- | --- |
| fast pair | 16/0.7 | 8/0.7 | 8/0.7 | 8/0.7 |
| slow pair | 16/1.5 | 4/1.5 | 8/0.75 | 8/0.75 |
| slow tail | 2/1 | 0.5/1 | 1/1 | 1/1 |
| bypasses | 10 x 10 um | 12 x 12 um | 12 x 12 um | 14 x 14 um |
| slow capacitor | 22 x 22 um | 22 x 22 um | 22 x 22 um | 31 x 31 um |

The fast pair's narrower width raises its VSG, which the headroom wants, and halves the gate capacitance on
the sense node and on the fast tail. The slow pair and its tail shrink together, so the pair keeps about
its current density and VSG while its gate capacitance and gm fall. Candidate B shortens the slow pair
instead of narrowing it further, because a narrower pair at the higher density of a 1/1 tail missed the
slow tail's headroom at slow_cold (candidate A's sizes with the slow tail at 1/1 gave -22.5 mV there and
19.5 % at tt).

Step bench, `signoff sim signoff/s2d_sky130.toml step --corner CORNER --samples 0 --at gm_end=0`, and the
headroom bench, `signoff sim signoff/s2d_sky130_crossings.toml headroom --corner CORNER --samples 0` with
`doc/runs/stack/worst.py` for the worst CMFB device:

| sizes | step tt | step fast_cold | step slow_hot | CMFB headroom fs_hot_low | CMFB headroom slow_cold |
| --- | --- | --- | --- | --- | --- |
| main | 16.2 % | 18.2 % | 13.1 % | -164.9 mV, fast pair (stack runs, commit 699094f) | |
| attempt 1 | 30.3 % (stack runs) | | | +59.0 mV (stack runs) | +38.2 mV, slow tail (stack runs) |
| candidate A | 18.9 % | 21.4 % | 16.7 % | +62.8 mV, fast pair | -18.7 mV, slow tail |
| candidate B | 20.4 % | 23.6 % | 17.8 % | +60.8 mV, fast pair | +9.6 mV, fast tail |
| candidate C | 16.2 % | 18.5 % | 14.1 % | +60.8 mV, fast pair | +9.6 mV, fast tail |

The whole converter's worst device at fs_hot_low stays OTA1's pair at -148.8 mV, as in attempt 1, and the
trim halves follow at -26.2 to -29.2 mV. At slow_cold the worst device of candidates B and C in the whole
converter is the CMFB's fast tail at +9.6 mV. The built top cell of candidate C is 216.765 by 273.995 um,
against 217.165 by 273.995 um with main's sizes (the rigpair build's own print).

Candidate A meets the step at all three corners with 3.6 points or more to spare but misses the slow tail's
headroom at slow_cold. Candidate B keeps the headroom at both crossings run but leaves only 1.4 points at
fast_cold. Candidate C, candidate B with bypasses of 14 x 14 um and a slow capacitor of 31 x 31 um, brings
the step back to main's figures (16.2, 18.5 and 14.1 % against 16.2, 18.2 and 13.1 %) and keeps the CMFB's
headroom at fs_hot_low (+60.8 mV) and slow_cold (+9.6 mV). It is the smallest change found here that does
both. The CMFB's worst margin at slow_cold falls from 38.2 mV (the slow tail, attempt 1) to 9.6 mV (the
fast tail), because the 8/0.7 fast pair takes more VSG at the same current, and its other rows are not run
(below). Two mends that need no trade against the headroom were
seen but not built:

- the slow path's lag can be matched rather than shrunk, by a second resistor like RS in series with the
  slow pair's VOCM gate (the ideal trial cut the hump to 13.7 %), which needs a fourth string in the
  resistor array and a change to the generator;
- the ring belongs to the fast loop's margin, which finding 25 of the design review ties to the 3.2/0.5
  NMOS on the fast node. It was not worked here beyond the fast pair's width and the bypasses.

## Not done

- The loop probe at slow_hot, at code 63 and on the schematic netlist.
- The VOCM step at code 63 and with mismatch samples, and the other rows (phase, THD, cm error with
  samples, start-up, noise) for any candidate. The narrower and shorter slow pair has more offset, and the
  larger bypasses load the outputs in the differential mode, so the phase and cm rows must be run before a
  candidate is used.
- The headroom bench at the three corners and at the crossings other than fs_hot_low and slow_cold.
- The step at fast_cold and slow_hot for candidate A's sizes with the slow tail at 1/1 (interrupted, and
  dropped after its slow_cold headroom missed).
- The matched resistor as a drawn string, and a search of the fast node's sizes for margin.
- Two trials with only one device of the fast pair narrowed were run and are left out, because the pair's
  mismatch moves the operating point and their figures say nothing about the loop.

In `results/`, `c18` is candidate A, `c5` candidate B and `cc` candidate C.
