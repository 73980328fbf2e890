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
* the second run, until 10 us, after the supply is up.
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

.control
* ramp alone, then ramp with the outputs held at VDD until 10 us; the error
* is the worst over the last 10 us, so that a drift is not taken as settled
foreach hold_level 0 1
  if $hold_level eq 1
    alter vhold pwl = [ 0 1 10u 1 10.01u 0 ]
  end
  tran 5n 40u 0 20n uic
  let output_common = (v(outp) + v(outn)) / 2
  meas tran highest max output_common from=30u to=40u
  meas tran lowest min output_common from=30u to=40u
  let error_mv = 1000 * max(abs(highest - 0.55), abs(lowest - 0.55))
  echo "error_mv = $&error_mv"
end
.endc
.end
