* s2d input-referred noise at code 41, split by part
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d

* supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref ref 0 0.42
vin in 0 dc 0.42 ac 1
vvocm vocm 0 0.55

* test load
cp outp 0 0.5p
cn outn 0 0.5p
rload outp outn 5k

* gm code 41, trim code 0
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

.csparam supply={vdd}

.control
* the 1 asks for each device's integrated share
noise v(outp, outn) vin dec 20 1k 20meg 1
setplot noise2
print all
.endc
.end
