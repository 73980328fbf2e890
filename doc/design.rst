Design notes
============

The converter takes a single-ended input and gives a differential output current whose gain is set by a
6-bit code. It follows the bipolar circuit of High-Frequency Linear Tunable Single-Ended Voltage to
Differential Current Converter (sections II and III) in CMOS, as the architecture plan describes. These notes
hold what we have built so far, the sizes we chose and why, and the changes we made to the plan.

The converter schematic
-----------------------

Every figure in these documents is taken at the operating conditions below, which are also those of every
bench.

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - VOCM
     - 0.55 V. A higher VOCM takes VSD from the steering rows, and at ff, 125 C and 1.62 V the THD row fails
       with VOCM at 0.75 V (1.23 %).
   * - REF
     - 0.42 V. REF sets the sink and fold currents through the replica, so it must not follow the signal's
       own common mode.
   * - IN
     - REF ± 0.2 V
   * - IBIAS
     - 10 uA into the block
   * - test load
     - 5 kOhm across OUTP and OUTN with 0.5 pF from each output to VSS. A larger resistance raises THD, and
       at ff, 125 C and 1.62 V THD reads 0.95 % into 10 kOhm across against 0.27 % into 5 kOhm. The phase
       row uses 0.5 pF per side with 1 MOhm across.

The THD figures away from these conditions are from ``doc/runs/operating_conditions`` (commit 48aa3e4, code
63).

On SKY130 the converter is the cell ``s2d``, which the generator writes from ``src/block/top.rs`` and the
part files of ``src/block/`` with the sizes of ``designs/s2d/sky130.toml``. Its netlist holds one instance
of each part's own subcircuit (see "The top cell"). Every size is looked up by its role (``[mos.ota_in]``,
``[res.r12]`` and so on), and a size that no drawn cell reads is an error, so a renamed role cannot leave a
stale size behind. A ``[mos.*]`` entry may also name a device flavor (``flavor = "lvt"``), which the
``[models]`` table of the kit file maps to a model (``pfet_lvt`` is ``sky130_fd_pr__pfet_01v8_lvt``). A
flavor that the kit does not have for that device, such as an lvt nfet on SKY130, is an error, and so is a
gate shorter than the ``[mos_min_l]`` entry of its model. The converter was first sized as one flat
schematic of kit devices; that schematic was retired once the LVS of the assembled layout against it had
passed (``doc/runs/flat_lvs``). The figures of the earlier sections that name it were run on it.

.. list-table::
   :header-rows: 1

   * - part
     - circuit
     - main sizes (W/L in um)
   * - bias
     - IBIAS into an NMOS diode, mirrored to the 4/1 PMOS diode that makes VBP (10 uA) for every tail; a
       one-stage amplifier forces REF on one 8/1 fold finger that feeds 35 units of R and a 4.5-unit
       replica of R12, so IF = 16 and I0 = 9 replica currents, and both follow 1/R
     - pair 8/1 lvt, mirror 8/1
   * - follower OTA (two)
     - two-stage Miller amplifier, low-threshold PMOS pair with its body on VDD, NMOS second stage, PMOS
       load, 0.2 pF with a nulling resistor
     - pair 24/0.7 lvt, stage 6 x 4/0.5, load 3 x 4/1
   * - follower (two)
     - NMOS with its body on its own source (its own isolated p-well in the layout)
     - 5 x 10/0.15
   * - sink (two)
     - NMOS on two 1 kOhm units in parallel (R12 = 500 Ohm), gate from a two-stage boost amplifier that
       holds the top of R12 at V12
     - 12 x 4/0.5, boost pair 2 x 8/2
   * - fold source (two)
     - PMOS, gate from the bias replica
     - 16 x 8/1
   * - steering rows (two)
     - 63 unit pairs in each row, 2^k pairs for bit k; a set bit steers side 1 to OUTP and side 2 to OUTN
     - 2/0.5
   * - trim (two)
     - a tap of about 0.6 % of the row into its own node, feeding 30 equal halves that reach their output or
       VSS; side 1 dumps for a positive code and side 2 for a negative one
     - tap 0.42/0.7, halves 4/0.5
   * - code logic
     - inverters for G5 to G0 and T4 to T0, and a NOR for each trim bit and side
     - 0.84 and 0.42 over 0.15
   * - loads and CMFB
     - five fast and two slow NMOS loads per output; sense legs of 218 kOhm with 400 fF across; a fast
       pair whose two drain currents meet on a diode fed by a fixed source, and a slow mirror-loaded pair
       with its well on VDD that integrates on 1.9 pF
     - loads 3.2/0.5, fast pair 10/0.7 lvt, slow pair 8/0.75 lvt, slow mirror 6/16

The current into OUTP rises with IN and the current into OUTN falls. A rise of IN lifts X1 against X2, so
follower 1 takes more of its fold source's current out of F1 and follower 2 less out of F2. At every code
from 32 up, most units of row 1 steer F1 to OUTP and most of row 2 steer F2 to OUTN. With the outputs held at
VOCM, g+ (the slope of the current into OUTP against IN) is positive and g- is negative, and across the test
load OUTP falls against OUTN as IN rises. The gm and Δgm benches end the run with a message when either slope
is under 1 uS, when both have the same sign or when g+ is negative, and the cm bench when v(OUTP) - v(OUTN)
falls by less than 100 mV from IN = REF - 0.2 V to REF + 0.2 V. On commit 2ff6d77,
``signoff sim signoff/s2d_sky130.toml gm --corner tt --schematic --samples 0`` gave g+ = 74.7 uS and
g- = -74.7 uS at code 41 and 247.8 uS and -247.8 uS at code 63, and the same run of the cm bench a fall of
477 mV. A copy of the schematic with F1 and F2 crossed at the rows and trim taps, which
``doc/runs/crossed_folds/run.sh`` makes, gives the same gm with both signs reversed. The benches of commit
6c9ffc6 passed it, and those of commit 2ff6d77 refuse it.

Every MOS finger is written with the junction areas and perimeters of an outer contacted source or drain,
so the schematic carries junction capacitance, and the inner nodes are tied to the rails through the
junction diodes. Every resistor is res_high_po (see "Degeneration resistor" for the reason). With the
res_xhigh_po strips of the first draft, a ``signoff sim`` run of the gm bench settled on false operating
points in 4 of its 10 mismatch samples and at slow_hot (X1 at -0.9 V and X2 at 3 V), because that model's resistance falls to zero at about 11 V
across a unit, and Newton's first steps visit such voltages on nodes that only resistors and gates touch.
The benches start from ``signoff/s2d_nodeset.spice``, a guess for every analog net taken from the tt
operating point by ``make nodeset``. With them Newton converges directly at the benches' tight tolerances,
in the mismatch samples too, instead of stepping gmin (the sign-off's dgm deck of mismatch sample 1, run
here with the full guesses and with a dozen of them, took about 20 s and about 170 s). The code
logic is left out of the guesses, because its nets swing rail to rail with the code.

Benches and their figures
~~~~~~~~~~~~~~~~~~~~~~~~~

The DC benches are plain ngspice decks in ``benches/``. ``gm.sp`` holds the outputs at VOCM and takes g+ and
g- from DC points 10 mV either side of REF at codes 41 and 63. ``dgm.sp`` does the same for Δgm. It searches
the trim at 27 C and code 41 (points -8 and +8, their zero crossing, then the two nearest codes), holds the
best code, and measures at the bench's end of the range and the corner's own temperature. The 27 C points
are a DC sweep with the temperature as its outer variable, and ngspice puts the header's temperature back
afterwards, so the deck never needs to know the corner. The deck also searches at code 63 and prints the
distance between the two codes, which a goal bounds at one LSB. Both decks print g+ and g- with their signs
and stop the run with a message when either side is under 1 uS, when both sides have the same sign or when
the sense is the reverse of the one above. ``cm.sp`` settles the test load at IN = REF
and REF ± 0.2 V and prints the common-mode error and the supply current for each, and the change of
v(OUTP) - v(OUTN) over the input range (``swing_mv``, -477 mV at tt), which must be negative and at least
100 mV in size. ``headroom.sp`` dumps the
operating point of every MOS device at both input peaks, and ``headroom.py`` prints the smallest VDS - Vdsat
of the analog devices (it skips the code logic and devices carrying under 1 nA). The tests in
``tests/benches.rs`` run each deck on behavioural stand-ins in ``tests/cases/`` and compare it with a hand
calculation.

The schematic column comes from the run ``signoff run signoff/s2d_sky130.toml --only spec`` on commit
2da73c2, when the sign-off held the flat schematic to the rows, with the CMFB sizes of that time, and the CI
run of commit d790cea gave the same figures. The extracted column comes from the whole ``signoff run
signoff/s2d_sky130.toml`` on commit a55abfd (table in ``build/signoff/s2d_sky130/spec/table.md``), where every
row is judged on the extracted netlist of the laid-out converter with its wiring capacitance. The mismatch
figures are the 10 fixed-seed samples at tt, with the AC and transient benches of the next section.

.. list-table::
   :header-rows: 1

   * - row
     - schematic
     - extracted
     - limit
   * - gm_high
     - 207 uS (slow_hot) to 296 uS (fast_cold)
     - 207 to 296 uS
     - 150 to 400 uS
   * - gm_ratio
     - 3.20 to 3.42 over the samples
     - 3.23 to 3.38
     - at least 3
   * - dgm_trimmed
     - at most 0.051 %
     - at most 0.092 %
     - at most 1 %
   * - phase_error
     - 0.42 to 3.14 degrees, the most at slow_hot and code 41
     - 0.73 to 4.13 degrees, the most at slow_hot and code 41
     - at most 10 degrees
   * - thd
     - 0.12 to 0.27 %
     - 0.13 to 0.28 %
     - at most 1 %
   * - supply_current
     - 465 to 592 uA
     - 465 to 593 uA
     - at most 1000 uA
   * - cm_error
     - at most 7.7 mV
     - at most 9.4 mV
     - at most 20 mV
   * - startup_cm
     - 0.45 to 1.3 mV
     - 0.44 to 1.5 mV
     - at most 20 mV
   * - step_overshoot
     - 0.54 to 7.2 %, the most for the VOCM step at fast_cold
     - 0.43 to 20.6 %, the most for the VOCM step at fast_cold
     - at most 25 %
   * - step_settle (own)
     - at most 0.054 %
     - at most 0.84 %
     - at most 2 %
   * - noise (stretch)
     - 755 to 1055 uVrms
     - 755 to 1050 uVrms
     - at most 80 uVrms
   * - headroom (own)
     - -26 mV at slow_hot
     - -25.8 mV at slow_hot, 13.6 mV at fast_cold, 59.5 mV at tt
     - at least 0 mV
   * - top_code (own)
     - 0 LSB
     - 0 LSB
     - at most 1 LSB
   * - startup_state (own)
     - at most 0.0011 mV
     - at most 0.16 mV
     - at most 5 mV

