* s2d anti-phase of OUTP against OUTN at 20 MHz
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d

* supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref ref 0 0.42
vin in 0 dc 0.42 ac 1
vvocm vocm 0 0.55

* follower wells to the deep n-well
* The extraction holds each p-well's junction to the deep n-well (VDD) only as 120 aF/um2 of linear
* capacitance, so the kit's diode goes on X1 and X2 whole and that linear part is taken back out. Each well,
* as s2d_followers draws it, is the 2.44 x 10 um island with its 0.485 um gate head, grown by 0.27 um to the
* p-tap ring, 0.41 um of ring and 0.13 um to the n-well: 4.06 x 12.105 um, 49.146 um2 and 32.33 um of edge.
xwell1 xdut.x1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=49.146 perim=32.33
xwell2 xdut.x2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=49.146 perim=32.33
cwell1 xdut.x1 vdd -5.898f
cwell2 xdut.x2 vdd -5.898f

* outputs: 0.5 pF each, and 1 MOhm across only to define the differential DC level
cp outp 0 0.5p
cn outn 0 0.5p
rload outp outn 1meg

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
ac lin 1 20meg 20meg
let angle = 180 / pi * cph(v(outp) / v(outn))
let error_deg = 180 - abs(angle)

* a dead OUTP would give a ratio of zero, whose angle reads as a perfect 180, and two dead
* outputs a ratio of 0 / 0; "le" catches both
let gain_p = mag(v(outp))
let gain_n = mag(v(outn))
if gain_p le 0.1 * gain_n
  echo "OUTP gain is below 0.1 of OUTN gain, $&gain_p against $&gain_n, so error_deg is set to 180"
  let error_deg = 180
end
if gain_n le 0.1 * gain_p
  echo "OUTN gain is below 0.1 of OUTP gain, $&gain_n against $&gain_p, so error_deg is set to 180"
  let error_deg = 180
end
echo "error_deg = $&error_deg"
.endc
.end
