* s2d differential THD for 0.4 Vpp at 1 MHz into the test load
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d

* supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref ref 0 0.42
vin in 0 dc 0.42 sin(0.42 0.2 1meg)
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

.csparam short = {short_form}

.control
* Periods to settle before the two that benches/thd.py reads. One is enough
* for the short form, because the run starts from the operating point at the
* sine's zero crossing.
let settle_periods = 3
if short
  let settle_periods = 1
end
let stop = (settle_periods + 2) * 1u
tran 1n $&stop 0 2n
let differential = v(outp) - v(outn)
wrdata thd_wave.txt differential
echo "settle_periods = $&settle_periods"
.endc
.end
