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
let gplus_us = vector(2)
let gminus_us = vector(2)

let end = 0
while end lt 2
  let code = codes[end]
  let rest = code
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
  let gplus = 1e6 * (i(vp)[0] - i(vp)[1]) / 0.02
  let gminus = 1e6 * (i(vn)[0] - i(vn)[1]) / 0.02

  * live sides and the output sense
  if abs(gplus) lt 1 or abs(gminus) lt 1
    echo "gm: too little gain at code $&code (g+ $&gplus uS, g- $&gminus uS, floor 1 uS)"
    quit 1
  end
  if gplus * gminus gt 0
    echo "gm: both outputs move the same way with IN at code $&code (g+ $&gplus uS, g- $&gminus uS)"
    quit 1
  end
  if gplus lt 0
    echo "gm: the current into OUTP falls with IN at code $&code, the reverse of the design sense (g+ $&gplus uS, g- $&gminus uS)"
    quit 1
  end

  let gplus_us[end] = gplus
  let gminus_us[end] = gminus
  let end = end + 1
end

let gplus_low_us = gplus_us[0]
let gminus_low_us = gminus_us[0]
let gplus_high_us = gplus_us[1]
let gminus_high_us = gminus_us[1]
let gm_low_us = (abs(gplus_low_us) + abs(gminus_low_us)) / 2
let gm_high_us = (abs(gplus_high_us) + abs(gminus_high_us)) / 2
let ratio = gm_high_us / gm_low_us
echo "gplus_low_us = $&gplus_low_us"
echo "gminus_low_us = $&gminus_low_us"
echo "gplus_high_us = $&gplus_high_us"
echo "gminus_high_us = $&gminus_high_us"
echo "gm_low_us = $&gm_low_us"
echo "gm_high_us = $&gm_high_us"
echo "ratio = $&ratio"
.endc
.end
