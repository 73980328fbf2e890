# Phase budget against the phase bench

`HEADERS=FOLDER ./run.sh CORNER NETLIST [OUTDIR]` makes a probe copy of the netlist, runs the converter once at the phase
bench's conditions (code 41, trim 0, IN = REF, 0.5 pF on each output, 1 MOhm across) and writes
`OUTDIR/summary.txt` and `OUTDIR/budget.json`. `GM_END=1` runs the top code. A corner takes about 25 s at tt
and 3 to 4 min at slow_hot and fast_cold, because ngspice redoes the operating point for each of the ten AC
analyses and the tt guesses need gmin stepping at those corners. `FOLDER/CORNER.sp` is the corner header as
the sign-off writes it, the lines above the bench in any of its `run.sp` files.

| file | contents |
|---|---|
| `make_probe.py` | probe netlist: every terminal on x1, x2, f1, f2 through a 0 V source per part, an off current source on each of those nodes, and a Tian cut at cmfb_sense (between the sense network and the gates of CMFB_FSENSE and CMFB_RS) |
| `make_deck.py`, `budget_bench.sp` | the deck: op dump of every MOS on x1 and x2, then AC at 20 MHz with IN driven (`bench`), with 1 A into x1, x2, f1, f2 in turn, with common and differential current into the outputs, at 1 kHz for R, and the two Tian sweeps |
| `budget.py` | the figures, and `theory::phase_budget` through `phase_budget/` (a small binary on the crate at the root of this repository) |
| `tian_check.sp` | check of the Tian formula on a loop with a known gain |
| `runs/CORNER/summary.txt` | the summary of each corner for the schematic of commit 2da73c2 (the decks and logs are not kept) |

The probe sources are 0 V, so the bench figure of the probe deck should equal the phase bench's. On commit 2da73c2
it gave 2.100, 3.127 and 1.548 degrees at tt, slow_hot and fast_cold, against 2.100, 3.141 and 1.499 degrees
from the sign-off's own phase bench; the difference at fast_cold is not traced.

The Tian loop gain is `T = 1/(2 + D - A) - 1`, with A the voltage on the sense side in the series-voltage run
and D the current of the series source in the shunt-current run. It is the return ratio, positive for negative
feedback, and it matched a toy loop exactly.
