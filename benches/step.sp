* s2d overshoot of differential and common-mode steps into the test load
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d

* supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref ref 0 0.42

* IN steps over the whole input range, REF - 0.2 V to REF + 0.2 V, at 0.1 us
* and back one window later; VOCM steps up by 50 mV after two windows and back
* after three. The window is 1 us in the full form and 0.6 us in the short
* one, where the common mode at slow_hot is within 0.03 % of its level.
.param window = {short_form ? 0.6u : 1u}
vin in 0 pulse(0.22 0.62 0.1u 1n 1n {window} {4 * window})
vvocm vocm 0 pulse(0.55 0.6 {0.1u + 2 * window} 1n 1n {window} {4 * window})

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

.csparam window = {window}

.control
* A maximum step of 1 ns reads a 50 MHz ring about 0.4 points high, 0.5 ns
* about 0.07 points.
let finish = 4 * window + 0.2u
tran 0.1n $&finish 0 0.5n
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2

* Each edge is judged on the window that follows it: the level before, the
* level over its last 0.1 us, and the extreme beyond that level. settle_pct
* adds what overshoot misses: the peak-to-peak over the last 0.3 us, which a
* small limit cycle leaves, and any excursion back past the level before.
let edge = 0
while edge lt 4
  let start = 0.1u + edge * window
  let before_start = start - 50n
  let stop = start + window
  let settled_start = stop - 0.1u
  let late_start = stop - 0.3u
  if edge lt 2
    meas tran before avg differential from=$&before_start to=$&start
    meas tran settled avg differential from=$&settled_start to=$&stop
    meas tran highest max differential from=$&start to=$&stop
    meas tran lowest min differential from=$&start to=$&stop
    meas tran late_high max differential from=$&late_start to=$&stop
    meas tran late_low min differential from=$&late_start to=$&stop
  else
    meas tran before avg common from=$&before_start to=$&start
    meas tran settled avg common from=$&settled_start to=$&stop
    meas tran highest max common from=$&start to=$&stop
    meas tran lowest min common from=$&start to=$&stop
    meas tran late_high max common from=$&late_start to=$&stop
    meas tran late_low min common from=$&late_start to=$&stop
  end
  let swing = settled - before
  if swing gt 0
    let overshoot_pct = 100 * (highest - settled) / swing
    let back = max(before - lowest, 0)
  else
    let overshoot_pct = 100 * (lowest - settled) / swing
    let back = max(highest - before, 0)
  end
  let settle_pct = 100 * max(late_high - late_low, back) / abs(swing)
  echo "overshoot_pct = $&overshoot_pct"
  echo "settle_pct = $&settle_pct"
  let edge = edge + 1
end
.endc
.end
