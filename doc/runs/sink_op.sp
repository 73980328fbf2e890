* Operating point of one s2d sink (W = 32 um, drawn as 8 fingers of 4 um, L = 1 um) at I0 = 100 uA
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
vd d 0 0.2
vg g 0 0.6
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1
.control
* bisect the gate voltage for 100 uA at 0.2 V of drain voltage
let lo = 0.3
let hi = 1.2
let k = 0
while k < 40
  let mid = (lo + hi) / 2
  alter vg dc = mid
  op
  if abs(i(vd)) < 100e-6
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let vgs = mid
print vgs
print @m.xm.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xm.msky130_fd_pr__nfet_01v8[gds]
print @m.xm.msky130_fd_pr__nfet_01v8[gm]
.endc
.end
