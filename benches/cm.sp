* s2d output common mode and supply current at settled DC
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d

* The reference current comes from the same VDD source, so the current of
* vdd already holds the 10 uA that the supply row counts.
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref ref 0 0.42
vin in 0 0.42
vvocm vocm 0 0.55

* test load
cp outp 0 0.5p
cn outn 0 0.5p
rload outp outn 5k

* gm code 63, trim code 0
vg5 g5 0 {vdd}
vg4 g4 0 {vdd}
vg3 g3 0 {vdd}
vg2 g2 0 {vdd}
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

.control
* IN at REF, REF + 0.2 V and REF - 0.2 V
let difference = vector(3)
let index = 0
foreach level 0.42 0.62 0.22
  alter vin dc = $level
  op
  let error_mv = 1000 * abs((v(outp) + v(outn)) / 2 - v(vocm))
  let idd_ua = -1e6 * i(vdd)
  echo "error_mv = $&error_mv"
  echo "idd_ua = $&idd_ua"
  let difference[index] = v(outp) - v(outn)
  let index = index + 1
end

* OUTP falls against OUTN across the load as IN rises. A swing under 100 mV
* fails, because the lowest gm_high of the specification, 150 uS, gives about
* 300 mV over the 0.4 V of IN, and a converter without gain gives none.
let swing_mv = 1000 * (difference[1] - difference[2])
echo "swing_mv = $&swing_mv"
if abs(swing_mv) lt 100
  echo "cm: too little gain, v(outp) - v(outn) moves $&swing_mv mV from IN = REF - 0.2 V to REF + 0.2 V (floor 100 mV)"
  quit 1
end
if swing_mv gt 0
  echo "cm: OUTP rises against OUTN with IN, the reverse of the design sense (swing $&swing_mv mV)"
  quit 1
end
.endc
.end
