#!/bin/bash
# THD at code 63 with VOCM above 0.55 V and with 10 kOhm across the outputs, at the hot crossings and tt.
# Run from the project's root after make views: doc/runs/operating_conditions/run.sh
set -euo pipefail

decks=build/operating_conditions
mkdir -p $decks
for vocm in 0.65 0.70 0.75 0.80; do
    sed "s/^vvocm vocm 0 0.55$/vvocm vocm 0 $vocm/" benches/thd.sp > $decks/thd_vocm_$vocm.sp
    grep -q "^vvocm vocm 0 $vocm$" $decks/thd_vocm_$vocm.sp
done
sed "s/^rload outp outn 5k$/rload outp outn 10k/" benches/thd.sp > $decks/thd_r10k.sp
grep -q "^rload outp outn 10k$" $decks/thd_r10k.sp

config=doc/runs/operating_conditions/conditions.toml
signoff sim $config thd_vocm_065 thd_vocm_070 thd_vocm_075 thd_vocm_080 thd_r10k \
    --corner fast_hot_low --samples 0 --at gm_end=1 -j 4 --out $decks/hot > $decks/hot.txt
signoff sim $config thd_r10k --corner tt,fast_hot_high,slow_low_res,sf_hot_low,fs_hot_low \
    --samples 0 --at gm_end=1 -j 4 --out $decks/r10k > $decks/r10k.txt
cat $decks/hot.txt $decks/r10k.txt
