* converter at the phase bench's conditions, on the probe netlist
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d

* supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref ref 0 0.42
vin in 0 dc 0.42 ac 1
vvocm vocm 0 0.55

* phase bench load
cp outp 0 0.5p
cn outn 0 0.5p
rload outp outn 1meg

* output injection for Z_cm and Z_dm, off unless altered
icp 0 outp dc 0 ac 0
icn 0 outn dc 0 ac 0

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
