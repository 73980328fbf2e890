* s2d output common mode after a supply ramp, and after a release of both outputs from VDD
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d

* VDD and the reference current rise together in 5 us; REF, IN and VOCM are
* there from the start
vdd vdd 0 pwl(0 0 5u {vdd})
ibias vdd ibias pwl(0 0 5u 10u)
vref ref 0 0.42
vin in 0 0.42
vvocm vocm 0 0.55

* test load
cp outp 0 0.5p
cn outn 0 0.5p
rload outp outn 5k

* Bench switches from each output to VDD. The control script closes them for
* the second run until 10 us, after the supply is up.
vhold hold 0 0
shold_p vdd outp hold 0 held
shold_n vdd outn hold 0 held
.model held sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

* gm code 63 and trim code 0, the code pins tied to the ramping supply
vg5 g5 vdd 0
vg4 g4 vdd 0
vg3 g3 vdd 0
vg2 g2 vdd 0
vg1 g1 vdd 0
vg0 g0 vdd 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

.csparam supply={vdd}
.csparam short = {short_form}

.control
* The loop nodes after each start are compared with the operating point of
* the powered block, so that a start into a wrong state with the right
* common mode still fails. Vectors made after an analysis go with its plot,
* so the reference is made here.
let nodes = 11
let reference = vector(nodes)
let run = 0

* The short form ends at 20 us and takes the worst over its last 3 us, since
* every start settles within about 1 us of its last event at the corners.
let finish = 40u
let window = 10u
if short
  let finish = 20u
  let window = 3u
end
let error_start = finish - window
let state_start = finish - 2u

alter vdd pwl = [ 0 $&supply 40u $&supply ]
alter ibias pwl = [ 0 10u 40u 10u ]
op
let index = 0
foreach node xdut.x1 xdut.x2 xdut.ota1_out xdut.ota2_out xdut.xsinks.g1 xdut.xsinks.g2 xdut.bias_vpr xdut.xcmfb.fast xdut.xcmfb.slow outp outn
  let reference[index] = v($node)
  let index = index + 1
end

* 0: VDD and IBIAS ramp together; 1: the same with the outputs held at VDD
* until 10 us; 2: IBIAS rises 5 us after VDD. Each error is the worst over the
* last 10 us, so that a drift is not taken as settled.
while run lt 3
  alter vdd pwl = [ 0 0 5u $&supply ]
  alter ibias pwl = [ 0 0 5u 10u ]
  alter vhold pwl = [ 0 0 40u 0 ]
  if run eq 1
    alter vhold pwl = [ 0 1 10u 1 10.01u 0 ]
  end
  if run eq 2
    alter ibias pwl = [ 0 0 10u 0 15u 10u ]
  end
  tran 5n $&finish 0 20n uic
  let output_common = (v(outp) + v(outn)) / 2
  meas tran highest max output_common from=$&error_start to=$&finish
  meas tran lowest min output_common from=$&error_start to=$&finish
  let error_mv = 1000 * max(abs(highest - 0.55), abs(lowest - 0.55))
  echo "error_mv = $&error_mv"

  let state_mv = 0
  let index = 0
  foreach node xdut.x1 xdut.x2 xdut.ota1_out xdut.ota2_out xdut.xsinks.g1 xdut.xsinks.g2 xdut.bias_vpr xdut.xcmfb.fast xdut.xcmfb.slow outp outn
    meas tran final avg v($node) from=$&state_start to=$&finish
    let state_mv = max(state_mv, 1000 * abs(final - reference[index]))
    let index = index + 1
  end
  echo "state_mv = $&state_mv"
  let run = run + 1
end
.endc
.end
