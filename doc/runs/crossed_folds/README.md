# The DC benches on a schematic with F1 and F2 crossed

`doc/runs/crossed_folds/run.sh`, run from the project's root after `make views`, copies
`build/sky130/spice/s2d.spice` to `build/crossed_folds/s2d.spice` with F1 and F2 swapped on every steering
row unit and both trim taps. It then runs gm, dgm (at both ends) and cm at tt on that copy with
`crossed.toml`, with `--schematic --samples 0`. It exits 0 only when every run ends with its deck's own
message, and reports a pass or any other failure as an error.

Crossing the fold nodes keeps every magnitude and reverses both signs, so the current into OUTP falls with
IN and the current into OUTN rises.

| decks of commit | gm | dgm, gm_end 0 and 1 | cm |
|---|---|---|---|
| 6c9ffc6 | passed: gm_low_us 74.725, gm_high_us 247.77, ratio 3.3158 | passed: trimmed_pct 0.0018692 and 0.00056345, top_code_lsb 0 | passed: error_mv 0.453 to 0.470, idd_ua 522 to 522.6 |
| 2ff6d77 | refused at code 41: g+ -74.72 uS, g- +74.73 uS | refused at code 41 and trim -8: g+ -75.03 uS, g- +74.42 uS | refused: v(OUTP) - v(OUTN) rises by 477 mV |

The uncrossed schematic gives the same gm figures with g+ positive, and a fall of 477 mV at cm. The row of
commit 6c9ffc6 comes from the same configuration with its deck paths pointed at copies of that commit's
decks; the copy of the schematic is built from the sources of commit 6c9ffc6, which 2ff6d77 leaves
unchanged.
