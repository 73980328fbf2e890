* s2d Delta-gm with the trim code found at 27 C and held at the corner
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

* code pins, set by the control script
vg5 g5 0 0
vg4 g4 0 0
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

.csparam supply={vdd}
.csparam end_select={gm_end}

* One trim LSB at the bottom code moves the output currents by about 2 nA over
* the 20 mV step, so the default reltol of 1e-3 would hide the whole trim.
.options reltol=1e-6 abstol=1e-14 vntol=1e-9

.control
* search points and candidates
let first = -8
let second = 8
let errors = vector(4)
let trims = vector(4)
let order = vector(4)
let order[0] = 2
let order[1] = 3
let order[2] = 0
let order[3] = 1

* Steps 0 to 3 search at the bottom code and 4 to 7 at the top code, both at
* 27 C. Steps 8 and 9 measure at the bench's end of the range and the corner's
* own temperature, with trim 0 and then with the held code. The top-code search
* runs only for the top end, whose run prints its distance from the held code.
*
* Vectors made after the first analysis belong to that analysis's plot and are
* gone after the next one, so every result is made here. -1 marks a step that
* never ran, and a negative figure fails its row.
let held = 0
let top_code = 0
let raw_pct = -1
let trimmed_pct = -1
let gplus_raw_us = 0
let gminus_raw_us = 0
let gplus_trimmed_us = 0
let gminus_trimmed_us = 0
let step = 0
while step lt 10
  if step eq 4 and end_select eq 0
    let step = 8
  end
  let phase = step % 4
  let gm_code = 41
  if step ge 4
    let gm_code = 63
  end
  if step ge 8
    let gm_code = 41 + 22 * end_select
  end

  let trim = 0
  if step lt 8
    let trim = trims[phase]
    if phase eq 0
      let trim = first
    end
    if phase eq 1
      let trim = second
    end
    let trims[phase] = trim
  end
  if step eq 9
    let trim = held
  end

  * gm code bits
  let rest = gm_code
  let bit = 0
  while bit lt 6
    let level = supply * (rest % 2)
    alter vg$&bit dc = level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

  * trim sign and magnitude
  let level = supply * (trim lt 0)
  alter vt4 dc = level
  let rest = abs(trim)
  let bit = 0
  while bit lt 4
    let level = supply * (rest % 2)
    alter vt$&bit dc = level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

  * A dc sweep with temp as its outer variable runs at 27 C and then puts
  * back the temperature the header set, so the deck never has to know it.
  if step lt 8
    dc vin 0.41 0.43 0.02 temp 27 27 1
  else
    dc vin 0.41 0.43 0.02
  end
  let points = length(v(in))
  if points ne 2
    echo "dgm: expected 2 DC points, got $&points"
    quit 1
  end

  * g+ and g- in uS from the currents into OUTP and OUTN
  let gplus = 1e6 * (i(vp)[0] - i(vp)[1]) / 0.02
  let gminus = 1e6 * (i(vn)[0] - i(vn)[1]) / 0.02

  * live sides and the output sense
  if abs(gplus) lt 1 or abs(gminus) lt 1
    echo "dgm: too little gain at code $&gm_code and trim $&trim (g+ $&gplus uS, g- $&gminus uS, floor 1 uS)"
    quit 1
  end
  if gplus * gminus gt 0
    echo "dgm: both outputs move the same way with IN at code $&gm_code and trim $&trim (g+ $&gplus uS, g- $&gminus uS)"
    quit 1
  end
  if gplus lt 0
    echo "dgm: the current into OUTP falls with IN at code $&gm_code and trim $&trim, the reverse of the design sense (g+ $&gplus uS, g- $&gminus uS)"
    quit 1
  end

  let error = 1e-6 * (abs(gplus) - abs(gminus))
  let pct = 200 * abs(abs(gplus) - abs(gminus)) / (abs(gplus) + abs(gminus))

  if step lt 8
    let errors[phase] = error
  end

  * zero crossing from the two search points
  if phase eq 1 and step lt 8
    let zero = 0
    if abs(errors[1] - errors[0]) gt 1e-12
      let zero = first - errors[0] * (second - first) / (errors[1] - errors[0])
    end
    let low = floor(zero)
    if low lt -15
      let low = -15
    end
    if low gt 14
      let low = 14
    end
    let trims[2] = low
    let trims[3] = low + 1
  end

  * keep the smallest error, candidates first
  if phase eq 3 and step lt 8
    let best = trims[2]
    let best_error = abs(errors[2])
    let k = 1
    while k lt 4
      let index = order[k]
      if abs(errors[index]) lt best_error
        let best = trims[index]
        let best_error = abs(errors[index])
      end
      let k = k + 1
    end
    if step eq 3
      let held = best
    else
      let top_code = best
    end
  end

  if step eq 8
    let raw_pct = pct
    let gplus_raw_us = gplus
    let gminus_raw_us = gminus
  end
  if step eq 9
    let trimmed_pct = pct
    let gplus_trimmed_us = gplus
    let gminus_trimmed_us = gminus
  end
  let step = step + 1
end

echo "gplus_raw_us = $&gplus_raw_us"
echo "gminus_raw_us = $&gminus_raw_us"
echo "gplus_trimmed_us = $&gplus_trimmed_us"
echo "gminus_trimmed_us = $&gminus_trimmed_us"
echo "raw_pct = $&raw_pct"
echo "trimmed_pct = $&trimmed_pct"
echo "trim_code = $&held"
if end_select eq 1
  let top_code_lsb = abs(top_code - held)
  echo "top_code_lsb = $&top_code_lsb"
end
.endc
.end
