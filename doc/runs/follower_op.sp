* follower nfet 40 um at 150 uA, body tied to source, slow_hot, source at X1 = 0.62 V, drain at 1.0 V
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp 125
vd d 0 1.0
vs s 0 0.62
vg g 0 1.3
xm d g s s sky130_fd_pr__nfet_01v8 w=40 l=1
.control
set num_threads=1
let lo = 0.7
let hi = 2.0
let k = 0
while k < 40
  let mid = (lo + hi) / 2
  alter vg dc = mid
  op
  if abs(i(vd)) < 150e-6
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let vgs = mid - 0.62
print vgs
print @m.xm.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
