Design review of s2d
====================

The s2d block is a tunable single-ended-to-differential V-I converter, a CMOS
form of the bipolar circuit in "High-Frequency Linear Tunable Single-Ended
Voltage to Differential Current Converter", section III, for SKY130 and
IHP SG13G2. Its architecture plan went through a design review by others
before any of it was built, and this table follows each finding of that review
to the test or run that covers it.

On SKY130 the converter is laid out whole, and every bench of the specification runs on its extracted
netlist at the three corners and in the 10 mismatch samples. The loop-gain and code sweep benches and all
of SG13G2 are not built yet. Where the covering test or run is not built, the row says
so and names the row of ``signoff/pending`` that holds it. Rows written before the layout name runs on the
schematic of their time.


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
     - The headroom bench (``benches/headroom.sp``) at both peaks at the three
       SKY130 corners, bounded by a goal, and at the slow and cold crossing
       (31 mV at commit 2da73c2, ``signoff/s2d_sky130_crossings.toml``).
       SG13G2 is not built yet. Held by ``s2d_sg13g2:spec``.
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
     - The theory test of the hot case (``tests/theory.rs``). Every resistor
       is now res_high_po, whose temperature terms ngspice keeps (review S6),
       so the corner benches move R themselves and the crossing that
       overrode the sheet resistance is no longer needed.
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
     - The cmfb_open fault (``tests/faults/cmfb_open.patch``), which must fail
       cm_error on the schematic. Built on SKY130; SG13G2 is held by
       ``rigpair:fault:cmfb_open``.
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
       crossing (31 mV and 0.17 % at commit 2da73c2). The pairs are now
       low-threshold devices with the body on VDD (review S1 and S10).
   * - 5
     - The guard-ring rule as first written clashes with the isolated SKY130
       followers, whose p-tap must tie to their own source. A check that
       accepts any enclosing VSS ring also passes when an inner ring is
       removed inside an outer one.
     - major
     - The check finds each matched group by its primitive cell and requires a
       ring of its own directly around it. The followers' ring ties to their
       body inside an n-tap ring to VDD. Case 4 below splits this ring in two.
     - ``a_ring_further_out_does_not_stand_for_a_removed_inner_ring``,
       ``one_follower_without_its_ring_fails_while_the_other_passes`` and
       the other cases of ``tests/guard_ring.rs`` (design notes, "Guard
       rings"), and the fault ``guard_removed`` on SKY130, caught by
       ``make rules``. The SG13G2 fault is held by
       ``rigpair:fault:guard_removed``.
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
     - dgm_trimmed at the three corners and in 10 samples, from
       ``benches/dgm.sp``, and the trim-search tests in ``tests/benches.rs``
       with a leak that drifts with temperature.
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
       it: 13 min 31 s for SKY130 on commit c38d002, with the benches in their
       short form (``doc/runs/short_forms``) and every row judged after
       extraction.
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
     - The phase bench (``benches/phase.sp``, 3.1 degrees at most on the
       schematic) and its comparison with ``theory::phase_budget`` in
       ``doc/runs/phase_budget/``. On the extracted converter with the
       wells' junction the bench reads 2.60, 4.20 and 1.70 degrees at code
       41, and ``theory::phase_budget_complex`` 1.11, 1.06 and 1.19 of it at
       tt, slow_hot and fast_cold (``doc/runs/theory_extracted``, commit
       2e51935).
   * - 10
     - The supply-ramp bench starts every node at VSS, so the CMFB is never
       started from the upper rail, where its PMOS sense pair is cut off.
     - minor
     - A second start holds OUTP and OUTN at VDD with bench switches and
       releases them once the supply is up. Both starts feed startup_cm.
     - ``benches/startup.sp`` with both starts, at the three corners (at most
       1.3 mV) and in the slow and cold crossing (0.29 mV), and the startup
       tests of ``tests/dynamic.rs``.
   * - 11
     - R, the OTAs and the fold sources alone use up the noise stretch row
       (about 18 nV/√Hz, or 80 uVrms from 1 kHz to 20 MHz) before the sinks,
       loads and bias are counted.
     - minor
     - None in the circuit. The estimate is recorded in "Specification", and
       the row stays open until the fold and sink noise is cut. No current is
       added for it.
     - ``benches/noise.sp`` (755 to 1055 uVrms on the schematic) and its split
       by part in ``doc/runs/noise_split/``. The boost amplifiers, not the
       parts of the estimate, give most of it. Held by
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
     - ``benches/dgm.sp`` and the trim-search tests in ``tests/benches.rs``.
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
     - ``s2d_followers`` draws the two wells apart (LVS gives each body its
       own net, X1 and X2). ``make rules`` finds each follower's ring on its
       own source (X1 and X2 in ``s2d``), and
       ``one_follower_without_its_ring_fails_while_the_other_passes`` in
       ``tests/guard_ring.rs`` fails follower 1 alone when its ring is
       removed. The extraction reads the well junction
       short (``rigpair:review:well_junction``), and the phase bench adds the
       kit's diode of each drawn well (``doc/runs/theory_extracted``).


Review of the changes
---------------------

The four changes above alter the plan, so a reviewer who had only the
specification and the changed plan worked concrete cases on them before any
of it is built. Figures marked "arithmetic" come from ``doc/runs/plan_review/budget.py``
and the reviewer's arithmetic. The simulated figures come from the ngspice
decks in ``doc/runs/plan_review/`` named in the table: the kit's p-well to deep
n-well diode at each corner (``pw_cap_tt.cir``, ``pw_cap_ss.cir``,
``pw_cap_ff.cir``), a 0.5/2 um steering pfet (``steer_unit_*.cir``), Tian's
loop-gain probe against an exact break (``tian_check.cir``, ``tian_ref.cir``)
and the cost of ``alterparam`` with ``reset`` (``alter_cost*.cir``).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Finding and case
     - Severity
     - Rule taken into the design
     - Test or run that will cover it
   * - R1
     - A trim code found at 27 °C drifts off when Ro1 of the driven sink
       moves with temperature. With the boost gain 25 % lower and the
       unboosted ro 20 % lower at 125 °C, Ro1 is 0.6 times its room value.
       The held error at the bottom code is then 0.99 % for a room leak of
       0.42 % (Ro1 = 0.95 MOhm) and 1.39 % for 0.6 % (arithmetic). R cancels from
       R/Ro1, because I0 follows R, so the dropped temperature coefficient of
       R does not hide this.
     - major
     - Ro1 of the driven sink is at least 1 MOhm at 27 °C, so that the leak is
       at most 0.4 %, and the theory module reports the leak at -40, 27 and
       125 °C and requires it to move by no more than 0.25 %.
     - The dgm bench's raw and held figures at every corner (built). The
       boost amplifiers give Ro1 of 722 MOhm at tt (``tests/leak.rs`` on the flat schematic).
       ``theory::leak_over_temperature`` gives 0.001469, 0.001843 and
       0.003075 % at -40, 27 and 125 °C, 0.985 to 0.989 of the dgm bench's
       raw figure on the extracted converter (``doc/runs/theory_extracted``,
       commit 2e51935).
   * - R2
     - At the top code one trim LSB moves dgm by only 0.04 %, so a held code
       up to 24 LSB wrong still passes there, and the top-code figure alone
       does not test that one setting serves every code.
     - minor
     - The dgm deck also searches the trim at 27 °C at code 63 and requires it
       to match the bottom-code result within one LSB.
     - ``benches/dgm.sp`` prints ``top_code_lsb``, and a goal bounds it at one
       LSB (0 at every corner in the CI run of commit 10393e2).
   * - R3
     - Half a trim LSB at the bottom code is about 1 nA of difference between
       the output currents, while ngspice's default tolerances allow tens of
       nA on currents of tens of microamperes.
     - minor
     - The dgm deck tightens reltol, vntol and abstol (or takes g+ and g- from
       an AC point), and the search gives the same code at two tolerance
       settings.
     - ``benches/dgm.sp`` runs at reltol 1e-6, abstol 1e-14 and vntol 1e-9.
       Its tt deck from the first sign-off run of the schematic gave code 0
       and 0.00186 % both at those settings and with abstol 1e-12 and vntol
       1e-7.
   * - R4
     - Each follower's own p-well adds 38 to 40 fF on X1 for a 40 um
       follower and 62 to 66 fF for an 80 um one at tt, and up to 50 and 82
       fF at the slow and hot corner (``pw_cap_*.cir``). With the plan's
       60 fF, the phase error at the bottom code without CMFB rises from 9.5°
       to 15.5° for the 80 um follower at the slow corner. The CMFB fast path
       brings it to 3.0° at 100 MHz and 4.9° at 60 MHz (arithmetic), so the row
       holds only through the CMFB.
     - major
     - The theory module counts each well's capacitance from its area,
       perimeter and bias. The followers stay near 40 um, and the CMFB fast
       path crosses over at 60 MHz or more at the slow and hot corner.
     - The phase bench is built (3.1 degrees at most on the schematic, with
       the CMFB crossing over at 83 MHz at slow_hot) and compared with the
       theory budget in ``doc/runs/phase_budget/``. On the extracted
       converter the phase bench adds the kit's pw2dn diode of each drawn
       well and reads 4.20 degrees at slow_hot and code 41
       (``doc/runs/theory_extracted``, commit 2e51935); the extraction's own
       shortfall stays as ``rigpair:review:well_junction``.
   * - R5
     - With the deep n-well at VDD, supply ripple reaches X1 through the well
       capacitance, about -28 dB input-referred at 20 MHz and -54 dB at
       1 MHz (arithmetic). No row of the specification covers it.
     - minor
     - The datasheet states the supply rejection.
     - A supply-rejection run for the datasheet. Not built yet. Held by
       ``rigpair:datasheet``.
   * - R6
     - A relative tolerance on gm means nothing near codes 31 and 32, where f
       is ±1/63. Unit mismatch gives 0.45 to 1.2 % of the top-code gm (arithmetic),
       comparable to any useful tolerance. ``alterparam`` with ``reset``
       costs about 3 s a code (``alter_cost*.cir``), 3 to 4 minutes for 64
       codes. With the outputs held at VOCM the steering devices' output
       resistance is invisible, while into the 5 kOhm load it takes 0.9 to
       3.8 % of gm at the bottom code (``steer_unit_*.cir`` and arithmetic).
     - minor
     - The code sweep runs without mismatch, checks
       abs(gm(k) - f(k) gm(63)) against 0.25 LSB (0.8 % of the top-code gm) and
       every step against 1 ± 0.5 LSB, and drives G5 to G0 from bench sources
       changed with ``alter`` in one run. It adds one output-conductance AC
       point for each code.
     - The code-sweep bench. Not built yet. Held by
       ``rigpair:review:code_sweep``.
   * - R7
     - The loop-gain bench needs a way to break each loop without moving its
       DC point. Tian's probe (a zero-volt series source and a zero-ampere
       shunt source, two AC runs) matched an exact break to four digits
       (``tian_check.cir`` against ``tian_ref.cir``). The CMFB fast path is
       the likeliest to miss 45° at the fast and cold corner, where its
       crossover rises to about 130 MHz while the sense and gate poles move
       less.
     - major
     - The generator writes a probe variant of the extracted netlist with
       Tian probes between each OTA and its follower gate, each boost
       amplifier and its sink gate, the bias amplifier and its replica gate,
       and in both CMFB sense legs driven in phase. The bench runs at IN = REF
       and REF ± 0.2 V. LVS stays on the plain netlist.
     - The CMFB loop alone is measured by ``doc/runs/cmfb_loop/`` (69 degrees
       at fast_cold, 68 at slow and cold). The loop-gain bench for every loop
       is not built yet. Held by ``rigpair:review:loop_gain``.

