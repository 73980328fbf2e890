* s2d gm at the bottom and the top of the tuning range
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d

* supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref ref 0 0.42
vin in 0 0.42
vvocm vocm 0 0.55

* outputs held at VOCM
vp outp 0 0.55
vn outn 0 0.55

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
.options reltol=1e-6 abstol=1e-14 vntol=1e-9

.control
let codes = vector(2)
let codes[0] = 41
let codes[1] = 63
let gm_us = vector(2)

let end = 0
while end lt 2
  let rest = codes[end]
  let bit = 0
  while bit lt 6
    let level = supply * (rest % 2)
    alter vg$&bit dc = level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

  * the current into a pin is minus the current of its holding source
  dc vin 0.41 0.43 0.02
  let points = length(v(in))
  if points ne 2
    echo "gm: expected 2 DC points, got $&points"
    quit 1
  end
  let gplus = (i(vp)[0] - i(vp)[1]) / 0.02
  let gminus = (i(vn)[0] - i(vn)[1]) / 0.02
  let gm_us[end] = 1e6 * (abs(gplus) + abs(gminus)) / 2
  let end = end + 1
end

let gm_low_us = gm_us[0]
let gm_high_us = gm_us[1]
echo "gm_low_us = $&gm_low_us"
echo "gm_high_us = $&gm_high_us"
if gm_low_us gt 0
  let ratio = gm_high_us / gm_low_us
  echo "ratio = $&ratio"
else
  echo "gm: no gm at the bottom code, so no ratio"
end
.endc
.end
