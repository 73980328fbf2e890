* s2d common-mode leak of the driven sink at the bottom code, small signal, and the sink's operating point
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d

* supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref ref 0 0.42
vin in 0 dc 0.42 ac 1
vvocm vocm 0 0.55

* outputs held at VOCM
vp outp 0 0.55
vn outn 0 0.55

* gm code 41 (101001), trim code 0
vg5 g5 0 {vdd}
vg4 g4 0 0
vg3 g3 0 {vdd}
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

.control
op
* the driven sink's fingers, summed
let gm = 0
let gds = 0
let gmb = 0
let finger = 0
while finger lt 12
  let gm = gm + @m.xdut.xsink1_$&finger.msky130_fd_pr__nfet_01v8[gm]
  let gds = gds + @m.xdut.xsink1_$&finger.msky130_fd_pr__nfet_01v8[gds]
  let gmb = gmb + @m.xdut.xsink1_$&finger.msky130_fd_pr__nfet_01v8[gmbs]
  let finger = finger + 1
end
let sink_gm_us = 1e6 * gm
let sink_gds_us = 1e6 * gds
let sink_gmb_us = 1e6 * gmb
echo "sink_gm_us = $&sink_gm_us"
echo "sink_gds_us = $&sink_gds_us"
echo "sink_gmb_us = $&sink_gmb_us"

* small signal at 1 Hz: the boost gain seen from its inverting input, the sink's output resistance (its
* current is the current in R12), and Delta gm from the output currents
ac lin 1 1 1
let boost_gain = abs(v(xdut.boost1_out) / v(xdut.sink1_s))
let x1 = abs(v(xdut.x1))
let s1 = abs(v(xdut.sink1_s))
echo "boost_gain = $&boost_gain"
echo "x1_per_volt = $&x1"
echo "s1_per_volt = $&s1"
let gplus = abs(i(vp))
let gminus = abs(i(vn))
let raw_pct = 200 * abs(gplus - gminus) / (gplus + gminus)
echo "raw_pct = $&raw_pct"
.endc
.end
