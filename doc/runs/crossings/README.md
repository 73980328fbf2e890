# Every crossing on the extracted converter

`run.sh` runs the headroom, phase, cm, thd, startup and step benches at every crossing of the crossings
configuration on the extracted converter, in the short bench form, with the cm bench in the 10 fixed-seed
mismatch samples. The figures below come from that run on commit 70c038f (four runs at a time). Each is
the worst value at that crossing: the least headroom, and the greatest of the other figures over both ends
of the tuning range, all three input levels and, for cm_error, the samples. A figure past the
specification's limit is marked with an asterisk. The sign-off printed 11 headroom values below 0 and misses
of phase, cm_error, thd and startup_cm at fs_hot_low only.

| crossing | process, temperature, supply | headroom (at least 0 mV) | phase_error (at most 10 deg) | cm_error, 10 samples (at most 20 mV) | thd (at most 1 %) | startup_cm (at most 20 mV) | step_overshoot (at most 25 %) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| slow_cold | ss, -40 C, 1.62 V, high R and C | 30.8 | 2.87 | 6.45 | 0.175 | 0.29 | 18.4 |
| fast_hot_low | ff, 125 C, 1.62 V, low R and C | -57.1 * | 7.98 | 16.4 | 0.281 | 9.11 | 19.2 |
| slow_low_res | ss, 125 C, 1.62 V, low R and C | -46.2 * | 6.18 | 9.48 | 0.286 | 2.96 | 16.8 |
| fast_high_res | ff, -40 C, 1.98 V, high R and C | 20.8 | 2.70 | 6.08 | 0.147 | 0.005 | 17.0 |
| sf | sf, 27 C, 1.8 V | 77.7 | 2.29 | 6.40 | 0.191 | 0.24 | 17.7 |
| fs | fs, 27 C, 1.8 V | -20.4 * | 4.12 | 10.6 | 0.175 | 3.61 | 13.8 |
| sf_hot_low | sf, 125 C, 1.62 V | -14.8 * | 4.84 | 5.93 | 0.295 | 0.22 | 15.5 |
| fs_hot_low | fs, 125 C, 1.62 V | -164.9 * | 24.8 * | 79.8 * | 1.77 * | 23.6 * | 23.8 |
| sf_cold_high | sf, -40 C, 1.98 V | 44.5 | 2.38 | 6.64 | 0.136 | 0.43 | 20.1 |
| fs_cold_high | fs, -40 C, 1.98 V | -7.7 * | 2.97 | 7.56 | 0.131 | 1.29 | 17.1 |

At fs_hot_low 15 of the 30 cm_error values lie past 20 mV. Every other crossing meets every row of the
specification, and misses only our own headroom bound, in the devices that `doc/runs/stack` names (the trim
halves and taps, and OTA1's pair). The mend is the changed plan in `doc/plan_stacks.rst`, which is not built.