Extraction moved two rows. With the CMFB sizes of commit 2da73c2 the phase error at slow_hot and code 41
grew from 3.14 to 4.52 degrees with the wiring on X1, X2 and the outputs, and the VOCM step's overshoot grew
from about 6 % to 14 to 18 %, while the differential step stayed under 1 %. ``doc/runs/cmfb_overshoot`` splits
the VOCM step into a ring of the fast loop and a hump from the slow path's wind-up. The CMFB cell's extraction
gives the sense node only 7.6 fF of wiring to the rails, which by the rule of thumb in "Common-mode feedback"
adds about 2 %, so what extraction adds to the step stays open as ``rigpair:review:vocm_step``.

The two rows of the step and startup benches' own checks, step_settle and startup_state, come from
``signoff sim signoff/s2d_sky130.toml step`` and ``startup`` with ``--schematic --samples 0`` on commit
b88fd90, which also steps IN over the whole range; its step_overshoot and startup_cm figures agree with the
table's to within 0.05 points.

The CI run of commit 10393e2 planted both faults of the specification that these benches can catch: with R at
half its value gm_high reached 418 to 589 uS, and with the OUTN sense leg cut cm_error reached 134 mV.

gm follows 1/R at the corners, because R is about 4.7 kOhm at slow_hot (res high, 125 C) and 3.4 kOhm at
fast_cold. The ratio at tt without mismatch is exactly 63/19, and the spread over the samples is the
mismatch of the steering units at code 41. The headroom miss is the trim halves that steer towards the
higher output at slow_hot and IN = REF + 0.2 V: the tap node sits only about 0.74 V above VSS there, so those
halves are 26 mV inside triode. Every other device is saturated at both peaks at the three corners, the
tightest being the sinks at the negative peak (77 mV at tt, 54 mV at slow_hot) and the trim taps (14 mV at
fast_cold). The miss is listed in ``signoff/pending``.

AC and transient benches
~~~~~~~~~~~~~~~~~~~~~~~~

The other rows have their own decks in ``benches/``, all at trim code 0 and with ``gm_end`` mapped to code 41
or 63 through G4, G2 and G1. The THD, step and start-up decks have a full form, which the table gives, and a
shorter one for CI, which the configuration's ``form`` entry chooses (``-D form=full`` runs the full one).
The short THD run settles for one period instead of three, the short step run puts its edges 0.6 us apart
instead of 1 us, and each short start runs 20 us and takes the error over its last 3 us.
``doc/runs/short_forms`` has both forms' figures at tt side by side.

.. list-table::
   :header-rows: 1

   * - deck
     - stimulus and load
     - figure
   * - ``phase.sp``
     - AC at 20 MHz into IN at REF, 0.5 pF on each output and 1 MOhm across
     - ``error_deg``, 180 degrees minus the angle of OUTP/OUTN; 180 when either output is under a tenth of the
       other, since a dead OUTP would read as a perfect 180
   * - ``thd.sp`` with ``thd.py``
     - IN = REF + 0.2 V sin(2π 1 MHz t), test load, 5 us at a 2 ns maximum step
     - ``diff_pct``: the script resamples the last two periods of OUTP - OUTN (after three to settle) at 1000
       points a period and sums harmonics 2 to 9, as ngspice's ``fourier`` does with its ten harmonics
   * - ``step.sp``
     - IN from REF - 0.2 V to REF + 0.2 V and back, then VOCM up by 50 mV and back, 1 ns edges 1 us apart,
       test load, 0.5 ns maximum step
     - ``overshoot_pct`` of each edge, the peak beyond the level of the edge's last 0.1 us over the step
       (the differential output for IN, the common mode for VOCM), and ``settle_pct``, the peak-to-peak over
       the last 0.3 us or any excursion back past the level before, over the step
   * - ``startup.sp``
     - VDD and IBIAS ramp from 0 in 5 us with REF, IN and VOCM present and the code pins on VDD; the second
       start holds both outputs at VDD through 10 Ohm bench switches until 10 us, and the third brings IBIAS
       5 us after VDD
     - ``error_mv`` of each start, the worst \|common mode - VOCM\| from 30 to 40 us, so that a drift is not
       taken as settled, and ``state_mv``, the largest distance of eleven loop nodes from the operating
       point of the powered block, so that a wrong state with the right common mode fails
   * - ``noise.sp``
     - ``.noise`` of OUTP - OUTN referred to IN, 1 kHz to 20 MHz at 100 points a decade, test load
     - ``input_uvrms`` at code 41 and at code 63

``tests/dynamic.rs`` checks each of these figures against a second method, on behavioural stand-ins of the
converter in ``tests/cases/``. The phase deck reads an RC lag on either output and an RC lead to within 0.01
degrees of the arctangent. ``thd.py`` agrees with ngspice's ``fourier`` to 1e-4 of the figure and with the
analytic THD of a cube, of a square and a cube, and of a ninth harmonic (counted) beside a tenth (not
counted). It refuses a missing, empty, garbled, short or non-rising wave. The step deck reads a series RLC of
damping 0.5, 0.4, 0.3 and 0.2 on its four edges, in both orders, to within 0.5 points of the exact response
to a 1 ns edge, and 0 when overdamped. The startup deck returns a known offset after each start and the worst
point of a drift within its window. The noise deck matches a resistor's thermal noise behind a known gm to
1 %, except for a noise source placed across a loaded output, which it reads 3.5 % high at 20 points a decade
and about 0.5 % high at the 100 points that it now uses.

The noise row stays far from its stretch limit. The deck ``doc/runs/noise_split/split.sp``, run with
``signoff sim signoff/s2d_sky130_crossings.toml noise_split --corner tt --schematic --samples 0``, splits the
974 uVrms at tt and code 41 by part (each summed in power).

.. list-table::
   :header-rows: 1

   * - part
     - input-referred noise, 1 kHz to 20 MHz
   * - boost amplifiers
     - 745 uVrms
   * - output loads, both outputs
     - 487 uVrms
   * - follower OTAs
     - 303 uVrms
   * - steering rows
     - 165 uVrms
   * - 5 kOhm test load
     - 113 uVrms
   * - fold sources
     - 69 uVrms
   * - sinks
     - 50 uVrms

The boost amplifier holds the top of R12 at V12, so its input noise voltage over R12 (500 Ohm) becomes sink
current, which passes the follower and reaches the row like signal. At 47 mV across R12 that is the largest
term by far. The plan's estimate of 18 nV/√Hz covered only R, the OTAs and the fold sources. Cutting it
needs a larger drop on R12 or a quieter boost pair, and both cost headroom at the negative peak.

Corner crossings
~~~~~~~~~~~~~~~~

The crossings outside CI have their own configuration, ``signoff/s2d_sky130_crossings.toml``, which holds
the crossing corners, the benches that they need and stretch rows with the specification's limits, so that
``signoff sim signoff/s2d_sky130_crossings.toml BENCH --corner CROSSING --samples 0`` runs a bench there on
the extracted converter and judges it. The slow and cold crossing keeps the slow corner's resistors and
capacitors, and the two fast and hot crossings the fast corner's. In the kit's fs section the NMOS is the
slow device and the PMOS the fast one.

``doc/runs/crossings`` holds the run of every bench at every crossing, with the cm bench in the 10 mismatch
samples. On commit a55abfd every crossing meets every row of the specification but THD at fs, 125 C and
1.62 V (1.68 %), where OTA1's lvt pair sits 149 mV inside triode at the negative input peak. The cm_error in
the samples reaches 10.6 mV (ff, 125 C, 1.98 V) and the VOCM step 20.4 % (sf, -40 C, 1.98 V). Our own
headroom bound is missed at seven crossings, by the trim halves and taps at six of them, by OTA1's pair at fs
and at the three hot crossings with a fast PMOS, and by the bias amplifier's REF device at ff, 125 C and
1.98 V (see "The stacks over NMOS diodes"). Each miss stays in ``signoff/pending``.

The plan also asked for the two temperature extremes with R moved by the coefficients that the
res_xhigh_po model drops. Every resistor is now res_high_po, whose temperature terms ngspice keeps (see
"R over temperature"), so each corner and crossing already moves R with its temperature (4.77 kOhm at
slow_hot and 3.34 kOhm at fast_cold, from the phase budget runs) and no separate crossing is needed.

Low-threshold input pairs
~~~~~~~~~~~~~~~~~~~~~~~~~

The follower OTAs and the bias amplifier have input pairs of ``sky130_fd_pr__pfet_01v8_lvt``. With the
first pairs of pfet_01v8 at 8/0.18, the threshold of about 1 V at ss, -40 C and 1.62 V left no room: at
IN = REF + 0.2 V the tail of OTA1 was 159 mV inside triode, and the tails of OTA2 and of the bias
amplifier kept -6 and +7 mV (review row S1). The lvt device's model bins cover L from 0.35 to 20.2 um and
W from 0.42 to 1010 um, so the kit file gives it a shortest gate of 0.35 um.

