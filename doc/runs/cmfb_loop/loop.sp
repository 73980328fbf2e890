* s2d CMFB loop gain, Tian probe at the sense node
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn sense sense_in s2d

* The probe sits between the sense legs and the inputs of both CMFB paths.
* It carries no DC, so the loop holds its own operating point.
vprobe sense_in sense dc 0 ac 1
iprobe 0 sense_in dc 0 ac 0

* supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref ref 0 0.42
vin in 0 0.42
vvocm vocm 0 0.55

* test load
cp outp 0 0.5p
cn outn 0 0.5p
rload outp outn 5k

* gm code 41 for gm_end = 0 and 63 for gm_end = 1, trim code 0
vg5 g5 0 {vdd}
vg4 g4 0 {vdd * gm_end}
vg3 g3 0 {vdd}
vg2 g2 0 {vdd * gm_end}
vg1 g1 0 {vdd * gm_end}
vg0 g0 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

.control
* voltage injection, then current injection
ac dec 40 10 10g
let b_voltage = v(sense_in)
let i_voltage = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 10g
let b_current = v(sense_in)
let i_current = i(vprobe)

* Tian's return ratio, positive at DC for negative feedback. The first run's
* vectors stay in its own plot, ac1.
let tian = 2 * (ac1.i_voltage * b_current - ac1.b_voltage * i_current) + ac1.b_voltage + i_current
let loop_gain = -1 / (1 - 1 / tian)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac crossover_hz when loop_db = 0 fall = last
meas ac phase_at_crossover find loop_deg at = crossover_hz
let margin_deg = 180 + phase_at_crossover
meas ac low_gain_db find loop_db at = 10
let crossover_mhz = crossover_hz / 1e6
echo "crossover_mhz = $&crossover_mhz"
echo "margin_deg = $&margin_deg"
wrdata loop.txt loop_db loop_deg
.endc
.end
