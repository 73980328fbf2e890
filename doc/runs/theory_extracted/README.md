# Theory against the extracted benches

These runs compare `theory::phase_budget_complex` with the phase bench and `theory::leak_over_temperature` with
the dgm bench's raw figure, both on the extracted converter (`make views`, then `signoff extract
signoff/s2d_sky130.toml s2d`). Every ngspice run was held to cores 6 and 7 with `taskset`.

## Phase bench before and after the well junction

`signoff sim signoff/s2d_sky130.toml phase --corner CORNER --samples 0 --at gm_end=END` on commit 3364623
(before) and 2e51935 (after, the well diodes in the bench). `runs/phase_bench.txt` has the printed lines.

| corner | code 41 before | code 41 after | code 63 before | code 63 after |
| --- | --- | --- | --- | --- |
| tt | 3.087 | 2.597 | 1.087 | 0.927 |
| slow_hot | 4.518 | 4.198 | 1.508 | 1.389 |
| fast_cold | 2.241 | 1.702 | 0.835 | 0.667 |

The figures are in degrees. The junction lowers the error. With the diodes on X1 alone the tt figure is
2.661 degrees and on X2 alone 3.023 (edited copies of the tt run deck), so most of the fall comes
from X1. The budget does not explain this: by its formula a capacitance on X1 raises the error a little,
since Z_cm/Z_dm leads by about 74 degrees. The cause is not traced; the conditioning of the operating point
(below) may be part of it.

`well.sp` gives the kit's pw2dn junction of one well (49.146 um2, 32.33 um) at X = 0.42 V in the sign-off's
library: 21.45 fF at tt, 27.09 fF at slow_hot and 15.81 fF at fast_cold, of which the extraction holds
5.90 fF.

## Phase budget

`probe.py RUN OUT` turns the sign-off's phase run folder of commit 2e51935 (code 41) into `OUT/probe.sp`,
which is run with `cd OUT && ngspice -b probe.sp > probe.log`. `budget.py OUT CORNER WELL_FARADS BENCH_DEG`
then prints `runs/CORNER.txt` through `budget/` (a small binary on the crate at the root of this repository,
built with `cargo build --release` there).

| corner | sign-off bench | theory | theory over bench | probe deck's own bench | theory over it |
| --- | --- | --- | --- | --- | --- |
| tt | 2.597 | 2.891 | 1.11 | 3.238 | 0.89 |
| slow_hot | 4.198 | 4.464 | 1.06 | 4.826 | 0.92 |
| fast_cold | 1.702 | 2.032 | 1.19 | 2.363 | 0.86 |

The theory's inputs are the sink's summed gm, gds and gmbs and its drain capacitances from the operating
point, the boost amplifier's complex gain at 20 MHz from the bench run, R from a 1 kHz run, the extracted
wiring from X1 to quiet nets with the well's junction at the point in place of its extracted part, the CMFB
return ratio at 20 MHz from a Tian cut at the sense node, and each output's own capacitance and conductance
from a differential injection, less the legs, the bypasses and the load.

The probe deck's 0 V sources on X1 and X2 move the DC point of F1 by about 0.9 mV and OTA1's output by about
0.7 mV, and its bench figure then reads 0.6 degrees above the sign-off's. One 0 V source in series with R
alone does the same, and tighter tolerances (reltol 1e-6, abstol 1e-14) change neither figure, so the
operating point of the extracted converter is poorly conditioned and the phase figure carries that much
uncertainty. The cause is not traced.

## Leak over temperature

`signoff sim signoff/s2d_sky130.toml dgm --corner tt --samples 0 --at gm_end=0 --at temp=-40,27,125 -j 1`
on commit 2e51935 gives the raw figures (`runs/dgm_temperature.txt`). `leak.py DGM_RUN PROBE_CELLS OUT`
writes a deck at each temperature that prints the sink's point, the boost gain at 1 Hz and R
(`runs/leak_points.txt`), and `budget/target/release/theory_budget leak ...` gives `runs/leak_theory.txt`.

| temperature | dgm raw | theory | theory over bench |
| --- | --- | --- | --- |
| -40 C | 0.001492 % | 0.001469 % | 0.985 |
| 27 C | 0.001869 % | 0.001843 % | 0.987 |
| 125 C | 0.003108 % | 0.003075 % | 0.989 |

The leak moves by 0.0012 % over the range, far inside the 0.25 % that the trim allows.
