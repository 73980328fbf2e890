* s2d VOCM to the output common mode, closed loop: AC, and a 50 mV step
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d

* supplies and references, IN at REF - 0.2 V as at the step bench's VOCM edges
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref ref 0 0.42
vin in 0 0.22
vvocm vocm 0 dc 0.55 ac 1 pulse(0.55 0.6 20n 1n 1n 1 2)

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
ac dec 40 1k 1g
let cm = (v(outp) + v(outn)) / 2
let cm_db = db(cm)
let sense_db = db(v(xdut.xcmfb_sense))
let sense_over_cm = db(v(xdut.xcmfb_sense) / cm)
meas ac peak_db max cm_db
meas ac peak_hz when cm_db = peak_db
wrdata vocm_ac.txt cm_db sense_db sense_over_cm
tran 0.1n 620n 0 0.5n
let cmt = (v(outp) + v(outn)) / 2
let sense_t = v(xdut.xcmfb_sense)
let fast_t = v(xdut.xcmfb_fast)
let slow_t = v(xdut.xcmfb_slow)
let slowin_t = v(xdut.xcmfb_slow_in)
let sdiode_t = v(xdut.xcmfb_sdiode)
meas tran before avg cmt from=0 to=19n
meas tran settled avg cmt from=520n to=620n
meas tran highest max cmt from=20n to=620n
meas tran t_peak when cmt = highest
let overshoot_pct = 100 * (highest - settled) / (settled - before)
echo "overshoot_pct = $&overshoot_pct"
wrdata vocm_tran.txt cmt sense_t fast_t slow_t slowin_t sdiode_t
.endc
.end
