p4b: as p4 with drain and source areas of single-finger devices (0.29 um diffusion)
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
Vdd vdd 0 {vdd}
Vf f 0 1.147
Vout out 0 dc 0.55 ac 1
Vt tn 0 0.92
Xon0 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon1 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon2 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon3 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon4 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon5 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon6 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon7 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon8 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon9 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon10 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon11 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon12 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon13 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon14 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon15 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon16 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon17 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon18 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon19 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon20 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon21 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon22 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon23 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon24 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon25 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon26 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon27 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon28 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon29 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon30 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon31 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon32 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon33 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon34 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon35 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon36 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon37 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon38 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon39 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon40 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon41 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon42 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon43 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon44 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon45 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon46 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon47 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon48 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon49 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon50 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon51 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon52 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon53 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon54 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon55 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon56 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon57 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon58 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon59 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon60 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon61 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xon62 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff0 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff1 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff2 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff3 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff4 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff5 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff6 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff7 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff8 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff9 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff10 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff11 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff12 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff13 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff14 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff15 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff16 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff17 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff18 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff19 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff20 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff21 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff22 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff23 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff24 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff25 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff26 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff27 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff28 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff29 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff30 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff31 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff32 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff33 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff34 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff35 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff36 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff37 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff38 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff39 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff40 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff41 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff42 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff43 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff44 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff45 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff46 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff47 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff48 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff49 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff50 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff51 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff52 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff53 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff54 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff55 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff56 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff57 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff58 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff59 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff60 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff61 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xoff62 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xh0 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh1 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh2 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh3 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh4 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh5 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh6 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh7 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh8 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh9 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh10 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh11 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh12 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh13 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh14 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh15 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh16 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh17 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh18 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh19 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh20 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh21 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh22 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh23 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh24 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh25 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh26 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh27 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh28 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xh29 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Vf2 f2 0 1.147
Vo2 o2 0 0.55
Iin 0 t2 dc 0 ac 1
Xtap t2 0 f2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7
Xa0 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb0 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa1 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb1 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa2 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb2 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa3 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb3 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa4 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb4 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa5 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb5 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa6 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb6 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa7 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb7 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa8 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb8 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa9 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb9 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa10 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb10 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa11 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb11 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa12 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb12 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa13 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb13 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa14 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb14 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa15 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb15 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa16 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb16 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa17 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb17 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa18 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb18 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa19 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb19 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa20 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb20 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa21 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb21 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa22 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb22 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa23 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb23 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa24 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb24 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa25 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb25 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa26 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb26 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa27 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb27 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa28 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb28 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xa29 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xb29 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Rb t2 tb 1e12
Ib tb t2 dc 0.41u
.control
set noaskquit
op
print v(t2)
ac lin 1 20meg 20meg
let cout = imag(-i(vout))/(2*pi*20e6)
print cout
ac dec 20 1e4 1e9
let z=abs(v(t2))
meas ac z0 find z at=1e4
let zc = z0/sqrt(2)
meas ac fpole when z=zc
print z0 fpole
.endc
.end