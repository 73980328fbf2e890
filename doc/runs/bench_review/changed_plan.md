# Changes to the plan of the s2d converter on SKY130 (to be reviewed)

The reviewer had the architecture plan and the locked specification of SKY130 beside this text. The
changes below were made while building the AC and transient benches of the converter's schematic. Each
says what the plan said, what the design does now, and why.

## 1. Low-threshold input pairs with the body on VDD
Plan (review of the plan, finding 4): the input pairs of both follower OTAs and of the CMFB use 0.15 to
0.18 um pfet_01v8 devices in their own n-well tied to the tail, which raises the highest input to about 0.73 V.

Now:
- follower OTAs (two-stage Miller, 5 uA per side of the pair from a 10 uA tail mirrored from VBP): pair of
  sky130_fd_pr__pfet_01v8_lvt, W/L 24/0.7, body on VDD. Inputs: IN (or REF) and X1 (or X2), 0.22 to 0.62 V.
- bias amplifier (forces REF onto the replica string): pair lvt 8/1, body on VDD; inputs near REF = 0.42 V.
- CMFB fast path: pair lvt 16/0.35, body on VDD, 20 uA tail; inputs at VOCM = 0.55 V and the sense node.
- CMFB slow path: pair lvt 16/1.5, body on its tail, small tail (2/1 mirror of VBP); inputs VOCM and the
  sense node behind a 218 kOhm resistor.
- the boost amplifiers of the sinks keep pfet_01v8 8/2 with the body on the tail (inputs near 50 mV).
- the follower NMOS grew from 4 to 5 fingers of 10/0.15 (50 um).
Why: with pfet_01v8 (|Vt| about 1 V at ss, -40 C) at 1.62 V, the OTA1 tail was 159 mV inside triode at
IN = REF + 0.2 V, the CMFB fast and slow tails 66 and 16 mV. An lvt pair with its body on its tail either
leaves its tail in triode at slow-cold or falls into triode itself at the low input peak (its drains sit at
the NMOS mirror's VGS, 0.59 to 0.72 V); the body on VDD adds 0.1 to 0.16 V of threshold at the low peak.
The lvt pfet's Avt is about 10.9 mV um against 5.9 for pfet_01v8. In the layout the lvt pairs need the
LVTN implant and sit in an n-well on VDD.

## 2. CMFB fast path and sense network
Plan: a CMFB with a fast path of about 100 MHz unity-gain frequency with 0.5 pF on each output, and a slow,
high-gain path for the DC level; sensing through two resistor legs of 100 kOhm or more, optionally with MIM
capacitors across them.

Now: sense legs of 218 kOhm res_high_po, 0.35 um wide, each with a 10 x 10 um cap_mim_m3_1 (about 206 fF)
across; the slow path's input hangs behind another 218 kOhm. The fast path's pair (above) has the sense
device's drain on an NMOS diode that is mirrored 1:1 onto the reference device's drain node, which is also
an NMOS diode ("output diode") fed by a fixed 10 uA PMOS source from VBP; the output diode's gate drives five
of seven NMOS loads (1.6/0.5 each) on each output; the slow path (mirror-loaded pair integrating on 1 pF)
drives the other two. Before, the output diode got a 30 % bleed of the sense side instead of the 1:1
mirror, the legs were 0.69 um wide and the bypasses 7 x 7 um.
Why: the sense node's own capacitance (gate plus half of the poly-to-substrate capacitance of the three
resistors) against the bypasses made the feedback factor drop to 0.76 above about 7 MHz, and a VOCM step
overshot by 25 to 29 % although the loop had 66 to 71 degrees of margin; with the tail in triode at
slow-cold the path from VOCM was stronger than the path from the sense node. The measured loop: crossover
about 90 to 130 MHz over the corners with 67 to 71 degrees of margin (Tian probe at the sense node).

## 3. Bench definitions
- step: IN steps from REF - 0.1 V to REF + 0.1 V and back, then VOCM up by 50 mV and back, 1 ns edges, each
  edge judged on the following 1 us (level before, level over the last 0.1 us, peak beyond it), test load.
- startup: VDD and IBIAS ramp from 0 in 5 us with REF, IN and VOCM present and the code pins on VDD; second
  run holds both outputs at VDD through 10 Ohm switches until 10 us; error = worst |CM - VOCM| over 30-40 us.
- phase: AC at 20 MHz at IN = REF, 0.5 pF each output, 1 MOhm across, trim code 0.
- thd: 0.2 V amplitude 1 MHz sine at IN around REF, test load, harmonics 2 to 9 over the last two of five periods.
