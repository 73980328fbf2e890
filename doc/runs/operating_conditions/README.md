# THD away from the operating conditions

`run.sh` runs copies of the THD bench (`benches/thd.sp`, short form, code 63) on the extracted converter,
with VOCM raised from 0.55 V and with 10 kOhm across the outputs in place of 5 kOhm. The figures below come
from that run on commit 48aa3e4. Every other condition is the bench's own.

| crossing | VOCM 0.55 V (doc/runs/crossings) | 0.65 V | 0.70 V | 0.75 V | 0.80 V |
| --- | --- | --- | --- | --- | --- |
| fast_hot_low (ff, 125 C, 1.62 V, low R and C) | 0.271 % | 0.425 % | 0.751 % | 1.23 % | 1.60 % |

| crossing | 5 kOhm across (doc/runs/crossings, and the sign-off run of a55abfd at tt) | 10 kOhm across |
| --- | --- | --- |
| tt | 0.190 % | 0.199 % |
| fast_hot_low | 0.271 % | 0.945 % |
| fast_hot_high (ff, 125 C, 1.98 V, low R and C) | 0.291 % | 0.440 % |
| slow_low_res (ss, 125 C, 1.62 V, low R and C) | 0.292 % | 0.667 % |
| sf_hot_low (sf, 125 C, 1.62 V) | 0.299 % | 0.339 % |
| fs_hot_low (fs, 125 C, 1.62 V) | 1.68 % | 1.88 % |

The limit is 1 %. A higher VOCM takes VSD from the steering rows and the trim devices between F1 or F2 and
the outputs, and at the fast and hot crossing they leave saturation at the input peak from about 0.7 V on.
The full form (`-D form=full`, three periods to settle) gives the same 0.751, 1.23 and 0.945 % at that
crossing for 0.70 V, 0.75 V and 10 kOhm.