The reviewer also found that these hold, by arithmetic unless a deck is named: one trim setting cancels the leak at
every code to first order, since the dumped signal and the leak both scale
with the input; steering-unit mismatch creates no dgm; half an LSB is 0.066 %
of dgm at the bottom code and 0.02 % at the top; the deep n-well to p-well
junction stays reverse biased by 1.00 to 1.76 V over the corners, with 0.1 nA
of leakage at 125 °C (``pw_cap_ss.cir``); each follower's ring keeps every point within the kit's
15 um tap distance; and the separate wells add no new start-up state.


Review of the schematic changes
-------------------------------

Building the whole schematic on SKY130 changed the plan in six places: every resistor became res_high_po,
I0 became 95 uA with a 48/0.5 sink and 20 uA boost amplifiers, the trim runs through a tap, the steering
unit is 2/0.5 with its well at VDD, the CMFB has the two paths described in the design notes, and the
follower OTAs are two-stage. A reviewer who had only the specification and the changed plan worked
concrete cases on the kit's own models, on device-level stand-ins built from the plan's sizes (not on our
netlist). The decks are in ``doc/runs/schematic_review/``, each including the corner header that the
sign-off writes: the resistors over temperature and voltage (``p1_res.sp``, ``p1b_xhigh.sp``), the trim tap
against code and temperature (``gen_p2.py`` and ``p2_*.sp``), headroom at four corners (``gen_p3.py`` and
``p3_*.sp``, with ``slow_cold.sp`` for ss, -40 °C, 1.62 V), output and tap capacitance (``p4_cap.sp``,
``p4b_cap_junctions.sp``) and a low-threshold pair (``p5_lvt.sp``).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Finding and case
     - Severity
     - What we did
     - Test or run that covers it
   * - S1
     - The follower OTA's 8/0.18 pair needs 0.958 V of VSG at 5 uA at ss, -40 °C and 1.62 V, so at the
       positive peak its tail node sits at 1.578 V and leaves 42 mV for the tail source (``p3_slow_cold.sp``).
       The CI corners cannot show it (0.36 V at slow_hot).
     - major
     - Mended with pfet_01v8_lvt pairs of 24/0.7 in the OTAs and 8/1 in the bias amplifier, their body
       on VDD. The proposed 8/0.35 with its body on the tail falls into triode at the negative input peak
       (166 mV inside at tt in ``doc/runs/lvt_pair.py``). OTA1's tail now keeps 47 mV at slow and cold.
     - The headroom bench at tt, slow_hot, fast_cold and the slow and cold crossing, and the thd bench at
       that crossing (see "Low-threshold input pairs" in ``doc/design.rst``).
   * - S2
     - The tap's share of the row moves with temperature (x0.83 from 27 to 125 °C at ss, x1.11 from 27 to
       -40 °C at ff, ``p2_*.sp``), so a code held from 27 °C corrects less when hot. With the plan's 1 MOhm
       at 27 °C the held error at the bottom code stays under 1 % only if Ro1 at 125 °C is at least
       0.705 MOhm.
     - major
     - Kept as is, because the boost amplifiers give Ro1 of 722 MOhm at tt (``tests/leak.rs`` on the flat schematic), far above
       the bound.
     - dgm_trimmed at the three corners and in 10 samples (CI run of commit 10393e2: at most
       0.046 %).
   * - S3
     - The trim is not linear in its code: a step is 25.3 nA with every half dumped and 29.7 nA with every
       half at the outputs at tt (``p2_tt_T27.sp``), because the dumped halves see 0.92 V and the others
       0.37 V. A search of two points and the two nearest codes can land one code off.
     - minor
     - Not mended yet. The search could take two more codes, or the dumps could return to a node near VOCM.
     - The trim-search test on a stand-in with this step error is not written yet. Held by
       ``rigpair:review:trim_linearity``.
   * - S4
     - At the input peak a row keeps only 20.7 to 28.9 uA over the corners. The core's mismatch (a sigma of
       about 8.5 uA on each row) reaches zero near 2.9 sigma, mostly through the boost offset against the
       47 mV on R12.
     - major
     - Not mended yet. The proposed fixes are larger boost pairs, or an I0 set by a mirror.
     - The 10-sample benches pass (cm_error at most 3.8 mV in the CI run of commit 10393e2); the
       100-sample run for the datasheet is not done yet. Held by ``rigpair:review:row_margin`` and ``rigpair:datasheet``.
   * - S5
     - The kit's FET subcircuits default the junction areas to zero, so a schematic without them misses
       89 fF on each output (``p4b_cap_junctions.sp``) and the junctions on X1 and the folding nodes.
     - major
     - The generator writes the areas and perimeters of an outer source or drain on every finger.
     - ``tests/converter.rs`` reads the netlist, and the phase, thd, step and noise benches run on the whole
       netlist with its junctions. The loop-gain bench is not built yet (``rigpair:review:loop_gain``).
   * - S6
     - res_high_po is linear (997.5 Ohm from 10 mV to 1 V) and its temperature terms reach ngspice, but
       the plan's -3.5 % at -40 °C is -2.5 % (``p1_res.sp``). Its voltage coefficient is commented out in the
       kit.
     - minor
     - The design notes give +5.4 % and -2.5 %.
     - ``hot_and_cold_unit_agrees_with_the_kit_model`` in ``tests/resistor_model.rs``.
   * - S7
     - The explanation of the res_xhigh_po false states holds for the square-root term (zero resistance
       near 10.9 V across a 2.85 x 1.33 body, ``p1b_xhigh.sp``), but its substrate term is bounded and is not
       a cause.
     - minor
     - The design notes name the square-root term only.
     - none
   * - S8
     - At slow and cold the follower gate reaches 1.395 V against an OTA ceiling of about 1.45 V.
     - minor
     - Mended with a fifth follower finger. The OTA load keeps 31 mV at slow and cold (19 mV before).
     - The headroom bench at the slow and cold crossing.
   * - S9
     - At X1 = 0.22 V the sink is at its knee, 92 to 93 % of its saturated current at the same gate, so Ro1
       falls at the negative peak.
     - minor
     - Kept; the headroom bench shows the sinks saturated with 79 mV at tt.
     - The headroom bench at the three corners.
   * - S10
     - The CMFB fast pair's tail has 0.20 V left at slow and cold.
     - minor
     - Mended with low-threshold CMFB pairs: the fast pair lvt 16/0.35 with its body on VDD, the slow
       pair lvt 16/1.5 on its tail. The tails keep 184 and 99 mV at slow and cold.
     - The headroom bench at the slow and cold crossing (commit 2da73c2).
   * - S11
     - R is 4.73 kOhm at slow_hot, 18 % above the 4 kOhm that the phase budget uses.
     - minor
     - The theory's phase budget takes R as an input, and the comparison with the phase bench is to use the
       corner's R.
     - ``doc/runs/phase_budget/`` measures R at each corner (4.77 kOhm at slow_hot) and feeds it to the
       budget.

