* s2d operating point of every MOS device at both input peaks
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d

* supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref ref 0 0.42
vin in 0 0.42
vvocm vocm 0 0.55

* test load, so that the outputs swing as in use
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
* altshow prints one device to a block under its full name; the default
* table cuts names to 21 characters.
set altshow

* benches/headroom.py splits the log at these two lines
alter vin dc = 0.22
op
echo "headroom level low"
show m : vds vdsat vgs id

alter vin dc = 0.62
op
echo "headroom level high"
show m : vds vdsat vgs id
.endc
.end
