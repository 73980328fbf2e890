p1b: res_xhigh_po_2p85 l=1.33 and l=7.5 resistance against voltage across the unit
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
Vx b 0 dc 0.1
Xx b 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=1.33
Vy c 0 dc 0.1
Xy c 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=20
.control
set noaskquit
dc vx 0.01 60 0.01 
let rxx = v(b)/(-i(vx))
meas dc rx20 find rxx at=20
meas dc rx40 find rxx at=40
meas dc vzero when rxx=0
meas dc vmin_i when i(vx)=0 cross=1
dc vy 0.01 60 0.01
let ryy = v(c)/(-i(vy))
meas dc ry1 find ryy at=1
meas dc ry10 find ryy at=10
meas dc vzero2 when ryy=0
* reverse: terminal r1 side: apply negative to a terminal vs sub
.endc
.end
