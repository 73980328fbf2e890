# Short and full bench forms at tt

CI runs the benches in their short form (`form = "short"` in the configuration, which includes
`benches/form_short.spice`), and the datasheet runs the full form with `-D form=full`. Three decks differ
between the forms.

| deck | full form | short form |
| --- | --- | --- |
| `thd.sp` | 5 us: three periods to settle, two read | 3 us: one period to settle, two read |
| `step.sp` | four edges 1 us apart, 4.2 us | four edges 0.6 us apart, 2.6 us |
| `startup.sp` | each start runs 40 us, error over the last 10 us | each start runs 20 us, error over the last 3 us |

The stimulus of the startup deck is the same in both forms (the ramp ends at 5 us, the release is at 10 us
and the late reference current rises from 10 to 15 us). The dgm deck searches the trim at the top code
only in the run for the top end, in both forms, so the run for the bottom end takes six DC sweeps in
place of ten. The other decks have one form.

`run.sh` runs every bench at tt in both forms on the extracted converter. The figures below are from
that run on commit 75bad63, where each figure is the worst value that its bench printed. A figure of
the short form must lie within a tenth of its row's margin of the full form's figure, the margin being the
distance from the full form's figure to its nearest limit. The rows that have mismatch samples were run at
tt without mismatch (`--samples 0`), and dgm with `--at gm_end=0,1`, since its row has samples.

| row | full form | short form | difference | a tenth of the margin |
| --- | --- | --- | --- | --- |
| gm_high | 247.773 uS | 247.773 uS | 0 | 9.78 uS |
| gm_ratio | 3.3158 | 3.3158 | 0 | 0.032 |
| dgm_trimmed, bottom and top | 0.0018685, 0.00056345 % | 0.0018685, 0.00056345 % | 0 | 0.1 % |
| top_code | 0 | 0 | 0 | 0.1 |
| supply_current | 522.633 uA | 522.633 uA | 0 | 47.7 uA |
| cm_error | 0.46965 mV | 0.46965 mV | 0 | 1.95 mV |
| headroom | 59.62 mV | 59.62 mV | 0 | 5.96 mV |
| phase_error, bottom and top | 3.0874, 1.087 deg | 3.0874, 1.087 deg | 0 | 0.69 deg |
| thd, bottom and top | 0.1831, 0.18883 % | 0.1831, 0.18883 % | 0 | 0.081 % |
| step_overshoot, bottom | 16.1696 % | 16.1584 % | 0.011 | 0.88 |
| step_overshoot, top | 16.0272 % | 16.0161 % | 0.011 | 0.90 |
| step_settle, bottom | 0.0257 % | 0.1533 % | 0.128 | 0.197 |
| step_settle, top | 0.0319 % | 0.1519 % | 0.120 | 0.197 |
| startup_cm | 0.4533 mV | 0.4533 mV | 0 | 1.95 mV |
| startup_state | 0.00108 mV | 0.00108 mV | 0 | 0.5 mV |
| noise, bottom and top | 972.46, 832.31 uVrms | 972.46, 832.31 uVrms | 0 | stretch row, unmet |

Every short-form figure lies within a tenth of its margin. THD and start-up read the same to every printed
digit, because the sine starts at the operating point and every start settles within about 1 us of its
last event. The step's settle figure grows in the short form because the VOCM edges are still moving by
about 0.1 % of their swing 0.3 us before the end of a 0.6 us window; at slow_hot, on the same converter
and the full form, the common mode is within 0.03 % of its level 0.5 us after each VOCM edge and within
0.3 % after 0.3 us (the step deck of the CI run of commit 3364623, rerun with the waveform written out).

The runs went four at a time on four cores that other work shared, so their times are rough: a step run
took 74 and 43 s in the short form against 113 and 67 s in the full one, a startup run 31 s against 52 s.
The README of the project gives the CI time of each bench on two cores.
