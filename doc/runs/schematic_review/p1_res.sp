p1: res_high_po and res_xhigh_po units, R vs temperature, linearity, xhigh collapse
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.8
* one 1 kOhm res_high_po_2p85 unit, l=7.5
Vh a 0 dc 0.1
Xh a 0 0 sky130_fd_pr__res_high_po_2p85 l=7.5
* one xhigh unit, w=2.85 l=1.33 (the old 1 kOhm unit)
Vx b 0 dc 0.1
Xx b 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=1.33
* 218 kOhm CMFB leg in 0p69
Vl c 0 dc 0.1
Xl c 0 0 sky130_fd_pr__res_high_po_0p69 l=462
.control
set noaskquit
foreach t -40 27 30 125
  option temp=$t
  op
  echo "TEMP $t  Rhigh2p85= $&{-0.1/@vh[i]}"
  let rh = -0.1/i(vh)
  let rx = -0.1/i(vx)
  let rl = -0.1/i(vl)
  print rh rx rl
end
option temp=27
* linearity: sweep 0..5 V across the high_po unit
dc vh 0.01 5 0.01
let r = v(a)/(-i(vh))
meas dc r10m find r at=0.01
meas dc r1 find r at=1
meas dc r5 find r at=5
* xhigh collapse
dc vx 0.01 30 0.01
let rxx = v(b)/(-i(vx))
meas dc rx10m find rxx at=0.01
meas dc rx1 find rxx at=1
meas dc rx4 find rxx at=4
meas dc rx10 find rxx at=10
meas dc vzero when rxx=0
.endc
.end