The reviewer also found that these hold: the replica holds the ratio of peak signal to I0 at 0.52 over the
corners with the resistor's temperature terms; a 1 kOhm strip adds about 1.5 fF at each end; the trim tap
node's pole is at 16 MHz and sits in no loop; the folding node at slow and cold is 1.18 to 1.25 V; gm_high
and gm_ratio stay inside their rows at the corners; and the fast CMFB path alone pulls the outputs down after
a release from VDD (by inspection; ``benches/startup.sp`` now settles both starts to within 1.3 mV at the
three corners).


Review of the bench and low-threshold changes
---------------------------------------------

Building the AC and transient benches changed the plan again: the input pairs of the follower OTAs, the bias
amplifier and the CMFB became pfet_01v8_lvt devices, three of them with the body on VDD rather than on the
tail, and the CMFB's fast path got a 1:1 mirror, a fixed source on its output diode and a new sense network.
These changes were built first and reviewed afterwards. A reviewer who had only the specification, the
architecture plan and the text in ``doc/runs/bench_review/changed_plan.md`` worked concrete cases on
device-level stand-ins built from the sizes and currents given there (not on our netlist), with the corner
headers that the sign-off writes and two crossings (ss at -40 °C and ff at 125 °C, both at 1.62 V). The
scripts that wrote the decks are in ``doc/runs/bench_review/``; they take the headers from the folder that
the environment variable HEADERS names. Where the stand-in had to assume a size the plan does not give, its figure depends on
that choice, and the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Finding and case
     - Severity
     - What we did
     - Test or run that covers it
   * - B1
     - At ff, 125 °C and 1.62 V the OTA's lvt pair is 68 mV inside triode at IN = REF - 0.2 V in the
       stand-in, because its drains sit on the NMOS mirror's VGS. Its intrinsic gain falls to about 1.
       The body on VDD adds 0.20 to 0.22 V of threshold at the low peak, more than our 0.10 to 0.16 V.
     - major
     - Not mended. Our netlist shows the same at that crossing (-54 mV), with thd at 0.26 %. The
       proposed fix is a mirror of lower VGS.
     - The headroom and thd benches at the crossing (commit 2da73c2). Held by
       ``rigpair:crossing:fast_hot_low``.
   * - B2
     - At the same crossing both CMFB pairs leave saturation, and with 30 % more output current the
       stand-in's common-mode error reaches 32 mV.
     - major
     - Not mended. Our netlist settles at 9.1 mV there at its own current; the 30 % case was not run on it.
     - The startup bench at the crossing. Held by ``rigpair:crossing:fast_hot_low``.
   * - B3
     - Over 10 mismatch samples at tt the stand-in's common-mode error is 13.9 mV at worst, and the lvt
       pairs' offsets are 1.2 to 1.7 times the Avt estimate (the slow path's own offset, with an assumed
       1/1 mirror, goes straight to the output).
     - major
     - Kept. Our netlist gives at most 7.7 mV over its 10 samples.
     - cm_error in 10 samples; the 100-sample run is held by ``rigpair:datasheet`` and
       ``rigpair:review:row_margin``.
   * - B4
     - The OTA offsets give a differential output offset current of about 1.25 uA sigma, which no row
       measures (arithmetic).
     - minor
     - Not measured yet.
     - Held by ``rigpair:review:output_offset``.
   * - B5
     - The OTA tail keeps less room at the high peak with the body on VDD (41 mV at slow and cold for the
       stand-in's assumed 4/1 tail).
     - minor
     - Holds for our sizes: OTA1's tail keeps 47 mV there.
     - The headroom bench at the slow and cold crossing.
   * - B6
     - The 206 fF bypasses add to the differential load at 20 MHz and raise the phase error by 16 to 18 %
       against 7 x 7 um caps (``gen_zratio.py`` and arithmetic).
     - minor
     - Kept; the phase bench includes them, and ``theory::phase_budget_complex`` counts them in the
       differential mode.
     - The phase bench and the budget in ``doc/runs/theory_extracted`` (commit 2e51935).
   * - B7
     - The MIM bottom plate and 10 to 30 fF of wiring on the sense node leave the fast loop at 63 to
       160 MHz with 66 to 84 degrees of margin. The kit's MIM model has no bottom-plate parasitic.
     - minor
     - The CMFB cell must keep signal metal from under the bypass plates and report the sense node's
       extracted capacitance.
     - The CMFB cell's extraction and the step bench after extraction, which wait for the layout.
   * - B8
     - The step bench passed a small limit cycle, a slow creep, a start the wrong way and ringing back
       past the start, and stepped IN by only ±0.1 V.
     - major
     - The IN step now spans REF ± 0.2 V, and each edge also prints ``settle_pct``: the peak-to-peak over
       its last 0.3 us or any excursion back past the level before, over the step. Our own stretch row
       bounds it at 2 % through a goal. A creep after the 1 us window is not judged, and no fault plants
       a CMFB oscillation or an open VOCM input yet.
     - ``step_settle_sees_a_ring_that_never_dies`` and ``step_settle_sees_a_start_the_wrong_way`` in
       ``tests/dynamic.rs``; the faults are held by ``rigpair:review:step_faults``.
   * - B9
     - The startup bench checked only the common mode, so a block that starts into a wrong state with the
       right common mode passed. It also had one ramp of 5 us with VDD and IBIAS together.
     - major
     - After each start the bench compares eleven loop nodes (X1, X2, both OTA and boost outputs, the
       fold gate, both CMFB outputs, OUTP and OUTN) with the operating point of the powered block and
       prints ``state_mv``, which our own row bounds at 5 mV. A third start brings IBIAS 5 us after VDD.
       A 1 ms ramp and a planted latch fault are not run.
     - ``startup_state_sees_a_wrong_node_with_the_right_common_mode`` and
       ``startup_state_against_the_operating_point``; the rest is held by
       ``rigpair:review:startup_faults``.
   * - B10
     - The phase figure must take the wrapped angle, should use the trimmed code and should refuse a
       near-zero output.
     - minor
     - The deck takes 180 minus the magnitude of the principal angle, and gives 180 when either output is
       under a tenth of the other. The code found by the dgm search at tt is 0, so trim code 0 is the
       trimmed part's code there.
     - ``phase_lead_on_outp`` (an angle that wraps past 180) and ``phase_refuses_a_dead_outp``.
   * - B11
     - Two analysed periods out of five may still hold the slow loops' settling, and a dead output may
       read a low THD.
     - minor
     - Checked on the waves of the thd bench at tt, slow_hot and fast_cold: the figure over periods one to
       three, two to four and three to five agrees to four digits. A dead output fails the gm rows.
     - ``thd_script_refuses_a_wave_just_too_short`` and the gm rows.
   * - B12
     - The lvt pairs need the LVTN implant with its enclosure and spacing rules, and the guard-ring check's
       right net for them is VDD.
     - minor
     - Taken into the layout of the OTA, bias and CMFB cells.
     - DRC of those cells; ``make rules`` finds the rings of the OTA, bias and fast CMFB pairs on VDD.
   * - B13
     - With the body on VDD the drain-to-well junctions couple the supply into each OTA's first stage
       (reasoning only).
     - minor
     - Not measured.
     - The supply-rejection run of the datasheet, held by ``rigpair:datasheet``.
   * - B14
     - The models carry no gate tunnelling, so gate leakage cannot be checked. Junction leakage behind the
       218 kOhm legs stays under 1 mV at 125 °C (reasoning only).
     - minor
     - None.
     - None.

The reviewer also found that these hold in the stand-ins: the OTA tail keeps 211 mV or more at the three
corners and its pair 256 mV at the high peak everywhere; the output diode carries 9.6 to 10.3 uA at every
corner but fast and hot, and 8.0 to 11.6 uA over the mismatch samples; the fast loop crosses over at 63 to
160 MHz with 66 to 84 degrees of margin; and both starts settle with no latch at every corner and crossing.

Repairs from the third review
-----------------------------

A review of main at 6c9ffc6 probed our own checks on copies of the project and found that several of them
read a dead or garbled input as a pass. Each finding got its test case first, seen failing on the old check,
and then the fix. The rows below name the tests in ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Finding and case
     - Severity
     - What we did
     - Test or run that covers it
   * - Q1
     - A dead converter read as a perfect Δgm. With both gains of the stand-in at 0, dgm.sp gave raw_pct 0,
       trimmed_pct 0 and top_code_lsb 0, which the dgm_trimmed row and the top_code goal both passed. gm.sp
       and cm.sp had no such case either.
     - major
     - gm.sp and dgm.sp stop the run with a message when either side's gain is under 1 uS at any step.
       cm.sp prints the swing of v(OUTP) - v(OUTN) over the input range and stops when it is under 100 mV
       (150 uS, the least gm_high of the specification, gives about 300 mV).
     - ``gm_refuses_a_dead_converter``, ``gm_passes_just_over_the_floor`` (0.99 and 1.01 uS on either
       side), ``gm_refuses_no_gain_at_one_code``, the same three for dgm, ``cm_refuses_a_dead_converter``
       and ``cm_passes_just_over_the_floor`` (98.9 and 101.1 mV).
   * - Q2
     - headroom.py passed over a device header that missed its pattern (201 mV instead of -1 mV), and a log
       cut at a device boundary passed with 410 mV, because nothing compared the devices of the two levels.
     - major
     - The script fails on a header or dump line it cannot read, a device listed twice, a block without its
       model line, and two levels that list different devices.
     - ``headroom_refuses_a_device_header_that_does_not_parse``,
       ``headroom_refuses_levels_that_list_different_devices``, ``headroom_refuses_a_device_listed_twice``,
       ``headroom_refuses_a_device_line_it_does_not_read``.
   * - Q3
     - node_caps.py read ``2F`` as 2 F and skipped a lowercase ``c1`` line.
     - minor
     - SPICE scale suffixes are read as ngspice reads them, in either case (``M`` is milli, ``meg`` mega),
       element letters and net names in either case, and a capacitor line that does not parse fails.
     - ``reads_every_scale_suffix_as_spice_does`` (each of 30 lines against what ngspice 45 reads),
       ``reads_net_names_in_either_case``, ``reads_a_continued_capacitor_line``,
       ``refuses_a_capacitor_line_that_does_not_parse``.
   * - Q4
     - gm and Δgm took each side's current as an absolute value, so outputs moving the same way, or the
       sense reversed by F1 crossed with F2, gave the same figures.
     - major
     - The current into OUTP rises with IN and the current into OUTN falls ("The converter schematic" in
       ``doc/design.rst``). gm.sp and dgm.sp print g+ and g- with their signs and stop on the same sign
       or the reversed sense, and cm.sp stops on a positive swing. The run in ``doc/runs/crossed_folds``
       crosses F1 and F2 in a copy of the flat schematic: the decks of 6c9ffc6 passed it, and gm, dgm and
       cm now stop with their messages.
     - ``gm_refuses_outputs_moving_the_same_way`` and ``gm_refuses_the_opposite_sense`` (both orders and
       both signs), ``gm_reports_the_signs_of_unequal_sides``, the same for dgm,
       ``cm_refuses_the_opposite_sense``; ``doc/runs/crossed_folds/run.sh``.
   * - Q5
     - nodeset.py had no test, nor did two branches of gm.sp.
     - minor
     - nodeset.py fails on a missing, empty or garbled operating point and on one without the converter's
       nets. gm's "no ratio" branch could no longer be reached behind the 1 uS floor and was removed; the
       "expected 2 DC points" branch is tested.
     - ``tests/nodeset.rs`` (the written guesses against ``tests/cases/nodeset/expected.spice``, and the
       refusals), ``gm_refuses_a_third_dc_point``, ``dgm_refuses_a_third_dc_point``.
   * - Q6
     - The theory's limits were tested only far outside them, the phase deck's 0.1 guard only with a dead
       output, and a negative boost gain was clamped to 0.
     - minor
     - Each limit is tested just inside and just outside (175 and 175.1 °C, -60 and -60.1 °C, f of 1 and
       1 + ε, 0.09 and 0.11 of the other output's gain, either output). A target Ro1 below the unboosted
       sink is now an error, because a negative gain would be a boost amplifier with its inputs swapped
       and 0 gave the unboosted Ro1 rather than the target. The phase error refuses \|f\| above 1, and two
       dead outputs take the phase deck's guard.
     - ``temperature_at_the_ends_of_the_models``, ``leak_at_the_ends_of_f``, ``phase_at_the_ends_of_f``,
       ``boost_gain_at_the_unboosted_sink``, ``phase_judges_outputs_just_above_a_tenth``,
       ``phase_refuses_outputs_just_below_a_tenth``, ``phase_refuses_two_dead_outputs``.
   * - Q7
     - The part check names an inner net by what it touches, so each boost amplifier sensing the other
       sink's source passes ``same_devices``.
     - major
     - The case was written and kept as a listed miss (an ignored test that ``make misses`` ran and printed
       in CI) on ``rigpair:miss:crossed_halves``, until the LVS of the assembled converter against the flat
       schematic covered it. That LVS passed, and the same run with the crossed senses failed, so the part
       check, its test and the row went.
     - ``doc/runs/flat_lvs`` (``crossed.sh``).
   * - Q8
     - At fs with tt supply and temperature the headroom bench gives -20.4 mV, with OTA1's lvt pair in
       triode at IN = REF - 0.2 V.
     - major
     - sf and fs are in the crossings configuration and were run with the headroom, thd, startup and step
       benches on the schematic of 6c9ffc6 ("Corner crossings" in ``doc/design.rst``). sf meets every row
       (78 mV). fs misses headroom and meets the rest. Mending it is a design step of its own.
     - ``rigpair:crossing:fs`` on ``signoff/pending``.
   * - Q9
     - The specification's device list names res_xhigh_po and pfet_01v8, and the design uses res_high_po
       and pfet_01v8_lvt, which only ``doc/design.rst`` explained.
     - minor
     - Two rows stand on ``signoff/pending``, each until analysis and three recorded attempts with the
       listed device show it out of reach. The resistor row starts with 'tool:' and names
       ``tests/resistor_model.rs`` as the check that stands in. The README has a table of the devices.
     - ``rigpair:device:res_xhigh_po`` and ``rigpair:device:pfet_01v8``;
       ``doc/runs/device_list/strip_temp.sp``.

Findings 16 to 20 of the review record
--------------------------------------

The review record of the plan gained five findings when the top cell and its netlist from the placement were
planned. The table gives what we did with each and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Finding and case
     - Severity
     - What we did
     - Test or run that covers it
   * - 16
     - With the top netlist written from the same routes as the layout, LVS cannot see a route that joins
       the wrong pins. F1 crossed with F2 only flips the sign of gm, and the 4 and 8 LSB trim lines crossed
       leave a trim that passes the 1 % row.
     - major
     - The gm, dgm and cm benches require the sense in "The converter schematic" of ``doc/design.rst`` (Q4
       above). The LVS of the assembled layout against the flat schematic passed once before that schematic
       was retired. The trim steps of the all-codes bench are not built yet.
     - ``gm_refuses_the_opposite_sense`` and its dgm and cm twins; ``doc/runs/crossed_folds/run.sh``;
       ``doc/runs/flat_lvs`` (676 devices and 19 ports matched, and the crossed boost senses refused);
       the crossed trim lines are held by ``rigpair:review:code_sweep``.
   * - 17
     - 74 of the 83 starting guesses named nets that sit inside a part after the change, and ngspice drops
       such a guess with a warning and goes on, two to three times slower.
     - major
     - ``make nodeset`` extracts the converter and writes the guesses under the extracted netlist's names,
       leaving out the code logic by the nets its devices touch and the nets that the extraction names after
       their place. Every bench's post runs ``benches/guesses.py``, which fails the run on a guess that the
       netlist lacks.
     - ``tests/guesses.rs`` (a guess on a missing net in an ngspice run, refused), ``tests/nodeset.rs``;
       the CI time of the extracted run in the README.
   * - 18
     - The part views carried no junction areas or perimeters, so a run on the generator's netlist lost
       about 90 fF on each output.
     - major
     - Every MOS of every part's netlist carries ad, as, pd and ps, from the same routine as the flat
       schematic used. The crossings run on the extracted netlist. The loop-gain bench is not built yet.
     - ``every_mos_line_of_every_view_carries_its_junctions`` and
       ``the_junction_scan_sees_a_bare_line_and_a_missing_perimeter`` in ``tests/views.rs``; the loop-gain
       bench is held by ``rigpair:review:loop_gain``.
   * - 19
     - The CMFB's slow lvt pair has its well on its own tail, which the guard-ring rule did not allow for.
     - minor
     - The rule in the plan allows n-type to the body net around a PMOS in a well of its own. The guard-ring
       check names the slow pair and the boost pairs as such and requires their ring on the pair's tail.
     - ``the_slow_pair_ring_must_be_on_its_tail`` in ``tests/guard_ring.rs``, which passes the slow pair on
       ``stail`` and fails it on VDD.
   * - 20
     - The resistor row stood until the sign-off's models serve res_xhigh_po, which the kit on this machine
       never will.
     - minor
     - The row has the exit of the lvt row: analysis and three recorded attempts with res_xhigh_po, after
       which it may stand at a release, named in its notes.
     - ``rigpair:device:res_xhigh_po`` (Q9 above).

Review of main at 3364623
-------------------------

A review of main at commit 3364623 ran the extracted converter at crossings that the specification's ranges
allow and found one case. The fix is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Finding and case
     - Severity
     - What we did
     - Test or run that covers it
   * - 21
     - At fs, 125 °C and 1.62 V the CMFB's fast pair keeps 52 mV of VDS against 217 mV of Vdsat (headroom
       -165 mV), because its NMOS diode loads need 0.785 V of VGS there while the lvt pair's source sits
       only about 0.29 V above the 0.55 V sense level. The converter then misses phase (21.3°), THD
       (1.75 %), cm_error (44 to 80 mV in 5 of 10 samples) and start-up (23.6 mV). OTA1's pair falls into
       triode the same way at fs, 27 °C and IN = REF - 0.2 V, and the trim halves leave saturation at
       slow_hot and at ss, 125 °C with low R and C.
     - major
     - The stacks were worked by hand at every skew ("The stacks over NMOS diodes" in ``doc/design.rst``)
       and three sizings were run. Wider NMOS loads, a 16/0.7 fast pair, the slow pair's well on VDD and
       an 8/1 bias mirror bring the CMFB to +59 mV and the bias amplifier to +84 mV at the crossing, but
       raise the VOCM step's overshoot to 21.9 to 30.3 % against 25 %, so none is adopted. OTA1's pair
       needs a folded first stage, and the trim halves need a drive level other than VSS, both changes to
       the architecture, written in ``doc/plan_stacks.rst`` and read by a reviewer (findings 22 to 28
       below), and not built yet. The crossings file holds sf and fs at 125 °C
       and 1.62 V and at -40 °C and 1.98 V.
     - ``doc/runs/stack`` (headroom at the three corners and every crossing, before and for each attempt);
       held by ``rigpair:crossing:fs_hot_low`` and the other crossing rows, and by
       ``s2d_sky130:goals:spec.headroom``. The crossing is not in CI yet.

Review of the changed stack plan
--------------------------------

The changed plan for the input stacks (``doc/plan_stacks.rst``) was read by a reviewer who had only the
specification, the locked SKY130 limits and that plan, and who probed the kit's models in ngspice with
small decks of its own, with ideal bias sources and sizes of its own where the plan gives none
(``doc/runs/stack_plan_review``). Nothing of the change is built, so every covering test below is still to
be written, and the change waits on findings 22 to 24.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Finding and case
     - Severity
     - Fix in the plan
     - Test or run that should cover it
   * - 22
     - A cascode gate fixed at 0.45 V cuts the folded stage off. A 4/0.5 NMOS cascode at 10 uA needs
       0.627 V of VGS at sf and 125 °C up to 0.773 V at fs and -40 °C. With the gate at 0.45 V, a 15 uA
       sink and 5 uA of pair current, the fold node sat at 31 to 49 mV and the cascode carried 0 to
       0.21 uA instead of 10 uA at all 11 corners probed.
     - blocker
     - The cascode gate tracks the cascode's VGS plus the sink's Vdsat and a margin, from a replica (a
       4/0.5 replica over 20 kOhm at 10 uA gave 0.945 V at tt and held the fold node at 0.206 to
       0.212 V at every corner probed).
     - The headroom bench at the three corners and every crossing, with the sinks and cascodes among its
       devices.
   * - 23
     - The plan's +0.32 V for the OTA pair leaves out the pair's own Vdsat. With its well on its source
       the 24/0.7 lvt pair at 5 uA has 0.155 V of VSG and 0.118 V of Vdsat at fs, 125 °C and 0.22 V of
       input, so with the fold node at 0.212 V it keeps +45 mV (+108 mV at ff and 125 °C).
     - major
     - The condition is V_in + VSG - V_fold - Vdsat(pair) >= 0 with V_fold = Vdsat(sink) plus a margin.
       A sink of lower Vdsat lowers the fold node. A pair well on VDD gives 0.392 V of VSG but leaves
       only 0.165 V for the tail at ss, -40 °C and 0.62 V of input.
     - The headroom bench at fs and ff, 125 °C, 1.62 V and IN = REF - 0.2 V, and in the 10 samples.
   * - 24
     - The CMFB's new sizes do not reproduce the plan's +59 mV on a probe. A 16/0.7 pair on a 20 uA tail
       over a 3.2/0.5 diode, sensing 0.55 V at fs, 125 °C and 1.62 V, kept VSD - Vdsat = -76 mV
       (-261 mV with the old sizes). The probe's currents and Vdsat may differ from the extracted
       converter's.
     - major
     - Give the currents and the Vdsat definition behind +59 mV, or size again for at least 0 against the
       probe.
     - The fs crossing at 125 °C and 1.62 V in CI as rows of its own, as the plan asks.
   * - 25
     - The VOCM step's 30 % overshoot with the new CMFB sizes is not explained by the fast path alone.
       In the probe's fast path the new sizes cut the phase margin from 80.0 to 71.0 degrees at tt
       (84.9 to 71.0 at slow_hot), since each 3.2/0.5 device has 8.26 fF of gate against 4.3 fF on a
       node of 11 devices while gm rises only from 113 to 146 uS, but the probe's 50 mV step overshoots
       only 1.3 to 2.3 %.
     - major
     - Break the extracted loop at the sense node at tt and fast_cold and measure both paths' gains and
       the doublet before sizing again.
     - step_overshoot at the three corners, and the CMFB's margin from the loop-gain bench. The loop
       broken at the sense node on the extracted converter (``doc/runs/cmfb_overshoot``, code 41) shows
       two causes: the slow pair's sense gate trails its VOCM gate through RS, so the slow path winds up
       in the first 40 ns (a hump of 24 % against 8 %), and the fast loop loses 8 degrees of margin
       (62.4 to 54.6 at tt) to the longer fast pair's gate on the sense node. A fast pair of 8/0.7, a slow
       pair of 8/0.75 on a 1/1 tail, 14 x 14 um bypasses and a 31 x 31 um slow capacitor gave 16.2, 18.5
       and 14.1 % at tt, fast_cold and slow_hot with +60.8 mV at fs, 125 °C, but only 9.6 mV on the fast
       tail at ss, -40 °C, and its other rows are not run.
   * - 26
     - An on-level from an NMOS diode (40/1 at 1 uA) moves by -92 mV from 27 to 125 °C and by +64 mV to
       -40 °C, and spans 0.362 to 0.572 V over the 11 corners. The tap (0.42/0.7 at 840 nA, 30 LSB) has
       a gm/Id of 7.8 to 11.4 per volt, so a trim current that follows the tap's gate would move by
       about 88 % over that range, and a code held at 15 LSB would move Δgm by about 0.5 %.
     - major
     - Make the on-level from a PMOS replica so that the tap's VSG stays fixed, or set the tap current by
       a current, and give the on-level's temperature coefficient.
     - In the dgm bench, codes +15 and -15 set at 27 °C and measured at slow_hot and fast_cold, with a
       bound on the LSB's change.
   * - 27
     - The folded stage adds noise. In the probe's follower loop (2/0.5 sinks, a 4/0.5 PMOS mirror) the
       input-referred noise from 1 kHz to 20 MHz rose from 236 to 395 uVrms at tt and from 310 to
       403 uVrms at ss and 125 °C.
     - minor
     - Size the sinks and the mirror for low gm (longer channels) within the fold node's headroom, and
       count them in the noise budget.
     - The noise bench (stretch) at tt and slow_hot, old against new.
   * - 28
     - The plan counts +20 uA for each OTA. The probe's folded OTA drew 91.2 uA against 49.5 uA for the
       old one at tt (+41.7 uA), with its own 15 uA sink reference and 10 uA cascode bias, about
       0.67 mA in all at fast_cold against the 1000 uA limit.
     - minor
     - Count the sink and cascode bias branches, or share them with the bias block.
     - supply_current at fast_cold.

The reviewer found these to hold: the kit's fs section slows the NMOS (a 1.6/0.5 diode at 10 uA needs
0.785 V at fs and 125 °C against 0.714 V at sf, and a 16/0.7 lvt pair 0.262 V of VSG against 0.530 V); the
old stage loses the 0.22 V input at fs and 125 °C (its follower node at 0.534 V against 0.289 V at tt); a
folded stage with a tracking cascode gate follows 0.22 V within 4 mV at the 7 corners probed; the tail keeps
0.334 V at ss, -40 °C and 0.62 V of input; the follower loop with the folded stage keeps at least 82.7
degrees of margin at 7 corners; the CMFB's tail keeps 0.315 V at ss and -40 °C with the new sizes; and the
on-level still mends the 26.8 mV miss of the trim halves at slow_hot. Start-up of the new bias levels, the
extraction, mismatch, the R and C corners, the phase, THD and cm rows, the boost and bias loops, the real
trim halves and drivers, and the CMFB's real slow path were not checked.

Review of main at 14842f6
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Finding and case
     - Severity
     - What we did
     - Test or run that covers it
   * - 29
     - At ff, 125 °C and 1.98 V the CMFB's slow pair left saturation, and cm_error reached 26.3 mV in the
       samples.
     - major
     - Wider loads, longer pairs, the slow pair's well on VDD (a55abfd): 10.6 mV.
     - ``doc/runs/crossings``, ``rigpair:crossing:fast_hot_high``
   * - 30
     - No document stated the operating conditions (VOCM, REF, IBIAS, test load), and VOCM at 0.75 V fails
       THD at ff, 125 °C and 1.62 V.
     - minor
     - A table opens "The converter schematic".
     - ``doc/runs/operating_conditions``
