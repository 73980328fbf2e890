Design review of s2d
====================

The s2d block is a tunable single-ended-to-differential V-I converter, a CMOS
form of the bipolar circuit in "High-Frequency Linear Tunable Single-Ended
Voltage to Differential Current Converter", section III, for SKY130 and
IHP SG13G2. Its architecture plan went through a design review by others
before any of it was built, and this table follows each finding of that review
to the test or run that covers it.

So far only the generator, the SKY130 kit data and two cells are built. The
cell s2d_sink_pair holds the two sinks as a centroid pair in a p-tap ring, and
s2d_rdeg holds R as four res_xhigh_po units in series with dummies in a p-tap
ring. Both pass drc, lvs, pex and lef in signoff. There is no converter
netlist, bench, theory module, guard-ring check or fault yet, and nothing on
SG13G2. Where the covering test or run is not built, the row says so and names
the row of ``signoff/pending`` that holds it.


Review of the plan
------------------

The findings and fixes below were taken from the record of that review and are
written here in our own words. The last column is ours. Section names refer to
the architecture plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
   * - 1
     - On SG13G2 the follower stack does not fit in 1.08 V, the low corner of
       the 1.2 V rail. At ss, 125 °C and the positive peak (X1 at 0.58 V,
       150 uA) the follower body sits at VSS and needs 0.44 to 0.50 V of VGS,
       while the PMOS-input OTA runs out of room near 0.85 V. The stack needs
       1.09 to 1.15 V.
     - blocker
     - SG13G2 runs at 1.5 V, with corners at 1.35 and 1.65 V, which are the
       points at which the kit characterises its low-voltage devices. The
       headroom table in "Reference sizing" was rebuilt from probed VGS with
       body effect.
     - A headroom bench at both peaks at every corner and in the slow and cold
       crossing, checking VDS against Vdsat for every device. Not built yet.
       Held by ``rigpair:bench:headroom``, ``rigpair:crossing:slow_cold`` and
       ``s2d_sg13g2:spec``.
   * - 2
     - The SKY130 res_xhigh_po model carries its temperature coefficient on a
       voltage-dependent element that ngspice drops. R stays flat in
       simulation, while the kit's coefficients give about -20 % at 125 °C.
       With low-corner material at that temperature R is 2.7 kΩ, and the peak
       signal current of 74 uA cuts off a steering row of 70 uA.
     - major
     - The sink and fold currents are made from a replica of R, which holds
       the ratio of peak signal to bias current. The theory module evaluates R
       hot and cold, and a crossing outside CI moves R by overriding the kit's
       sheet-resistance parameter.
     - A theory test of the hot case and the crossing with R moved, kept as a
       row or listed with its figure. Neither is built yet. Held by
       ``rigpair:theory`` and ``rigpair:crossing:r_temperature``.
   * - 3
     - The fault with one CMFB sense leg opened could not fail cm_error as it
       was first defined, with IN at REF only. Both sides are then equal, so
       OUTP and OUTN stay at VOCM, and in mismatch samples the error was only
       5 to 8 mV. A cut at the amplifier gate would leave a node with no DC
       path, whose value ngspice picks on its own.
     - major
     - cm_error is read at settled DC with IN at REF and at REF ± 0.2 V, and
       each of the three values is judged. The fault cuts one leg of the
       sensing network.
     - The cmfb_open fault, which must fail spec:cm_error. Not built yet. Held
       by ``rigpair:fault:cmfb_open`` and ``s2d_sky130:spec:cm_error``.
   * - 4
     - On SKY130 at slow and cold (ss, -40 °C, 1.62 V) a 0.5 um PMOS input pair
       at 10 uA needs 1.08 V of VSG, which limits its input to 0.44 V. The
       driven OTA then loses X1 above that level (the peak is 0.62 V), and the
       CMFB pair cannot sense VOCM at 0.55 V.
     - major
     - The input pairs of both OTAs and of the CMFB use 0.15 to 0.18 um
       devices in their own n-well tied to the tail, which raises the highest
       input to about 0.73 V.
     - The headroom and thd benches at schematic level in the slow and cold
       crossing, before layout. Not built or run yet. Held by
       ``rigpair:crossing:slow_cold`` and ``rigpair:bench:headroom``.
   * - 5
     - The guard-ring rule as first written clashes with the isolated SKY130
       followers, whose p-tap must tie to their own source. A check that
       accepts any enclosing VSS ring also passes when an inner ring is
       removed inside an outer one.
     - major
     - The check finds each matched group by its primitive cell and requires a
       ring of its own directly around it. The followers' ring ties to their
       body inside an n-tap ring to VDD. Case 4 below splits this ring in two.
     - The guard-ring check with its fixtures, including a nested inner ring
       removed, and the guard_removed fault. Neither is written yet. Held by
       ``rigpair:check:guard_ring`` and ``rigpair:fault:guard_removed``.
   * - 6
     - A CMFB with a single path at 100 MHz and 0.5 pF on each output gives
       only about 0.3 mS of DC correction, so 20 mV allows 6 uA of current
       error on each output. The difference IF minus I0 magnifies bias errors
       (1 % of IF is 1.7 uA, and a 1.5 mV boost offset across the 50 mV drop
       on R12 is 3 uA), and that takes the worst of the 10 samples past 20 mV.
     - major
     - The CMFB has a fast path for the phase row and a slow path of high gain
       for the DC level. The current-error budget is summed at 4 sigma
       against the slow path.
     - cm_error with 10 mismatch samples, and the datasheet's 100-sample run.
       Not built yet. Held by ``s2d_sky130:spec:cm_error`` and
       ``rigpair:datasheet``.
   * - 7
     - The dgm bench first searched the trim code again at every corner, so a
       leak that drifts with temperature could never fail it. A leak of 0.1 %
       at 27 °C and 0.5 % at 125 °C gives 1.3 % at the bottom code on a part
       trimmed at room temperature, yet the bench showed half an LSB.
     - major
     - The deck searches the trim at 27 °C, holds the code and measures at the
       corner's temperature. Case 3 below tightens this to one search for
       both ends of the tuning range.
     - dgm_trimmed at the slow-hot and fast-cold corners. Not built yet. Held
       by ``s2d_sky130:spec:dgm_trimmed`` and ``rigpair:review:trim_once``.
   * - 8
     - The CI budget of 30 CPU minutes for each kit left out the 5 to 10 s
       that loading the SKY130 models costs in every run, and the two faults
       that rebuild and re-extract. A realistic count was 45 to 50 CPU minutes
       for each kit with 20 mismatch samples.
     - major
     - CI uses 10 mismatch samples instead of 20, and the 100-sample run goes
       to the datasheet. The budget counts runs, and the first issue measures
       a whole CI run held to two cores.
     - A CI run timed with the process held to two cores. The README records
       it.
   * - 9
     - The phase budget treated the finite gain of the grounded loop as a loss
       on one side. All of the signal current passes the grounded follower, so
       a finite gain only shrinks it on both sides alike, and the 700 MHz loop
       target did not follow from the row. The budget also left out the driven
       sink's impedance at 20 MHz, where its slow boost loop no longer helps,
       and the follower's well junction on X1 (about 43 fF on SKY130).
     - minor
     - The budget is rewritten as the admittance of X1 at 20 MHz (junctions,
       wiring and the unboosted sink) times R, divided by f and by the CMFB's
       common-mode suppression, as given in "Why the CMOS form differs from
       the bipolar one". The follower loops are sized for THD and gm droop.
     - The theory module's phase budget compared with the phase bench on the
       extracted netlist. Not built yet. Held by ``rigpair:theory`` and
       ``s2d_sky130:spec:phase_error``.
   * - 10
     - The supply-ramp bench starts every node at VSS, so the CMFB is never
       started from the upper rail, where its PMOS sense pair is cut off.
     - minor
     - A second start holds OUTP and OUTN at VDD with bench switches and
       releases them once the supply is up. Both starts feed startup_cm.
     - The startup bench with both starts at every corner and in the slow and
       cold crossing. Not built yet. Held by ``s2d_sky130:spec:startup_cm``
       and ``rigpair:crossing:slow_cold``.
   * - 11
     - R, the OTAs and the fold sources alone use up the noise stretch row
       (about 18 nV/√Hz, or 80 uVrms from 1 kHz to 20 MHz) before the sinks,
       loads and bias are counted.
     - minor
     - None in the circuit. The estimate is recorded in "Specification", and
       the row stays open until the fold and sink noise is cut. No current is
       added for it.
     - The noise bench of the stretch row. Not built yet. Held by
       ``rigpair:stretch:noise``.


