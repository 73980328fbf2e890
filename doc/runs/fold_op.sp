* Operating point of one s2d fold source (W = 128 um, drawn as 16 fingers of 8 um, L = 1 um) at IF = 170 uA
* The slow figure comes from the same deck with the ss section and .temp 125.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
vdd vdd 0 1.8
vd d 0 1.45
vg g 0 1.0
xm d g vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1
.control
* bisect the gate voltage for 170 uA at 0.35 V of source-drain voltage
let lo = 0.0
let hi = 1.6
let k = 0
while k < 40
  let mid = (lo + hi) / 2
  alter vg dc = mid
  op
  if abs(i(vd)) > 170e-6
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let vsg = 1.8 - mid
print vsg
print @m.xm.msky130_fd_pr__pfet_01v8[vdsat]
print @m.xm.msky130_fd_pr__pfet_01v8[gds]
print @m.xm.msky130_fd_pr__pfet_01v8[gm]
.endc
.end
