# Input stacks at the skewed crossings

These runs size the PMOS-input stacks (the CMFB's two pairs, the follower OTAs' pairs and the bias
amplifier's pair) for the crossings of `signoff/s2d_sky130_crossings.toml`, fs at 125 C and 1.62 V above
all. Every headroom and row figure here comes from `signoff sim` on the extracted converter with
`--samples 0`. "Before" is commit 699094f. The attempts are the sizes files `attemptN.toml` beside this
file, each run in a working tree with the CMFB slow pair's well moved from its tail to VDD in
`src/block/cmfb.rs`. None of them is committed as the design.

| file | what it does |
| --- | --- |
| `devices.py` | each stack device alone at its current under the sign-off's corner header, and the two margins of each stack (attempt 1's sizes, or `--before` for those of 699094f; `devices_before.txt`, `devices_after.txt`) |
| `headroom_all.sh LABEL` | the headroom bench at the three corners and every crossing, with the worst device of each part, into `LABEL/headroom.txt` |
| `rows.sh LABEL` | phase, thd, cm, step and startup at the three corners and at fs_hot_low, into `LABEL/rows.txt` |
| `worst.py` | the worst device of each part in one headroom run, named by the nets it touches |

## Headroom

Worst VDS - Vdsat of the converter, both input peaks (`before/headroom.txt`, `attempt1/headroom.txt`).

| corner or crossing | before | attempt 1 |
| --- | --- | --- |
| tt | 59.6 mV, trim taps | 59.5 mV, trim taps |
| slow_hot | -26.8 mV, trim halves | -28.4 mV, trim halves |
| fast_cold | 13.7 mV, trim taps | 13.6 mV, trim taps |
| slow_cold | 30.8 mV, trim taps | 30.7 mV, trim taps; CMFB slow tail 38.2 mV |
| fast_hot_low | -57.1 mV, CMFB slow pair; OTA1 pair -53.9 mV | -57.1 mV, trim halves; OTA1 pair -53.9 mV, CMFB 151.4 mV |
| slow_low_res | -46.2 mV, trim halves | -45.8 mV, trim halves |
| fast_high_res | 20.8 mV, trim taps | 20.7 mV, trim taps |
| sf | 77.7 mV, SINK1 | 77.2 mV, SINK1 |
| fs | -20.4 mV, OTA1 pair | -20.4 mV, OTA1 pair |
| sf_hot_low | -14.8 mV, trim halves | -16.4 mV, trim halves |
| fs_hot_low | -164.9 mV, CMFB fast pair; slow pair -150.1, OTA1 pair -148.5, bias pair -96.6 mV | -148.8 mV, OTA1 pair; trim halves -25.7 mV, CMFB +59.0 mV, bias +84.1 mV |
| sf_cold_high | 44.5 mV, trim taps | 44.4 mV, trim taps |
| fs_cold_high | -7.7 mV, trim taps | -7.8 mV, trim taps |

Attempt 1 mends the CMFB and the bias amplifier at every crossing and leaves the OTA and the trim rows as
they were.

## Hand calculation against the bench at fs, 125 C, 1.62 V

A pair is saturated while V_in + VSG - VGS(load) >= Vdsat. The device figures are from `devices.py` and the
bench figure is the worst device of that stack at the negative peak.

| stack | V_in | VSG | VGS(load) | Vdsat | hand | bench |
| --- | --- | --- | --- | --- | --- | --- |
| CMFB fast, lvt 16/0.35 over 1.6/0.5 at 10 uA (before) | 0.55 V | 0.170 V | 0.785 V | 0.112 V | -176 mV | -164.9 mV |
| CMFB slow, lvt 16/1.5, well on tail, over the slow loads (before) | 0.55 V | 0.229 V | 0.785 V | 0.149 V | -155 mV | -150.1 mV |
| OTA, lvt 24/0.7 over 4/0.5 at 5 uA (both) | 0.22 V | 0.356 V | 0.641 V | 0.109 V | -174 mV | -148.8 mV |
| bias, lvt 8/1 over 2/2 at 5 uA (before) | 0.42 V | 0.457 V | 0.762 V | 0.187 V | -72 mV | -96.6 mV |
| CMFB fast, lvt 16/0.7 over 3.2/0.5 (attempt 1) | 0.55 V | 0.379 V | 0.711 V | 0.160 V | +57 mV | +59.0 mV |
| CMFB slow, lvt 16/1.5, well on VDD (attempt 1) | 0.55 V | 0.379 V | 0.711 V | 0.141 V | +78 mV | +85.5 mV |
| bias, lvt 8/1 over 8/1 (attempt 1) | 0.42 V | 0.457 V | 0.602 V | 0.187 V | +88 mV | +84.1 mV |

