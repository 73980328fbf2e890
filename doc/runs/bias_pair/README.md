# The bias amplifier's pair at every corner and crossing

The bias amplifier forces REF across the replica with an lvt PMOS pair. Its REF device drains into VPR,
the amplifier's output, which sits one fold-source VSG below VDD. That device stays saturated while

    REF + VSG(pair) - (VDD - VSG(fold)) >= Vdsat(pair)

which is tightest where the supply is high and the PMOS fast and hot. `probe.py` takes each device alone at
its current under the sign-off's corner headers and prints, for eight pair sizes, this margin (A), the
tail's margin (B) and the margin of the other device over the 8/1 NMOS mirror (C), in mV
(`margins.txt`, run on commit a55abfd).

At ff, 125 C and 1.98 V margin A is -97 to -157 mV for every size, with VPR at 0.931 V. The sizes that come
closest (2/4, 4/2) leave the tail below 0 at slow and cold (B -207 and +13 mV). The converter keeps 8/1, whose
REF device reads -98.2 mV on the headroom bench there (`signoff sim signoff/s2d_sky130_crossings.toml
headroom --corner fast_hot_high --samples 0`). Closing it needs VPR held lower than one fold-source VSG
below VDD, for example by a cascode on the REF device or a second stage, which is a change to the plan.