A low threshold brings its own hazard at the negative input peak. The pair's drains sit at the VGS of the
NMOS mirror and second stage (0.59 to 0.72 V over the corners), while its source is only one VSG above the
gates at 0.22 V. With its body on the tail an lvt pair either leaves its tail in triode at slow and cold
or falls into triode itself at the low peak, because its threshold moves by about 0.3 V between ss at
-40 C and ss at 125 C. The review's 8/0.35 is 166 mV inside triode at tt in the stand-in
``doc/runs/lvt_pair.py`` (5 uA, the sign-off's corner headers). We therefore put the lvt pairs' body on
VDD. The body effect then adds about 0.1 to 0.16 V to the threshold at the low peak, where the source is
near 0.7 V, and only about 0.04 to 0.1 V at the high peak. A 24/0.7 pair leaves 47 mV for OTA1's tail
at slow and cold and 59 mV for itself at slow_hot. In the layout these pairs sit in the n-well on VDD
rather than in a well of their own. The bias amplifier's inputs stay near REF, so an 8/1 pair suffices
there.

The follower grew from four to five fingers at the same time, because at slow and cold its gate reached
within 19 mV of the OTA load's saturation at the positive peak (review row S8). It now keeps 31 mV. At
50 um the follower is still near the 40 um that the phase budget assumed, and the phase error at slow_hot
did not move with the count.

The worst saturation margins (VDS - Vdsat, both input peaks, trim halves left out) from
``signoff sim signoff/s2d_sky130.toml headroom --corner CORNER --schematic --samples 0``, and with
``signoff/s2d_sky130_crossings.toml`` for slow_cold:

.. list-table::
   :header-rows: 1

   * - corner
     - 8/0.18 pairs, four follower fingers
     - lvt pairs, five follower fingers
   * - tt
     - trim taps 60 mV, SINK1 79 mV, OTA1 tail 129 mV
     - trim taps 60 mV, SINK1 78 mV, OTA1 pair 139 mV
   * - slow_hot
     - OTA1 load 45 mV, SINK1 56 mV, OTA1 tail 62 mV
     - SINK1 55 mV, OTA1 pair 59 mV, OTA1 load 59 mV
   * - fast_cold
     - trim taps 14 mV, SINK1 94 mV
     - trim taps 14 mV, SINK1 94 mV, OTA1 pair 179 mV
   * - slow_cold
     - OTA1 tail -159 mV, CMFB fast tail -66 mV, CMFB slow tail -16 mV, OTA2 tail -6 mV, bias tail 7 mV
     - trim taps 31 mV, OTA1 load 31 mV, OTA1 tail 47 mV, CMFB slow tail 99 mV (with the lvt CMFB pairs)

The CMFB pairs followed, once their damping was settled (see "Common-mode feedback"). With 16/0.15 and
80/0.18 pairs of pfet_01v8 their tails were 66 and 16 mV inside triode at slow and cold (review row S10).
The fast pair is now lvt 10/0.7 and the slow pair lvt 8/0.75, both with their body on VDD, which on the
extracted converter at slow and cold leaves the fast tail 24.6 mV and the slow tail 49.4 mV (``signoff sim
signoff/s2d_sky130_crossings.toml headroom --corner slow_cold --samples 0`` on commit a55abfd). Their sizes
come from the stacks at the hot crossings, below.

The hot crossings with a fast PMOS are the weak point of every lvt pair, because their threshold is lowest
there. At ff, 125 C and 1.62 V OTA1's pair is 54 mV inside triode at the negative peak, with 77 mV of VDS,
while the CMFB pairs keep 118 mV. The loops still hold there (thd 0.27 %, step 16.5 % and a settled
common-mode error of 1.1 mV), and the crossing stays open in ``signoff/pending``.

Δgm from the sink, against the theory
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The test ``theory_leak_agrees_with_the_schematic_at_the_bottom_code`` (``tests/leak.rs``) runs the
generator's netlist of the converter at tt with the outputs held at VOCM and code 41. It finds the driven
sink's fingers by the nets they touch, sums their gm, gds and gmbs, takes the boost amplifier's DC gain from
a 1 Hz small-signal run (about 17500), and gives them to ``theory::sink_ro1``. The theory then gives
Ro1 = 719.5 MOhm, and the same run gives 719.5 MOhm from the swing of X1 over the current in R12. The
predicted Δgm at the bottom code, R/(Ro1 f), is 0.00184 %, and the run's small-signal Δgm is 0.00187 %
(the run of ``cargo test`` on commit 2f68e32; on the flat schematic they were 722 MOhm, 0.00184 % and
0.00186 %). The dgm bench's own raw figure at tt in the CI run of commit 10393e2, from
its DC points, is 0.00186 %. The
test requires agreement within a factor of 1.5. The two-stage boost amplifiers make Ro1 far larger than the
1 MOhm that the trim needs, so the held trim mostly corrects mismatch.

Cells built so far
------------------

These cells are drawn by our own device code from the sizes in ``designs/s2d/sky130.toml`` and pass the
sign-off's drc, lvs, pex and lef checks (``make check``).

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - ports
   * - ``s2d_sink_pair``
     - the two matched sinks that pull I0 from the ends of R, one centroid pair in a p-tap ring to VSS
     - D1, D2 (drains, later X1 and X2), G1, G2 (gates, from the boost amplifiers), S1, S2 (sources, to the
       R12 strips), VSS
   * - ``s2d_fold_pair``
     - the two matched PMOS sources that feed IF into the folding nodes, one centroid pair in an n-tap ring
       to VDD
     - D1, D2 (drains, later the folding nodes), G (the common gate, from the bias block), VDD
   * - ``s2d_rdeg``
     - the degeneration resistor R, four res_high_po units in series with a dummy strip at each end, in a
       p-tap ring to VSS
     - X1, X2, VSS
   * - ``s2d_followers``
     - the two NMOS followers, each in its own isolated p-well with a p-tap ring on its source, in one deep
       n-well and one n-tap ring to VDD
     - D1, D2 (drains, later F1 and F2), G1, G2 (gates, from the OTAs), S1, S2 (sources and bodies, later
       X1 and X2), VDD
   * - ``s2d_ota``
     - the follower OTA, drawn once and placed twice: the lvt input pair between dummies in an n-tap ring,
       the PMOS tail and loads in one row, the NMOS mirror and second stage in one row (each row made by
       ``prim::mirror`` with a dummy at each end and a ring of its own), the nulling resistor and a 10 x 10 um
       cap_mim_m3_1 drawn by our code; the same function draws the sinks' boost amplifier
     - INP, INN (later IN and X1, or REF and X2), OUT, VBP, VDD, VSS
   * - ``s2d_rows``
     - both steering rows and their trim units: 126 unit pairs in four lines, the two rows in a
       checkerboard with every unit mirrored through the centre, a trim line for each side at either end,
       dummies at the end of every line, in one n-tap ring to VDD with n-tap strips between the lines
     - F1, F2, OUTP, OUTN, the gate levels G0_ON to G5_OFF and D1_0 to D2_3_N, VDD, VSS
   * - ``s2d_drivers``
     - the code logic as a strip of our own inverters and NOR gates, the NMOS in a p-tap ring and the PMOS
       in an n-tap ring, codes in at the bottom and gate levels out at the top
     - G5 to G0, T4 to T0, the gate levels, VDD, VSS
   * - ``s2d_sinks``
     - the sink pair placed as a child, the two R12 resistors as one ABBA row of four res_high_po units
       between dummies in a p-tap ring, and two boost amplifiers from the OTA's drawing code, each sensing
       its sink's source at R12 on a line of its own
     - X1, X2, V12, VBP, VDD, VSS
   * - ``s2d_bias``
     - the replica of R as 41 res_high_po units in two rows with dummies in a p-tap ring, the IBIAS mirror,
       the PMOS row with the VBP diode, the tail and the replica device, the amplifier's NMOS mirror, its
       lvt pair in an n-tap ring, and the 20 x 20 um V12 capacitor
     - IBIAS, REF, VBP, VPR, V12, VDD, VSS
   * - ``s2d_cmfb``
     - the fourteen NMOS output loads and both CMFB paths: the sense legs with their MIM bypasses, the fast
       pair with its diodes, mirror and PMOS tails, the slow pair with its mirror, isolation resistor and
       integrating MIM
     - OUTP, OUTN, VOCM, VBP, VDD, VSS

The top cell
~~~~~~~~~~~~

``s2d`` places every part once (the OTA twice) and routes them, in ``src/block/top.rs``. The netlist of
``s2d`` is written from the same placement: one instance of each part's own subcircuit on the nets that the
routes join, with every part's subcircuit written first in the same file, so that the SPICE, GDS and LEF of
the converter come from one call, as they do for each part. The sign-off's LVS compares the flattened layout
with that netlist.

.. list-table::
   :header-rows: 1

   * - place
     - parts
   * - the stack, bottom to top
     - bias block, sinks, the core (R under the followers, with OTA1 to its left and OTA2 to its right), the
       fold sources, the rows, and the code drivers upside down along the top edge
   * - west of the stack
     - the CMFB with the output loads, level with the rows, and a channel of met3 columns between the two
       that carries the bias levels, the supplies of the bias block and the sinks, and IN, REF and IBIAS down
       to their pins on the bottom edge
   * - over everything
     - a met5 comb, VDD from a spine on the west edge and VSS from one on the east edge, with a finger over
       every part's rail

The folding nodes run straight up from the followers' drains through the fold sources' drain stripes into
the rows' F stripes, and X1 and X2 leave the followers' sources for R, the sinks and the OTAs' inverting
inputs. OUTP and OUTN cross the channel to the CMFB's risers on met4, at a height where the CMFB leaves met4
free, and the drivers reach the rows' gate stripes through a two-layer channel of their own. Every port is
pinned on metal in the top cell, and the nets that a bench probes are labelled there too.

Within the parts the nets keep the names of each part's own netlist, so the benches probe them by their
path in the hierarchy (``v(xdut.xsinks.g1)`` for the boost amplifier's output on SINK1's gate,
``v(xdut.xcmfb.fast)`` for the fast CMFB line), and the sign-off turns those paths into the names of the
extracted netlist (``xsinks_g1``).

The wiring on the signal nodes of the whole block, from ``python3 benches/node_caps.py
build/signoff/s2d_sky130/netlists/s2d.spice X1 X2 F1 F2 OUTP OUTN ota1_out ota2_out`` after ``signoff run
signoff/s2d_sky130.toml`` on commit a55abfd, counts the parts' own wiring as well as the top
cell's.

.. list-table::
   :header-rows: 1

   * - net
     - total
     - to the rails and substrate
   * - X1, X2
     - 46.7, 46.7 fF
     - 19.0, 15.2 fF
   * - F1, F2
     - 147.2, 149.2 fF
     - 34.0, 36.1 fF
   * - OUTP, OUTN
     - 286.4, 288.6 fF
     - 96.8, 106.4 fF
   * - ota1_out, ota2_out
     - 39.6, 40.9 fF
     - 17.7, 19.6 fF

X1 carries about 4 fF more to ground than X2, because it crosses the top of OTA1 to reach the inverting input
on the far edge, and a part can be mirrored only top to bottom, so the two OTAs cannot face the core alike.
OUTN carries about 10 fF more to ground than OUTP, most of it from the CMFB's CN plate and its longer tab.

The block is 217.2 x 274.0 um, 59,502 um2 (``s2d.area_um2``), against the area stretch row of 30,000 um2.
The parts alone come to 28,699 um2 (the OTA counted twice), and most of the rest is empty space beside the CMFB and around the
rows. The largest parts are the CMFB (7,575 um2), the sinks (6,717 um2), the rows (5,735 um2) and the bias
block (4,889 um2), each with open area inside its own ring.

Before the flat schematic was retired, the sign-off's LVS compared the assembled layout with it once
(``doc/runs/flat_lvs``): 676 devices and 19 ports matched. The same run with each boost amplifier sensing the
other sink's source fails, which the part check of the earlier cells could not see.

Guard rings
~~~~~~~~~~~

Every matched group is one cell of its own in the GDS: each centroid pair, mirror row and resistor array that
``prim`` draws, the steering rows (``s2d_rows_core``), and each follower (``s2d_followers_1`` and
``s2d_followers_2``, which ``s2d_followers_core`` places unmirrored, the right one drawn mirrored). Our check
``rules/guard_ring.py`` reads a GDS with KLayout and treats every cell that holds a gate (poly over
diffusion) or a resistor body (poly under the res_high_po marker) as a group. It judges each placement of
that cell in the top cell, so the OTA's groups are judged twice, once in OTA1 and once in OTA2. The ring
that a group needs follows from its devices.

.. list-table::
   :header-rows: 1

   * - devices of the group
     - ring
     - net of the ring
   * - NMOS on the substrate, resistors
     - p-tap
     - VSS
   * - NMOS over deep n-well (each follower)
     - p-tap, inside a closed n-tap ring on VDD
     - a net that every device of the group touches with its source or drain, not a supply
   * - PMOS
     - n-tap
     - VDD
   * - PMOS of ``s2d_cmfb_slow_pair`` and ``s2d_boost_pair``
     - n-tap
     - the pair's tail, by the same test as the followers

The two tail-biased pairs are named in the check itself, because nothing in the layout tells their well
from an n-well on VDD. A ring counts only if its tap is drawn in the group's own cell, so a ring further out
never stands in for a missing one. The tap must close around every device of the group and hold no device
of another group. The li1 and met1 over it must close as well, and no spot of the ring may lie more than
0.5 um from a licon and from an mcon. The ring's net comes from a LayoutToNetlist run on the flattened GDS,
through the contacts and vias up to the labels. Source and drain regions are cut from their gates, resistor
bodies from their heads, and the via3 over a MIM top plate from the met3 below, so that no device joins two
nets. A cell that mixes NMOS over deep n-well with other devices, a gate with neither or both implants, a
resistor over n-well, or a listed pair without PMOS cannot be judged and fails. So does a file that cannot
be read, a file with no device at all, and a kit name with no ``kits/NAME.toml``.

The check prints one line for each group, with its ring's net, and a last line ``guard_ring: PASS`` or
``guard_ring: FAIL (N)``, and exits 1 on any failure. ``make rules`` runs it on every GDS of ``make views``,
and ``make check`` runs ``make rules`` before the sign-off. ``python3 rules/guard_ring.py
build/sky130/gds/s2d.gds`` after ``make views`` on commit 2d025c6 passes all 36 groups of ``s2d``, among them
the followers on X1 and X2, the slow pair on ``cmfb_stail`` and the boost pairs on their unlabelled tails.

The tests in ``tests/guard_ring.rs`` make their cases at test time from the generator's own cells, and
``tests/cases/guard_ring_edit.py`` damages the GDS where a case needs it.

.. list-table::
   :header-rows: 1

   * - case
     - verdict
   * - ``s2d_sink_pair`` as built
     - pass
   * - the whole converter
     - pass, with the followers, the slow pair, the rows, the fold pair and R on their nets
   * - the sink pair's ring cut at the bottom by a gap of 0.155 um, just wider than the tap's minimum width
     - fail, its p-tap is open
   * - the sink pair's rightmost island moved 0.27 um past the ring's outer edge
     - fail, 2 of 32 devices outside
   * - the sink pair inside an extra p-tap ring on VSS
     - pass
   * - the same with the pair's own ring removed
     - fail, no ring of its own, and the ring further out does not count
   * - ``s2d_followers`` with follower 1's ring removed
     - fail for ``s2d_followers_1``, pass for ``s2d_followers_2``
   * - the slow pair drawn by ``prim::mirror`` with its well on ``stail``
     - pass
   * - the same with its well and ring on VDD
     - fail, ring on VDD instead of the group's own body net
   * - a missing file, and the first half of a GDS
     - fail, cannot read
   * - the sink pair without its implants
     - fail, cannot judge
   * - the kit ``nokit``
     - fail, no kit data

The fault ``guard_removed`` of ``signoff/s2d_sky130.toml`` applies ``tests/faults/guard_removed.patch``,
which draws follower 2 without its p-tap ring while the n-tap ring to VDD stays. It is caught by
``make rules``, which prints ``no closed ring of its own`` for ``s2d_followers_2``, in ``s2d_followers`` and
in ``s2d``, and passes follower 1. ``signoff run signoff/s2d_sky130.toml --only faults`` on commit 2d025c6,
held to two cores, caught all three faults in 1122 s, this one by the check's exit of 2 from ``make``.

Parasitics on X1, X2, F1 and F2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase budget counts the capacitance on X1, and the folding nodes sit in the follower loop, so each part
keeps these nodes short. The extracted wiring on each part's port, from ``python3 benches/node_caps.py
build/signoff/s2d_sky130/netlists/CELL.spice NET`` after ``signoff run signoff/s2d_sky130.toml --only
drc,lvs,pex,lef,rebuilt`` on commits 7507727 and 20310ac (the sinks), is below (X2 and F2 are the mirror images, within 4 fF). The
total includes the coupling to other nets, and the part to the rails and substrate is given apart.

.. list-table::
   :header-rows: 1

   * - node
     - part (port)
     - total
     - to rails and substrate
   * - X1
     - followers (S1), with 5.9 fF of well junction
     - 16.3 fF
     - 9.1 fF
   * - X1
     - sinks with R12 and the boosts (X1), which hold the sink pair's 16.0 and 2.0 fF
     - 16.6 fF
     - 2.1 fF
   * - X1
     - R (X1)
     - 1.2 fF
     - 0.9 fF
   * - X1
     - OTA (INN)
     - 4.5 fF
     - 1.3 fF
   * - F1
     - followers (D1)
     - 6.1 fF
     - 0.1 fF
   * - F1
     - fold sources (D1)
     - 30.8 fF
     - 20.5 fF
   * - F1
     - steering rows and trim (F1)
     - 102 fF
     - 11.8 fF

The extractor gives each follower's p-well only 120 aF/um² of area capacitance to the deep n-well, 5.9 fF,
while the kit's pw2dn diode model gives 21.4 fF at tt with X1 at 0.42 V, 27.1 fF at slow_hot and 15.8 fF at
fast_cold. The phase bench therefore adds the kit's diode of the drawn well on X1 and X2 and takes the
extracted 5.9 fF back out (see "Source followers"). With it the extracted phase error at code 41 is 2.60,
4.20 and 1.70 degrees at tt, slow_hot and fast_cold, against 3.09, 4.52 and 2.24 degrees without it
(``doc/runs/theory_extracted``, commits 2e51935 and 3364623). The junction lowers the figure, which the
budget does not explain. The folding nodes carry about 139 fF of wiring from the three parts, most of it in
the rows, where half is coupling to OUTP and OUTN; the theory's budget has no term for F1.

Wire resistance
~~~~~~~~~~~~~~~

The benches run on the extraction with capacitances only. With wire resistance as well (``parasitics = "rc"``
on ``s2d``, run outside CI on commit 95fcc4b at tt, as given in "Wire resistance on the converter"), no row of
gm_high, dgm_trimmed and phase_error moves by more than a fifth of its distance to its nearest limit. gm falls
by 4.1 % at both ends of the range, gm_high from 247.8 to 237.6 uS, which is a tenth of its margin.
dgm_trimmed rises from 0.0019 to 0.018 % at the bottom code and from 0.0006 to 0.0054 % at the top code, with
trim code 0 in both extractions. phase_error moved by under 0.04 degrees at either end before the phase
bench added the follower wells' junction. With the junction (commit 97e4e2b, ``doc/runs/rc``) phase_error at
the bottom code reads 1.07 degrees with wire resistance against 2.60 without, a move of 1.53 degrees, which
is just over a fifth of its 7.4 degree margin. It moves down, so the CI figure is the higher one, but the
cause is not traced, and ``rigpair:review:phase_conditioning`` holds it with the other unexplained moves of
that figure.

On the rc netlist Newton does not settle at the benches' vntol of 1 nV without a 1 pS shunt on every node,
and ngspice's fallback to a transient operating point gives a false dgm. The rc configuration therefore
carries the shunt. On the c netlist the same shunt leaves gm and phase as printed and moves dgm by under
0.0001 %.

Current sinks
~~~~~~~~~~~~~

Each sink is 48 um wide and 0.5 um long, drawn as six islands of two 4 um fingers. It was 32/1 at first,
but the slow corner left a 32/1 device out of saturation at X1 = REF - 0.2 V, and the shorter device has
0.12 V of Vdsat there. An island is source,
gate, drain, gate, source, so the drain, which later sits on X1 or X2, has one diffusion per island and the
least capacitance. The two devices are placed ABBA in the first row and BAAB in the second, with a dummy
island at each end of each row, so they share one centroid in both directions. Gates, sources and drains
leave on met2 tracks above and below each row, and the tracks of the two rows are joined on met3 outside
the ring, where the ports are.

The run ``doc/runs/sink_op.sp`` (ngspice, tt, 27 C, one 32/1 device, the first size, at 0.2 V of drain
voltage, which is X1 at its negative peak less the drop on R12) gave the operating point that the plan's
headroom table needed:

.. list-table::
   :header-rows: 1

   * - quantity
     - value at I0 = 100 uA
   * - VGS
     - 0.737 V
   * - Vdsat
     - 0.151 V
   * - gm
     - 1.14 mS
   * - gds
     - 61 uS

The unboosted output resistance at that point is only about 16 kOhm, so the sink's boost loop has to supply
nearly all of Ro1. That is the reason for the boost amplifiers, and the theory module will take these
figures from the operating point at every corner.

Fold sources
~~~~~~~~~~~~

Each fold source is 128 um wide and 1 um long, drawn as eight islands of two 8 um fingers, ABBA and BAAB
on two rows with dummy islands tied to VDD, inside an n-tap ring to VDD. One n-well covers the ring and
every island, so the ring is the body contact of both devices. The two gates share one track, because
both sources take the same bias.

The run ``doc/runs/fold_op.sp`` (ngspice, one 128/1 device at IF = 170 uA and 0.35 V of source-drain
voltage, which is the fold-source margin of the headroom table) gives:

.. list-table::
   :header-rows: 1

   * - corner
     - VSG
     - Vdsat
     - gm
     - gds
   * - tt, 27 C
     - 1.21 V
     - 0.19 V
     - 1.59 mS
     - 17 uS
   * - ss, 125 C
     - 1.09 V
     - 0.22 V
     - 1.32 mS
     - 22 uS

SKY130's pfet_01v8 has a large threshold, so the source needs about 1.2 V of VSG even at this width.
The 0.22 V of Vdsat at the slow and hot corner fits inside the 0.3 V of fold-source margin. These sizes
will change with the schematic of the whole converter, and the generator redraws the cell from them.

Degeneration resistor
~~~~~~~~~~~~~~~~~~~~~

R is 4 kOhm as four 1 kOhm units of ``sky130_fd_pr__res_high_po_2p85`` in series. The strips used to be
res_xhigh_po, but that model's voltage term (bp2 = -0.1228) takes its resistance to zero and below at large
voltages, and ngspice's DC solver settled on false operating points through it. res_high_po is a plain
linear resistor of 325 Ohm per square with a single head resistor. The generator finds the unit's marker
length l from the model's own terms, which are kept in the ``[resistor]`` table of ``kits/sky130.toml``::

    weff = w - 0.001 - 0.0672 max(0.69 - w, 0)
    R    = 325 (l + 0.247) / weff + 345.8312 / (weff + 0.1558)

For 1 kOhm at w = 2.85 um this gives l = 7.51 um, with 884.9 Ohm of body and 115.1 Ohm of head. The test
``strip_formula_agrees_with_the_kit_model`` checks the formula against ngspice on the kit's model at three
widths, driven with 10 mV. Note that ngspice gives 998.6 Ohm for the unit at 27 C, because the body's
temperature terms are referred to 30 C, and we leave that 0.14 % alone. Only the total value of R sets gm,
so the 2.85 um width keeps the strip at a moderate length with a small share of head resistance. A 1 kOhm
unit narrower than 0.69 um would need a body shorter than the 0.51 um that the extractor accepts.

Each strip is drawn by our own code with the layers below. Magic reads a strip as res_high_po (its
``xhrpoly`` type) where poly, POLYRES, RPM, PSDM and NPC overlap, and the KLayout LVS deck does the same
with poly, POLYRES, PSDM and RPM.

.. list-table::
   :header-rows: 1

   * - layer
     - GDS
     - drawn
   * - poly
     - 66/20
     - the strip, 2.85 um wide, with a 2.08 um head at each end
   * - POLYRES
     - 66/13
     - over the body only, as long as l
   * - licon
     - 66/44
     - 2.0 x 0.19 um slots in each head, as Magic writes them
   * - NPC
     - 95/20
     - 0.095 um around each strip's poly
   * - PSDM
     - 94/20
     - fills the inside of the tap ring
   * - RPM
     - 86/20
     - one rectangle 0.2 um around all strips (res_xhigh_po took URPM, 79/20)

The heads are 2.08 um of contacted poly beyond the marker, because Magic's contact area is 2.16 um long and
its POLYRES reaches 0.08 um into it. The dummies have both heads tied to the ring on li1, so they carry no
current and the sign-off's comparison drops them. The cell is 21.47 x 13.74 um.

Source followers
~~~~~~~~~~~~~~~~

Each follower is one island of five 10/0.15 fingers with the sources at the outer end and the drains
towards the middle. MF2 is MF1 mirrored about the line between them. Each island sits in a closed p-tap
ring tied to its source, and the ring's outer edge with 0.13 um of spacing is the isolated p-well. The
two wells share one deep n-well, with an n-well strip and an n-tap bar between them, and the n-well ring
over the deep n-well's edge holds the n-tap ring to VDD. The cell is 11.83 x 14.965 um (177 um2).

The source columns drop straight onto the ring on met1. The drain columns run on li1 and carry met1 only
at the bottom, where a short met2 bar joins them and carries the D pin, because full met1 straps beside
the source straps doubled the drain-to-source wiring capacitance (10.4 fF against 5.4 fF). The gate leaves
on a met2 pad over its poly head.

The deep n-well rules are in ``kits/sky130.toml``. The n-well must cover the band from 0.4 um outside to
1.03 um inside the deep n-well's edge, so the frame around the wells is 1.43 um wide and the n-tap ring
fits inside it. Note that Magic's GDS input draws p-well 0.13 um around every p-tap and closes gaps under
0.84 um, even over n-well. Two p-tap rings 1.1 um apart across the middle strip were therefore joined
into one well, which shorted S1 to S2, so the strip is 0.86 um wide and the rings are 1.12 um apart.

Magic extracts each p-well as its own node on the source, and LVS matches the body on the source. The
extractor has no device for the p-well to deep n-well junction, and the kit's netgen setup names none,
so no diode appears on either side. The junction is extracted only as 120 aF/um2 of linear
capacitance from the well to VDD, which for the 49.1 um2 well is 5.9 fF. The kit's
``sky130_fd_pr__model__parasitic__diode_pw2dn`` gives far more, with its sidewall and at the operating
point (``doc/runs/follower_well.sp``, X at 0.42 V):

.. list-table::
   :header-rows: 1

   * - corner
     - one well, at X = 0.42 V
     - at zero bias
   * - tt, 27 C, 1.8 V
     - 21.1 fF
     - 30.4 fF
   * - ss, 125 C, 1.62 V
     - 25.2 fF
     - 39.5 fF
   * - ff, -40 C, 1.98 V
     - 16.9 fF
     - 23.7 fF

Each well is the island's 2.44 x 10 um of diffusion with the 0.485 um gate head above it, grown on every
side by 0.27 um to the p-tap ring, 0.41 um of ring and 0.13 um to the n-well, so 4.06 x 12.105 um, 49.146 um²
and 32.33 um of edge. The phase bench hangs the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` of that
size between each of X1 and X2 and VDD, with -5.898 fF beside it for the 120 aF/um² that the extraction
already holds. A diode of the perimeter alone would leave 3 to 10 fF out, because the model's area term at
the point (184 to 322 aF/um² over the corners) is well above the extractor's figure.

The pex netlist of the cell gives these wiring capacitances for one side (the other is equal):

.. list-table::
   :header-rows: 1

   * - net
     - to VDD and substrate
     - to the other nets of the follower
   * - S1 (X1)
     - 9.06 fF, of which 5.9 fF is the well
     - 5.43 fF to D1, 1.79 fF to G1
   * - D1 (F1)
     - 0.06 fF
     - 5.43 fF to S1, 0.56 fF to G1

The device models add the drain junctions, 8.45 um2 and 61.7 um of drain per follower as drawn, between
F and X.

Output loads and common-mode feedback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two sense legs and the slow path's input resistor (RP, RN and RS, 217,660 Ohm each) are three units
each of res_high_po_0p35, 71.845 um long and 0.35 um wide (``units = 3`` in the sizes). The nine units stand
in one row between two dummies, in a p-tap ring to VSS, in the order RS RN RP RP RS RN RN RP RS, so that all
three resistors have their centroid on the middle strip. The first unit of each, on the sense node, stands
in the middle of the row, and the three are joined on li1 across their heads, as the single strips were
before. Where a leg's next unit stands beside it the two join on li1, and the other joins are met2 lines over
the heads. Folding left the strips 0.35 um wide, because half of each strip's poly capacitance sits on its
end nodes and the sense node now carries only the first unit's half (15.8 fF of the model's strip
capacitance at tt, against 45.9 fF with one strip each). The slow pair stands above the loads with the slow
capacitor beside it, and the slow mirror lies 2 um above the tallest of the array, the groups and the
capacitors (now the slow capacitor), across the top. The cell is 70.35 by 107.675 um (7,575 um²).

Every other group sits right of a channel of met3 risers, one for each net between groups. From the bottom
up they are:

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - ring
   * - bypass capacitors
     - CP and CN, 14 x 14 um cap_mim_m3_1 (400 fF each), side by side
     - none
   * - fast pair
     - the reference and sense devices, lvt 10/0.7
     - n-tap to VDD
   * - tails
     - the two fast tail fingers with the output diode's source between them, and the slow tail, all on VBP
     - n-tap to VDD
   * - loads
     - the diode, output diode and mirror of the fast path in the middle, with the loads of the two outputs
       placed symmetrically about them and P and N swapped
     - p-tap to VSS
   * - slow capacitor
     - 31 x 31 um cap_mim_m3_1 (1.94 pF), top plate on the integrating node, bottom plate on VSS
     - none
   * - slow pair
     - lvt 8/0.75, just below the far end of RS
     - n-tap to VDD
   * - slow mirror
     - 6/16, across the top of the cell
     - p-tap to VSS

Each MOS group is a mirror row with a dummy at each end, and every PMOS group has its n-well and ring on
VDD. The top plate of each bypass sits on the sense node,
because the bottom plate faces the substrate and the top plate is shielded by it. The netlist gives the top
plate first, which is why the converter's schematic names the sense node first on CMFB_CP and CMFB_CN. No
signal metal runs under the plates. The bottom plates are reached by met3 tabs below their left corners, and
the top plates by one met4 strap from the sense riser. The fast pair is placed upside down, so that its sense
gate track is the lowest one and the sense riser reaches it without passing another track.

In the channel the VSS riser runs the whole length of the two outputs, between them, so that they hardly
couple to each other. With the shorter risers of the folded array the two outputs no longer balance: the CN
plate and its longer tab add about 2 fF to OUTN, 5 fF of it to the rails, and OUTP's riser no longer runs
beside the array's ring for 220 um.

The sign-off's pex netlist (``build/signoff/s2d_sky130/netlists/s2d_cmfb.spice`` after ``signoff run
signoff/s2d_sky130.toml`` on commit a55abfd, read by ``benches/node_caps.py``) gives these wiring
capacitances:

.. list-table::
   :header-rows: 1

   * - net
     - total
     - to the rails and substrate
   * - sense node
     - 46.0 fF
     - 7.6 fF
   * - OUTP
     - 52.4 fF
     - 22.4 fF
   * - OUTN
     - 54.5 fF
     - 27.7 fF

The VOCM step moved little with the fold: the schematic's step bench (``signoff sim signoff/s2d_sky130.toml
step --corner CORNER --schematic --samples 0``) gave 6.13 and 6.01 % overshoot at tt before and after, 4.32
and 4.19 % at slow_hot, and 7.16 and 7.07 % at fast_cold, and the common-mode error of the cm bench at tt
did not move.

The wiring to the rails on the sense node adds about 2 % to the overshoot of a VOCM step, by the rule of
thumb in "Common-mode feedback". The capacitance to the outputs only adds to the bypasses.

The stacks over NMOS diodes
^^^^^^^^^^^^^^^^^^^^^^^^^^^

Four PMOS pairs sense a low level over NMOS diodes or loads: the CMFB's fast and slow pairs at the 0.55 V
sense level, the follower OTAs' pairs at the input (0.22 V at the negative peak) and the bias amplifier's
pair at REF. A pair stays saturated while::

    V_in + VSG(pair) - VGS(load) >= Vdsat(pair)

and its tail while VDD - V_in(high) - VSG(pair) >= Vdsat(tail). The first condition is tightest where the
PMOS is fast and the NMOS slow, hot and at low supply. In the kit's fs section the NMOS is the slow device:
at 125 C and 1.62 V a 1.6/0.5 diode needs 0.785 V at 10 uA against 0.714 V at sf. The second condition is
tightest at ss, -40 C and 1.62 V. ``doc/runs/stack`` works both out device by device and sets them against the bench.

The CMFB and the bias amplifier are sized for the first condition. The NMOS loads and both fast-path diodes
are 3.2/0.5, which lowers their VGS. The fast pair is longer and narrower, and the slow pair narrower with
its well on VDD, which raises the VSG of both. The bias amplifier's mirror is 8/1. The margins of the worst device of each stack,
from ``signoff sim signoff/s2d_sky130_crossings.toml headroom --corner CROSSING --samples 0``, before (commit
699094f, and 8a5f744 at ff, 125 C, 1.98 V) and now (commit a55abfd):

.. list-table::
   :header-rows: 1

   * - stack
     - fs, 125 C, 1.62 V, before
     - now
     - ff, 125 C, 1.98 V, before
     - now
   * - CMFB fast pair, lvt 10/0.7 (was 16/0.35)
     - -165 mV
     - +66 mV
     - -14 mV
     - +225 mV
   * - CMFB slow pair, lvt 8/0.75, well on VDD (was 16/1.5, well on its tail)
     - -150 mV
     - +40 mV
     - -75 mV
     - +151 mV
   * - OTA, lvt 24/0.7 over 4/0.5
     - -149 mV
     - -149 mV
     - -9 mV
     - -9 mV
   * - bias amplifier, lvt 8/1 over an 8/1 mirror (was 2/2)
     - -97 mV
     - +84 mV
     - -100 mV
     - -98 mV

The slow pair's VOCM device at ff, 125 C and 1.98 V was 75 mV inside triode before, with 97 mV of VDS. The
slow path then lost its gain, the mismatch offset was no longer integrated away, and cm_error reached
26.3 mV in the 10 samples there. It now reaches 10.6 mV. The tails keep 24.6 mV or more at ss, -40 C and
1.62 V.

The first sizes that closed the stacks (a 16/0.7 fast pair, the 24/4 slow mirror and the CMFB's other sizes
of that time) raised the overshoot of the VOCM step from 16 to 30 % at tt. ``doc/runs/cmfb_overshoot`` traces
it to two causes. The slow pair's sense gate trails its VOCM gate through RS, so the slow path winds up in the
first 40 ns, and the fast pair's gate on the sense node costs the fast loop 8 degrees of margin. The present
sizes answer both: a narrower fast pair, a slow pair of a quarter of the gate area on a 1/1 tail, 400 fF
bypasses and a 1.94 pF slow capacitor. The step then reaches 20.6 % at fast_cold. The slow mirror stays 6/16,
whose diode sits near the VGS of the slow loads, so the slow pair's two drains match. A 24/4 mirror sat
170 mV lower and left 6.2 mV of output common-mode offset at tt. The smaller slow pair has about twice the
offset of the 16/1.5 pair, and cm_error in the samples at tt rose from 6.6 to 9.4 mV.

The bias amplifier's REF device is the exception. Its drain is the amplifier's output, VPR, which sits one
fold-source VSG below VDD, so it stays saturated while REF + VSG(pair) + VSG(fold) - VDD >= Vdsat(pair).
That is tightest at the highest supply with a fast, hot PMOS. At ff, 125 C and 1.98 V VPR sits at 0.905 V on
the bench, and taken device by device the margin is -97 to -157 mV for every pair size tried
(``doc/runs/bias_pair``), while the sizes that come closest leave the tail short at ss, -40 C and 1.62 V. The REF side then pulls the replica's top to 0.468 V
instead of 0.42 V, so I0 and IF run about 11 % high there. Every row of the specification still holds at that
crossing, and the miss stays in ``signoff/pending`` until VPR is held lower, which needs a change to the plan.

The OTA cannot be mended by sizes. Adding its two conditions gives::

    VDD - Vdsat(tail) - VGS(mirror) - 0.4 V >= VSG(ss, -40 C, 0.62 V) - (VSG - Vdsat)(fs, 125 C, 0.22 V)

where the left side is 1.62 - 0.219 - 0.641 - 0.4 = 0.360 V and the right side 0.727 - 0.247 = 0.480 V for the
24/0.7 pair. No pair size closes 120 mV, and with the mirror and second stage at 16/0.5 and four times the
VBP density the best pair still only reaches 0 mV. A folded first stage, whose pair drains sit on NMOS
current sinks at about 0.15 V of Vdsat instead of a diode's 0.64 V, would leave 0.22 + 0.247 - 0.15 = 0.32 V.

Ports in the LEF view
~~~~~~~~~~~~~~~~~~~~~

Every port of a cell is declared with its role, and the LEF writer takes the pin's direction and use
from it.

.. list-table::
   :header-rows: 1

   * - role
     - LEF direction
     - LEF use
   * - analog input, such as a sink gate
     - INPUT
     - ANALOG
   * - analog output, such as a sink drain
     - OUTPUT
     - ANALOG
   * - analog node used both ways, such as a resistor end
     - INOUT
     - ANALOG
   * - code bit
     - INPUT
     - SIGNAL
   * - supply
     - INOUT
     - POWER
   * - ground
     - INOUT
     - GROUND

lef21 writes a semicolon after the macro name, which LEF does not allow and which lef21's own reader
refuses. The writer drops it, and the test ``lef_pins_carry_their_use_and_direction`` reads the written
view back with lef21.

Theory
------

The module ``theory`` holds the hand arithmetic that the benches are compared with: the Δgm leak and its
move over temperature, the phase budget at 20 MHz, the headroom stack and R over temperature. Every function takes plain figures in SI
units, so the same code serves the reference sizing now and operating-point data from ngspice later. A zero
or negative resistance, a code outside 0 to 63 or f = 0 returns an error. The tests in ``tests/theory.rs``
reproduce the figures in the table at the end of this section.

Δgm from the sink
~~~~~~~~~~~~~~~~~

We first redo the paper's own numbers (section III). The unboosted source has Ro1 = ro (1 + gm R12), with
ro = VA/I1 and gm = I1/VT, and the error is R/Ro1. The boosted source has Ro1 = β ro. With β = 100 and
ro = 25 kOhm that is 2.5 MOhm and 0.045 %, while the paper prints 2.7 MOhm and 0.04 %. The paper's figure
would need β near 108, which is inside the β range of its device table, so we keep its formula and our
number.

In our form the leak is common mode and the differential current scales with f = (2k - 63)/63, so the error
is ``R/(Ro1 |f|)``. Codes 31 and 32 give f = ∓1/63 and a finite, large error. f = 0 falls between two codes
and is refused. For the MOS sink we use the exact small-signal result::

    Ro1 = ro + R12 + ro R12 (gm (1 + A) + gmb)

where A is the boost amplifier's DC gain. The gate draws no current, so unlike the bipolar source there is no
β limit and nothing is lost by using the exact form. The body term is kept because the sink's source sits on
R12 above its grounded body. With the figures of ``doc/runs/sink_op.sp`` (gmb left out) the unboosted sink
gives 26 kOhm, and A must be at least 104 for the 1 MOhm that the trim needs at 27 C.

``theory::leak_over_temperature`` gives the leak at each temperature from the sink's point and R there, and
its largest move from 27 C, which ``check_drift`` holds to the 0.25 % that a trim found at room temperature
allows. On the extracted converter at tt and code 41 (``doc/runs/theory_extracted``, commit 2e51935) it
compares with the dgm bench's raw figure as follows.

.. list-table::
   :header-rows: 1

   * - temperature
     - boost gain
     - theory
     - dgm raw
   * - -40 C
     - 20040
     - 0.001469 %
     - 0.001492 %
   * - 27 C
     - 17516
     - 0.001843 %
     - 0.001869 %
   * - 125 C
     - 12093
     - 0.003075 %
     - 0.003108 %

The leak moves by 0.0012 % over the range.

Phase budget
~~~~~~~~~~~~

The phase error at 20 MHz is the quadrature part of ``Y_X1 R / |f| × Z_cm/Z_dm``, in radians
(``theory::phase_budget_complex``). The in-phase part only scales both outputs alike. Y_X1 adds j2πf0 C_X1, the
capacitance from X1 to nodes that stay still at 20 MHz (the sink's drain, the wiring to the rails and the
follower's well), to the admittance of the driven sink with its boost amplifier's complex gain A at 20 MHz::

    Z_sink = ro + R12 + ro R12 (gm (1 + A) + gmb)

The boost loop still acts at 20 MHz, with a gain of about 2.2 and 144 to 148 degrees of lag, so the sink is
neither its DC Ro1 nor unboosted. The outputs are modelled with the CMFB's return ratio T at 20 MHz, cut at
the sense node. The sense node is a virtual ground for the differential mode, so each sense leg and its
bypass load that mode only::

    Z_cm/Z_dm = (Y_out + 1/R_leg + 2/R_load + j2πf0 C_b) / (Y_out (1 + T))

where Y_out is each output's own capacitance and conductance. The first form of the budget multiplied
magnitudes, took the sink as unboosted and the CMFB as one pole, and read 0.67 to 0.76 of the bench on the
schematic of commit 2da73c2 (``doc/runs/phase_budget/``). Those functions (``phase_budget``) are kept for the
plan's example.

The budget against the phase bench
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``doc/runs/theory_extracted/`` compares the budget with the sign-off's phase bench on the extracted converter
at code 41, with the follower wells' junction in the bench (commit 2e51935). A probe copy of the bench run
gives the budget's inputs: the sink's gm, gds, gmbs and drain capacitances from the operating point, A from
the bench run, R from a 1 kHz run, T from a Tian cut at the sense node, and each output's own admittance from
a differential injection less the legs, the bypasses and the load.

.. list-table::
   :header-rows: 1

   * - corner
     - C_X1
     - R
     - A at 20 MHz
     - T at 20 MHz
     - budget, bench
     - ratio
   * - tt
     - 73.6 fF
     - 3.99 kOhm
     - 2.21 at -146 degrees
     - 4.34 at -89 degrees
     - 2.89, 2.60 degrees
     - 1.11
   * - slow_hot
     - 83.5 fF
     - 4.77 kOhm
     - 2.29 at -148 degrees
     - 3.42 at -92 degrees
     - 4.46, 4.20 degrees
     - 1.06
   * - fast_cold
     - 64.0 fF
     - 3.34 kOhm
     - 2.20 at -144 degrees
     - 5.25 at -87 degrees
     - 2.03, 1.70 degrees
     - 1.19

The budget's Z_cm/Z_dm is 0.27 at tt against 0.34 measured, and its Y_X1 is 25.6 uS against 22.5 uS for the
sink and the OTA gate in the run, so the two errors partly cancel. The wiring from X1 to nets that move with
the signal (9.4 fF to the sink's source, 6.1 fF to F1, 2.6 fF to the sink's gate) is left out. The probe
copy's 0 V sources on X1 and X2 shift the operating point of F1 by about 0.9 mV and its own bench figure reads
0.64 to 0.66 degrees above the sign-off's, so the extracted phase figure carries about that much uncertainty
from a poorly conditioned operating point, whose cause is not traced. Against the probe copy's figure the
budget reads 0.86 to 0.92.

Headroom
~~~~~~~~

``theory::headroom`` takes the node voltages at both input peaks and the device figures of one corner and
returns seven margins with the worst one. For the slow corner of the plan's table (SKY130 at 1.62 V) we use
a follower Vdsat of 0.20 V from the run ``doc/runs/follower_op.sp`` (a 40/1 device at 150 uA, ss and 125 C;
the same deck at L = 0.15 um gave 0.09 V), and the fold source's 0.22 V from ``doc/runs/fold_op.sp``. The plan gives the OTA's input
ceiling only as VDD - VSG - Vdsat = 0.73 V, and only that sum enters.

.. list-table::
   :header-rows: 1

   * - margin
     - expression
     - slow corner
   * - sink
     - X1 low - Vdsat - R12 drop
     - 0.02 V
   * - follower drain
     - fold node low - X1 high - Vdsat
     - 0.18 V
   * - OTA output
     - VDD - Vdsat of its load - (X1 high + follower VGS)
     - 0.05 V
   * - OTA input
     - VDD - VSG - Vdsat of the tail - X1 high
     - 0.11 V
   * - fold source
     - VDD - fold node high - Vdsat
     - 0.10 V
   * - steering
     - fold node low - output high - Vdsat
     - 0.23 V
   * - output load
     - output low - Vdsat
     - 0.23 V

The sink is the worst, with 20 mV at the negative peak, short of the 50 mV we aim for. Its Vdsat or the R12
drop must come down, or the headroom bench must show that the slow-corner figures are better than the
table's.

R over temperature
~~~~~~~~~~~~~~~~~~

The body model of res_high_po carries TC1 = 0.514e-3 and TC2 = 1.22e-6 referred to 30 C (the kit's
tc1sky130_fd_pr__res_generic_pobody and tc2sky130_fd_pr__res_generic_pobody), and its head model has none.
ngspice keeps both terms, because the body is a plain linear resistor, so every bench and crossing run sees
R move with temperature without help. ``theory::strip`` splits one strip into body and head at 27 C from the
kit's terms, and ``theory::resistor_ratio`` weights the two and gives R(T)/R(27 C). One 1 kOhm unit rises to
1.054 of its 27 C value at 125 C and falls to 0.975 at -40 C. The test
``hot_and_cold_unit_agrees_with_the_kit_model`` in ``tests/resistor_model.rs`` runs the unit in ngspice at
10 mV and -40, 27 and 125 C, and the ratios agree to 1e-4.

R now grows when hot, so its least value is at the low corner and cold. With a sheet of 277 Ohm, heads at
0.875 of nominal and -40 C, four units come to 3.33 kOhm (3.60 kOhm at 125 C). The 0.2 V input peak then
drives 60 uA, which is 0.86 of a fixed 70 uA steering row. With I0 and IF from a replica of R the ratio stays
at 50/70.

The plan's figures were worked for res_xhigh_po, whose body has TC1 = -1.47e-3 - 5e-7 times the sheet
resistance and TC2 = 2.7e-6, and whose two heads have -4.3e-4 and -1.3e-5, all referred to 25 C. There R
falls by about 21 % at 125 C, and at the low corner (sheet 1700 Ohm) a hot R of 4 kOhm nominal drops to
2.72 kOhm, where a 74 uA peak would cut off a fixed 70 uA row. ngspice drops that body's terms, because the
element is voltage dependent, so a unit came out at 999.1 Ohm at 27 C and 983.7 Ohm at 125 C in the run
``doc/runs/strip_temp.sp``, which is the heads' share alone. ``tests/theory.rs`` keeps these figures on
the xhigh model's terms.

.. list-table::
   :header-rows: 1

   * - figure
     - inputs
     - value
   * - Ro1, paper, unboosted
     - I1 = 800 uA, VA = 20 V, R12 = 125 Ohm, VT at 27 C
     - 121.7 kOhm
   * - Δgm/gm, paper, unboosted
     - R = 1125 Ohm
     - 0.92 %
   * - Ro1, paper, boosted
     - β = 100
     - 2.5 MOhm (paper: 2.7 MOhm)
   * - Δgm/gm, paper, boosted
     - R = 1125 Ohm
     - 0.045 % (paper: 0.04 %)
   * - Ro1 of our sink, unboosted
     - gm = 1.14 mS, gds = 61 uS, R12 = 500 Ohm
     - 26.2 kOhm
   * - boost gain for Ro1 = 1 MOhm
     - same sink
     - 104
   * - Δgm/gm at Ro1 = 1 MOhm, R = 4 kOhm
     - code 63 and code 41
     - 0.40 % and 1.33 %
   * - \|Y_X1\| at 20 MHz
     - C_X1 = 60 fF, sink 100 kOhm
     - 12.5 uS
   * - phase error, no CMFB
     - R = 4 kOhm, f = 0.3
     - 9.6°
   * - phase error, CMFB at 100 MHz
     - same, \|Z_cm/Z_dm\| = 0.196
     - 1.9°
   * - worst headroom margin
     - slow corner, 1.62 V
     - sink, 0.02 V
   * - R(125 C)/R(27 C)
     - one 2.85 x 7.51 um res_high_po unit, nominal
     - 1.054
   * - R(-40 C)/R(27 C)
     - same
     - 0.975
   * - R at -40 C, low corner
     - four units
     - 3.33 kOhm
   * - peak signal over row current at that R
     - fixed bias, replica bias
     - 0.86, 0.71
   * - R(125 C)/R(27 C), plan
     - one 2.85 x 1.33 um res_xhigh_po unit, nominal
     - 0.788
   * - R at 125 C, low corner, plan
     - four res_xhigh_po units
     - 2.72 kOhm

Changes to the plan
-------------------

A second reading of the plan raised four cases. The parts they concern are not built yet, so each change
below is a rule for the part when it is built, and each stays on the pending list until then.

Trim searched once per part
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan said the trim is set "once per code and part", and its dgm deck searched a fresh trim code for each
end of the tuning range. A part has one trim code, though. If the search finds +9 at code 41 and +1 at code
63, a part trimmed at the top and then tuned to code 41 is 8 LSB off, which is 8 x 0.04 % / 0.30 = 1.07 % of
dgm, over the limit. The deck therefore searches the trim once, at 27 C and the bottom code of the tuning
range (code 41, where the leak matters most), and holds that code for both ends and at every corner. The
trim is set once per part. This also tests the plan's claim that one dump setting cancels the leak at every
gm code, since the top-code figure is now measured with the bottom-code trim.

The review of this change (rows R1 to R3 of the review table) added three rules. The driven sink's Ro1 must
be at least 1 MOhm at 27 C, so that the leak is at most 0.4 % and a code held from room temperature still
passes at 125 C. The deck also searches the trim at code 63 and requires the same code within one LSB,
because at the top code one LSB moves dgm by only 0.04 % and the held figure alone cannot show a wrong
setting. The deck tightens the simulator's tolerances, since half an LSB at the bottom code is about 1 nA.

One isolated p-well for each SKY130 follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each SKY130 follower has its body tied to its own source, and those sources are X1 and X2, the two ends of
R. A single isolated p-well for both followers would join X1 to X2 through the well and short R. Each
follower therefore gets its own isolated p-well with its own p-tap ring tied to its source, with n-well
between the two wells, and both sit inside one n-tap ring to VDD (they may share the deep n-well). The two
followers are matched side by side, mirrored about the line between them, not interleaved. Our guard-ring
check requires both inner rings, each directly around its own follower, and the phase budget counts each
well's junction capacitance on its own node (X1 or X2). On SG13G2 the followers' bodies stay at VSS and
this does not arise.

Each well adds about 40 fF on X1 for a 40 um follower and about 65 fF for an 80 um one at tt, up to 82 fF at
the slow and hot corner (row R4 of the review table). The phase row then holds only through the CMFB, so the
followers stay near 40 um and the CMFB's fast path must cross over at 60 MHz or more at the slow and hot
corner.

Every gm code is simulated
~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification's benches use only codes 41 and 63. In those two codes G5, G3 and G0 are always high and
G4 and G2 are always equal, so a swapped pair of code bits or a driver stuck high would pass every bench,
and LVS too, because the netlist and the layout come from one description. A project bench on the extracted
netlist steps all 64 codes, compares gm with (2k - 63)/63 times the top-code gm within a stated tolerance,
and requires gm to rise with every code. It runs in CI.

The tolerance is absolute, because f is only 1/63 near codes 31 and 32: each code's gm lies within a quarter
LSB (0.8 % of the top-code gm) of its ideal value and each step within 1 ± 0.5 LSB, with no mismatch. The
code pins are driven from bench sources changed with ``alter`` in one run, since ``alterparam`` with a
``reset`` costs about 3 s a code.

Loop gain of every loop
~~~~~~~~~~~~~~~~~~~~~~~

The step responses do not show a nearly unstable sink boost loop. A 0.2 V step at IN moves the sink's drain
by 0.2 V, which through the unboosted output resistance disturbs the sink current by a few microamperes
against 50 uA of signal, so even a slowly decaying ring stays far inside the 25 % overshoot limit. The bias
block's loop, which sets the REF-derived voltage on the replica resistor, is driven by neither step. A
project bench breaks each follower, boost, bias and CMFB loop in turn and measures its loop gain at every
corner and crossing, and each must have at least 45 degrees of phase margin.

The loops are broken with Tian's probe, which leaves the DC point alone, in a probe variant of the extracted
netlist that the generator writes beside the plain one. The bench runs at IN = REF and at REF ± 0.2 V. The
CMFB's fast path at the fast and cold corner is the likeliest to miss the margin (row R7 of the review
table).

Common-mode feedback
~~~~~~~~~~~~~~~~~~~~

Both CMFB paths take the output common mode from the sense node, the middle of two 218 kOhm legs with a MIM
bypass Cb across each. The fast path is a PMOS pair (lvt 10/0.7, 20 uA) with its sense side on an NMOS diode
that is mirrored 1:1 onto the reference side's diode, so the output diode carries a fixed 10 uA (one tail
finger) plus the difference of the two drain currents. Five of the seven NMOS loads of each output hang on
that diode. The slow path is a mirror-loaded pair that integrates on 1.94 pF and drives the other two loads,
and it holds the DC level.

The first common-mode step bench overshot by 25 to 29 %, although the loop had 66 to 71 degrees of phase
margin. Two things in front of the loop caused it, not its damping. The first is the sense divider. The
sense node also has a capacitance Cp to ground, from the gate of the fast sense device and from half of the
poly-to-substrate capacitance of each leg and of the slow path's input resistor. The feedback factor from the
output common mode to the sense node is therefore::

    beta(s) = (1 + s R Cb) / (1 + s (R/2) (2 Cb + Cp))

which is 1 at DC and 2Cb/(2Cb + Cp) above the zero at 1/(2 pi R Cb). VOCM reaches the pair directly, so the
output follows a VOCM step by T/(1 + T)/beta. It jumps to about 1 + Cp/2Cb of the step and comes back with the
time constant (R/2)(2Cb + Cp). With 0.69 um legs and 100 fF bypasses Cp was about 63 fF, which gives 31 %,
and the zero and pole sat at 7.2 and 5.5 MHz. The legs and the input resistor are now 0.35 um wide (7.6 fF of
poly each instead of 34 fF) and Cb was 10 x 10 um (206 fF), so Cp was about 24 fF and Cp/2Cb 6 %. The larger
bypass loads each output with another 100 fF in the differential mode only. Cb is now 14 x 14 um (400 fF),
for the reason given in "The stacks over NMOS diodes". The higher feedback factor at
20 MHz more than makes up for it in the phase row. Extraction adds the wiring of the sense node to Cp, at
about 2.5 % of overshoot for every 10 fF, so the sense node must stay short, and the plate of each bypass
with the smaller capacitance to the substrate should face the sense node.

The second is the fast pair's tail at ss and -40 C. With the pfet_01v8 pair of that time the pair needed about 0.92 V of VSG and the tail's
Vdsat was 0.21 V, more than the 1.07 V that VDD leaves above VOCM at 1.62 V. The tail then works in triode
(0.15 V across it at VOCM = 0.55 V) and gives the pair a common-mode transconductance of about 50 uS. With the
old bleed, which mirrored only 30 % of the sense side onto the output diode, that made the path from VOCM
about 1.2 times stronger than the path from the sense node. The step there overshot by 67 % at first and
still by 41 % with the new divider. With the 1:1 mirror a change of the tail current reaches both diodes
alike and cancels.

The loop gain is measured by ``doc/runs/cmfb_loop/loop.sp``, a Tian probe between the sense node and the
inputs of both paths. ``doc/runs/cmfb_overshoot/run.sh`` runs its deck on a probe copy of the extracted
netlist at one corner (mode ``both``). At tt the loop has 60 dB at low frequencies. Between 0.1 and 10 MHz,
where the slow path hands over to the fast one, its phase stays between -63 and -86 degrees. Above that the
output capacitance sets a single roll-off, and the second pole is the output diode's node, which carries the
gates of ten loads.

.. list-table::
   :header-rows: 1

   * - corner
     - crossover
     - phase margin
     - VOCM step overshoot (up, down)
   * - tt
     - 77 MHz
     - 58 degrees
     - 18.2, 15.6 %
   * - slow_hot
     - 63 MHz
     - 58 degrees
     - 16.1, 13.9 %
   * - fast_cold
     - 94 MHz
     - 57 degrees
     - 20.6, 17.4 %
   * - ss, -40 C, 1.62 V (res and cap high)
     - 85 MHz
     - 57 degrees
     - 19.1, 16.4 %

The loop figures are from ``run.sh`` at code 41 on the extracted netlist of commit a55abfd, and the
overshoot from the sign-off run named under "Benches and their figures" and, for ss at -40 C, from
``signoff sim signoff/s2d_sky130_crossings.toml step --corner slow_cold --samples 0`` on the same commit.
The fast path crosses over above the 60 MHz that the phase row needs at slow_hot. On the schematic of commit
2da73c2, with the CMFB sizes of that time, the loop crossed over at 83 to 134 MHz with 68 to 72 degrees of
margin and the VOCM step overshot by 3.7 to 8.5 %. Extraction and the present sizes together give the
larger step, which ``doc/runs/cmfb_overshoot`` splits into its parts.

Changes from building the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Building the schematic changed the plan in six places. Every resistor is res_high_po instead of
res_xhigh_po, for the reason given under "Degeneration resistor", and R now moves with temperature in
simulation, so the plan's crossing that moved R by overriding its sheet resistance is dropped. I0 is 95 uA rather than 100 uA, because
IF and I0 come from one replica current and their ratio is a count of resistor units, chosen for a 70 uA
row. The sink is 48/0.5 and each boost amplifier draws 20 uA. The trim runs through a tap, since thirty long
trim devices would put over 1 pF on each folding node. The steering unit is 2/0.5 with its well at VDD, and
the CMFB has a fast diode-loaded path and a slow integrating path. A fresh review of these changes is in
``doc/design_review.rst`` (rows S1 to S11), and the findings that are not mended yet are listed in
``signoff/pending``.
