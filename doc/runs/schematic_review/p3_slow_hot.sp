p3 headroom slow_hot
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 
.temp 125
.param vdd=1.62
Vdd vdd 0 {vdd}
Vfs fs 0 0.62
Vfd fd 0 1.0
Vfg fg 0 1.3
Xf0 fd fg fs fs sky130_fd_pr__nfet_01v8 w=10 l=0.15
Xf1 fd fg fs fs sky130_fd_pr__nfet_01v8 w=10 l=0.15
Xf2 fd fg fs fs sky130_fd_pr__nfet_01v8 w=10 l=0.15
Xf3 fd fg fs fs sky130_fd_pr__nfet_01v8 w=10 l=0.15
Vss ss 0 4.78467e-05
Vsd sd 0 0.22
Vsd2 sd2 0 0.6
Vsg sg 0 0.6
Xs0 sd sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xs1 sd sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xs2 sd sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xs3 sd sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xs4 sd sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xs5 sd sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xs6 sd sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xs7 sd sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xs8 sd sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xs9 sd sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xs10 sd sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xs11 sd sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xt0 sd2 sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xt1 sd2 sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xt2 sd2 sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xt3 sd2 sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xt4 sd2 sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xt5 sd2 sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xt6 sd2 sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xt7 sd2 sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xt8 sd2 sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xt9 sd2 sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xt10 sd2 sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xt11 sd2 sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Vog og 0 0.62
Vos os 0 1.2
Xo 0 og os os sky130_fd_pr__pfet_01v8 w=8 l=0.18
Vcg cg 0 0.55
Vcs cs 0 1.2
Xc 0 cg cs cs sky130_fd_pr__pfet_01v8 w=16 l=0.15
Vqs qs 0 1.2
Xq 0 cg qs qs sky130_fd_pr__pfet_01v8 w=80 l=0.18
Vst st 0 0.67
Irow vdd fn dc 70u
Xu0 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu1 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu2 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu3 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu4 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu5 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu6 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu7 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu8 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu9 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu10 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu11 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu12 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu13 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu14 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu15 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu16 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu17 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu18 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu19 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu20 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu21 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu22 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu23 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu24 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu25 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu26 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu27 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu28 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu29 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu30 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu31 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu32 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu33 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu34 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu35 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu36 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu37 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu38 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu39 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu40 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu41 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu42 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu43 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu44 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu45 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu46 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu47 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu48 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu49 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu50 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu51 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu52 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu53 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu54 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu55 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu56 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu57 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu58 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu59 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu60 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu61 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu62 st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
.control
set noaskquit
dc vfg 0.8 1.62 0.001
meas dc vgf when i(vfd)=-123.3u
let vgsf = vgf - 0.62
print vgf vgsf
dc vsg 0.3 1.2 0.001
meas dc vgs_sink when i(vsd2)=-81u
let rr = i(vsd)/i(vsd2)
meas dc ratio find rr when i(vsd2)=-81u
dc vos 0.6 1.62 0.001
meas dc vtail when i(vos)=-5u
let vsg_ota = vtail - 0.62
print vtail vsg_ota
dc vcs 0.6 1.62 0.001
meas dc vtailc when i(vcs)=-10u
print vtailc
dc vqs 0.6 1.62 0.001
meas dc vtailq when i(vqs)=-2.5u
print vtailq
dc irow 20.7u 105.3u 42.3u
print v(fn)
.endc
.end