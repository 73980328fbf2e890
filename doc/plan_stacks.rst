Change to the plan: the input stacks at the skewed crossings
=============================================================

On SKY130 four PMOS pairs of the converter sense a low level over NMOS diodes or loads: the CMFB's fast and
slow pairs at the 0.55 V sense level, the follower OTAs' pairs at the input (0.22 V at the negative peak,
0.62 V at the positive one) and the bias amplifier's pair at REF (0.42 V). All four are pfet_01v8_lvt,
because at ss, -40 °C and 1.62 V a pfet_01v8 pair needs over 1 V of VSG. A pair stays saturated while::

    V_in + VSG(pair) - VGS(load) >= Vdsat(pair)

This is tightest at fs, 125 °C and 1.62 V, where the kit's fs section makes the NMOS slow and the PMOS fast.
There the extracted converter misses headroom by up to 165 mV (the CMFB's fast pair) and misses phase,
THD, cm_error and start-up. The trim halves leave saturation at ss, 125 °C and 1.62 V as well. This change
covers the follower OTAs, the CMFB and the trim drivers. The bias amplifier's pair is mended by sizes alone
(an 8/1 NMOS mirror under it gives +84 mV at fs, 125 °C, 1.62 V). The CMFB part and the bias mirror are built
(commit a55abfd); the follower OTAs and the trim drivers are not.

Follower OTAs: a folded first stage
-----------------------------------

Today each follower OTA is a two-stage Miller amplifier: an lvt PMOS pair (24/0.7, 10 uA tail) over an
NMOS current mirror (4/0.5), then an NMOS common-source second stage with a PMOS current-source load that
drives the follower's gate, 0.2 pF of Miller capacitance with a nulling resistor. Adding the pair's
condition at the negative peak to its tail's condition at the positive peak gives::

    VDD - Vdsat(tail) - VGS(mirror) - 0.4 V >= VSG(ss, -40 C, 0.62 V) - (VSG - Vdsat)(fs, 125 C, 0.22 V)

which is 0.360 V against 0.480 V with the present sizes, so no sizing of this stage closes it.

The new first stage folds the pair's drains onto NMOS current sinks. Each pair drain sits on an NMOS sink
of about 15 uA with a Vdsat near 0.15 V, and an NMOS common-gate cascode carries each sink's remainder
(about 10 uA) up to a PMOS current mirror, whose output node drives the NMOS second stage as today. The
cascode gate comes from a replica in the bias block that tracks the cascode's VGS plus the sink's Vdsat and
a margin (about 0.95 V at tt, which holds the fold node near 0.21 V at every corner). A fixed gate of
0.45 V cuts the stage off at every corner (finding 22 of the review record). The pair stays saturated
while::

    V_in + VSG(pair) - V_fold - Vdsat(pair) >= 0

which at fs, 125 °C, 1.62 V and 0.22 V of input, with the pair's well on its source, is
0.22 + 0.155 - 0.212 - 0.118 = +45 mV on the review's probe (finding 23). A sink of lower Vdsat widens it.
The tail keeps about 0.33 V at ss, -40 °C and 0.62 V of input. The second stage, the Miller
capacitor and the follower are unchanged. Each OTA draws about 20 uA more in its sinks, and about 40 uA more with its own sink reference and
cascode bias unless the bias block shares them, which takes the supply current at fast_cold from 0.59 mA
to about 0.67 mA at most (finding 28). The boost amplifiers keep the present
stage, since their inputs sit at V12 and they show no stack miss.

CMFB: wider loads and longer pairs
----------------------------------

The fast path's NMOS loads and diodes go from 1.6/0.5 to 3.2/0.5 and the slow pair's well from its tail to
VDD, as planned. The pairs were sized once the extracted loop had been broken at the sense node
(``doc/runs/cmfb_overshoot``): the fast pair is lvt 10/0.7, the slow pair lvt 8/0.75 on a 1/1 tail, the
bypasses 14 x 14 um and the slow capacitor 31 x 31 um, and the slow mirror stays 6/16. At fs, 125 °C and
1.62 V the fast pair keeps +66 mV and the slow pair +40 mV on the extracted converter, the tails keep 24.6 mV
or more at ss, -40 °C and 1.62 V, and the VOCM step overshoots by 20.6 % at most at the three corners. The
design notes ("The stacks over NMOS diodes") give the runs.

Trim halves: an on-level above VSS
----------------------------------

Each steering row has a trim tap (a PMOS 0.42/0.7 from its folding node into a tap node) that feeds 30
equal PMOS halves (4/0.5), each switched to its output or to VSS. Today every gate that is on sits at VSS.
At trim code 0 every half conducts from the tap node to an output at a few nanoamperes, so the tap node sits
one half's VSG above VSS, 0.65 to 0.69 V, while a half needs VSG >= V(output) + Vdsat and the tap needs the
tap node within about one PMOS threshold of its gate. Together they ask for a PMOS threshold of about 0.73 V
at every corner, which fails at ss, 125 °C (26.8 mV) and at the fast-PMOS hot crossings.

The trim drivers (the NOR gates that switch the halves, and the tap's gate) will run between VDD and an
on-level of about 0.3 V made by the bias block, in place of VSS. Every condition above then gains that
on-level. The steering rows' own drivers are unchanged. The on-level comes from a PMOS replica of the tap,
so that the tap's VSG and with it the trim's LSB stay fixed over temperature; an NMOS diode moves by
-92 mV from 27 to 125 °C, which would move a held code of 15 LSB by about 0.5 % of Δgm (finding 26).

What the change must keep
-------------------------

Every binding row of the specification after extraction at tt, slow_hot (ss, 125 °C, 1.62 V, high R and C)
and fast_cold (ff, -40 °C, 1.98 V, low R and C), with the 10 mismatch samples at tt, and headroom of at
least 0 at those corners and at every crossing: ss at -40 °C and 1.62 V, ff at 125 °C and 1.62 V, ss at
125 °C with low R and C, ff at -40 °C with high R and C, sf and fs at 27 °C and 1.8 V, at 125 °C and
1.62 V, and at -40 °C and 1.98 V. Every loop (the two follower loops, the two boost loops, the bias loop
and the CMFB) needs 45 degrees of phase margin at every corner and crossing, and the CMFB's fast path must
cross over at 60 MHz or more at slow_hot.
