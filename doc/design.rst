Design notes
============

The converter takes a single-ended input and gives a differential output current whose gain is set by a
6-bit code. It follows the bipolar circuit of High-Frequency Linear Tunable Single-Ended Voltage to
Differential Current Converter (sections II and III) in CMOS, as the architecture plan describes. These notes
hold what we have built so far, the sizes we chose and why, and the changes we made to the plan.

Cells built so far
------------------

Both cells are drawn by our own device code from the sizes in ``designs/s2d/sky130.toml`` and pass the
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
     - the degeneration resistor R, four res_xhigh_po units in series with a dummy strip at each end, in a
       p-tap ring to VSS
     - X1, X2, VSS

Current sinks
~~~~~~~~~~~~~

Each sink is 32 um wide and 1 um long, drawn as four islands of two 4 um fingers. An island is source,
gate, drain, gate, source, so the drain, which later sits on X1 or X2, has one diffusion per island and the
least capacitance. The two devices are placed ABBA in the first row and BAAB in the second, with a dummy
island at each end of each row, so they share one centroid in both directions. Gates, sources and drains
leave on met2 tracks above and below each row, and the tracks of the two rows are joined on met3 outside
the ring, where the ports are.

The run ``doc/runs/sink_op.sp`` (ngspice, tt, 27 C, one 32/1 device at 0.2 V of drain voltage, which is X1
at its negative peak less the drop on R12) gives the operating point that the headroom table needs:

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

R is 4 kOhm as four 1 kOhm units of ``sky130_fd_pr__res_xhigh_po_2p85``. The generator finds the unit's
marker length from the model's own terms (sheet resistance, the length and width offsets and the head
resistance), which gives 1.33 um for 1 kOhm. The test ``strip_formula_agrees_with_the_kit_model`` checks the
formula against ngspice on the kit's model at two widths, driven with 10 mV because the model's voltage
coefficient lowers R by about 3 % at 1 V. Only the total value of R sets gm, so the 2.85 um width was
chosen for a short strip with little head resistance. A unit narrower than 1.41 um would need a body
shorter than the 0.51 um that the extractor accepts.

Each strip's heads are 2.08 um of contacted poly beyond the resistor marker, with 2.0 um contact slots as
the kit's extraction expects. The dummies have both heads tied to the ring on li1, so they carry no current
and the sign-off's comparison drops them.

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
