p4: capacitance the steering rows and trim halves put on one output, and the trim tap node pole (tt)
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
Xon0 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon1 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon2 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon3 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon4 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon5 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon6 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon7 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon8 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon9 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon10 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon11 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon12 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon13 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon14 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon15 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon16 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon17 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon18 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon19 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon20 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon21 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon22 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon23 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon24 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon25 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon26 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon27 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon28 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon29 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon30 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon31 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon32 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon33 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon34 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon35 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon36 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon37 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon38 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon39 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon40 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon41 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon42 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon43 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon44 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon45 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon46 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon47 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon48 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon49 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon50 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon51 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon52 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon53 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon54 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon55 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon56 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon57 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon58 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon59 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon60 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon61 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xon62 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff0 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff1 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff2 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff3 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff4 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff5 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff6 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff7 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff8 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff9 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff10 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff11 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff12 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff13 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff14 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff15 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff16 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff17 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff18 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff19 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff20 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff21 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff22 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff23 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff24 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff25 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff26 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff27 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff28 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff29 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff30 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff31 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff32 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff33 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff34 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff35 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff36 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff37 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff38 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff39 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff40 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff41 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff42 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff43 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff44 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff45 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff46 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff47 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff48 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff49 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff50 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff51 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff52 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff53 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff54 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff55 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff56 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff57 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff58 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff59 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff60 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff61 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xoff62 out vdd f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xh0 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh1 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh2 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh3 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh4 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh5 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh6 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh7 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh8 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh9 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh10 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh11 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh12 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh13 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh14 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh15 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh16 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh17 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh18 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh19 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh20 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh21 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh22 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh23 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh24 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh25 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh26 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh27 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh28 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xh29 out 0 tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vf2 f2 0 1.147
Vo2 o2 0 0.55
Iin 0 t2 dc 0 ac 1
Xtap t2 0 f2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7
Xa0 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb0 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa1 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb1 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa2 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb2 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa3 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb3 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa4 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb4 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa5 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb5 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa6 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb6 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa7 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb7 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa8 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb8 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa9 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb9 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa10 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb10 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa11 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb11 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa12 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb12 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa13 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb13 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa14 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb14 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa15 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb15 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa16 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb16 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa17 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb17 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa18 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb18 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa19 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb19 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa20 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb20 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa21 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb21 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa22 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb22 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa23 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb23 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa24 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb24 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa25 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb25 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa26 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb26 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa27 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb27 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa28 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb28 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xa29 o2 0 t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb29 0 vdd t2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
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