Second review
-------------

The second review raised four cases that the first one did not. They were
checked by reasoning and arithmetic only. Nothing was simulated for them,
because none of the parts they concern is built. Each case gives a rule that
the design description must follow from now on.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 32 14

   * - Case
     - Failing case
     - Status
     - Rule for the design description
     - Pending row
   * - 1
     - Only gm codes 41 and 63 are ever simulated. Bits G5, G3 and G0 are set
       in both codes, and G4 and G2 are equal in both, so swapped code bits
       (G4 with G2) or a driver stuck high on G5, G3 or G0 pass every bench.
       LVS cannot see them either, because the netlist and the layout come
       from the same description. At code 45 a block with G4 and G2 swapped
       steers 57 units instead of 45, so its gm is (2·57 - 63)/(2·45 - 63) =
       51/27, about 1.9 times too high.
     - Holds for the plan by this reasoning. Not simulated.
     - A bench of the project steps all 64 codes on the extracted netlist,
       compares gm with (2k - 63)/63 within a stated tolerance and requires gm
       to rise with every code. It runs in CI.
     - ``rigpair:review:code_sweep``
   * - 2
     - The step benches cannot see a sink boost loop that is close to
       oscillating. A 0.2 V step at IN reaches the sink through an unboosted
       100 kΩ as only 2 uA, against 50 uA of signal, which is about 4 % on one
       output and far under the 25 % limit of step_overshoot. The bias block's
       loop is driven by neither the step at IN nor the step at VOCM.
     - Holds for the plan by this reasoning. Not simulated.
     - A bench of the project measures the loop gain of every follower, boost,
       bias and CMFB loop at every corner and crossing, and requires a phase
       margin of at least 45°.
     - ``rigpair:review:loop_gain``
   * - 3
     - The dgm deck searched a new trim code at each end of the tuning range,
       but a part has only one trim code. A part trimmed to +1 at the top code
       and used at code 41, where +9 was best, is 8 LSB off. That is
       8 × 0.04 % / 0.30 = 1.07 % of dgm, over the 1 % limit.
     - Holds for the plan. The arithmetic was checked. Not simulated.
     - The deck searches the trim once, at 27 °C and the bottom code, and
       holds that code at both ends and at every corner. In "Why the CMOS
       form differs from the bipolar one", "set once per code and part"
       becomes "set once per part".
     - ``rigpair:review:trim_once``
   * - 4
     - On SKY130 each follower's body is tied to its own source, so one body
       is at X1 and the other at X2, the two ends of R. If both followers sat
       in one shared isolated p-well, the well would join X1 and X2 and short
       R.
     - Holds for the plan by this reasoning. Not simulated.
     - Each follower gets its own isolated p-well and p-tap ring, tied to its
       own source, with n-well between the two. Both sit inside the n-tap ring
       to VDD. The two followers are matched side by side and not
       interleaved. The guard-ring check requires both rings, and the
       junction capacitance of each well enters the phase budget on its own
       node.
     - ``rigpair:review:split_wells``