## VOCM step overshoot of the CMFB attempts

The stacks close, but each CMFB sizing that closes them raises the overshoot of the VOCM step. Step bench,
code 41 (`--at gm_end=0`), extracted.

| sizes | tt | fast_cold |
| --- | --- | --- |
| before | 16.2 % | 18.2 % |
| bias mirror 8/1 only | | 18.2 % |
| bias mirror 8/1, slow pair's well on VDD | 19.5 % | 23.8 % |
| as above with the slow mirror 24/4 | 22.3 % | |
| fast pair 16/0.7 and loads 3.2/0.5 only | | 28.4 % |
| attempt 1 | 30.3 % (30.2 % at code 63) | |
| attempt 1 with the fast pair back at 16/0.35 | 25.4 % | |
| attempt 1 with the slow mirror 12/16 and bypasses 12 x 12 um | 26.1 % | |
| as above with the fast pair 12/0.7 | 23.1 % | |
| attempt 2 (loads 2.24/0.35, slow mirror 12/16) | | 27.3 % |
| attempt 3 (fast pair 12/0.7, bypasses 14 x 14 um, slow mirror 12/16) | 21.9 % | 25.5 % (19.7 % at slow_hot, 18.5 % at fs_hot_low) |

Attempt 1's other rows (`attempt1/rows.txt`, stopped after the step bench at tt): phase 2.5, 3.6, 1.7 and
5.0 deg at tt, slow_hot, fast_cold and fs_hot_low (code 41), THD at most 0.28 % at the three corners and
1.68 % at fs_hot_low, where OTA1 is still in triode, and a settled common-mode error of 2.1 to 4.7 mV with
no mismatch. The VOCM step is the row that none of the attempts keeps.

## The OTA's window

Summing the pair's condition at the negative peak and the tail's at the positive peak gives

    VDD - Vdsat(tail) - VGS(mirror) - 0.4 V >= VSG(ss, -40 C, high) - (VSG - Vdsat)(fs, 125 C, low)

With VDD = 1.62 V, the tail's Vdsat of 0.219 V at slow_cold and the 4/0.5 mirror's 0.641 V at fs_hot_low,
the left side is 0.360 V. The 24/0.7 pair spreads 0.480 V (0.727 V of VSG at ss, -40 C and 0.62 V of input,
0.247 V of VSG - Vdsat at fs, 125 C and 0.22 V), 120 mV too much, which is the sum of the pair's -174 mV
and the tail's +54 mV in `devices.py`. A sweep of the pair (lvt, 8 to 96 um wide, 0.35 to 8 um long, well
on VDD or on the tail), the NMOS row (4, 8 and 16 um at 0.5 um) and the VBP density (1, 2 and 4 times the
tail's width at its current) found at best 0 mV (48/8 pair, 16/0.5 mirror and second stage, four times
the VBP density), which puts 0.8 pF on the first stage and changes every VBP device. nfet_01v8_lvt in the
NMOS row gains another 100 mV, and is a further device off the specification's list. No change of sizes
within the present OTA is proposed.

## The trim halves and taps

At trim code 0 every half conducts from its side's tap node to an output, with its gate at VSS, so the
tap node sits one half's VSG above VSS at a few nanoamperes (0.65 to 0.69 V) and only 6 to 45 mV above
the higher output. The halves then need VSG(half) >= V(output) + Vdsat(half), about 0.67 + 0.06 V at the
positive peak. The tap device, whose gate is also at VSS, needs VSD >= F - |Vth|, which puts the tap node at
most about one PMOS threshold above VSS. Both conditions together ask for a PMOS threshold of about 0.73 V
or more at every corner. The halves miss by 26.8 and 46.2 mV at slow_hot and slow_low_res
before, and by 16.4 to 57.1 mV at sf_hot_low, fs_hot_low and fast_hot_low in attempt 1, and the tap by
7.7 mV at fs_cold_high. The halves' size moves the tap node within that window but cannot open it where
the threshold is lower, so this is an analysis and no attempt on their sizes was run. A mend needs the
halves' gates or the tap's gate at a level other than VSS, which is a change of the rows' drivers.
