p2 trim tap ss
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
.param vocm=0.55
Vdd vdd 0 {vdd}
Vout out 0 {vocm}
Vdump dump 0 0
Irow vdd f dc 63.0u
Xu0 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu1 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu2 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu3 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu4 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu5 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu6 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu7 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu8 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu9 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu10 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu11 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu12 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu13 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu14 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu15 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu16 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu17 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu18 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu19 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu20 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu21 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu22 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu23 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu24 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu25 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu26 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu27 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu28 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu29 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu30 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu31 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu32 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu33 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu34 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu35 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu36 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu37 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu38 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu39 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu40 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu41 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu42 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu43 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu44 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu45 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu46 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu47 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu48 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu49 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu50 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu51 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu52 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu53 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu54 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu55 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu56 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu57 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu58 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu59 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu60 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu61 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xu62 out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Vtap tapd t 0
Xtap tapd 0 f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7
Xho0 out go0 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd0 dump gd0 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo0 go0 0 dc 0
Vgd0 gd0 0 dc 0
Xho1 out go1 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd1 dump gd1 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo1 go1 0 dc 0
Vgd1 gd1 0 dc 0
Xho2 out go2 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd2 dump gd2 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo2 go2 0 dc 0
Vgd2 gd2 0 dc 0
Xho3 out go3 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd3 dump gd3 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo3 go3 0 dc 0
Vgd3 gd3 0 dc 0
Xho4 out go4 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd4 dump gd4 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo4 go4 0 dc 0
Vgd4 gd4 0 dc 0
Xho5 out go5 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd5 dump gd5 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo5 go5 0 dc 0
Vgd5 gd5 0 dc 0
Xho6 out go6 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd6 dump gd6 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo6 go6 0 dc 0
Vgd6 gd6 0 dc 0
Xho7 out go7 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd7 dump gd7 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo7 go7 0 dc 0
Vgd7 gd7 0 dc 0
Xho8 out go8 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd8 dump gd8 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo8 go8 0 dc 0
Vgd8 gd8 0 dc 0
Xho9 out go9 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd9 dump gd9 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo9 go9 0 dc 0
Vgd9 gd9 0 dc 0
Xho10 out go10 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd10 dump gd10 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo10 go10 0 dc 0
Vgd10 gd10 0 dc 0
Xho11 out go11 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd11 dump gd11 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo11 go11 0 dc 0
Vgd11 gd11 0 dc 0
Xho12 out go12 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd12 dump gd12 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo12 go12 0 dc 0
Vgd12 gd12 0 dc 0
Xho13 out go13 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd13 dump gd13 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo13 go13 0 dc 0
Vgd13 gd13 0 dc 0
Xho14 out go14 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd14 dump gd14 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo14 go14 0 dc 0
Vgd14 gd14 0 dc 0
Xho15 out go15 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd15 dump gd15 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo15 go15 0 dc 0
Vgd15 gd15 0 dc 0
Xho16 out go16 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd16 dump gd16 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo16 go16 0 dc 0
Vgd16 gd16 0 dc 0
Xho17 out go17 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd17 dump gd17 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo17 go17 0 dc 0
Vgd17 gd17 0 dc 0
Xho18 out go18 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd18 dump gd18 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo18 go18 0 dc 0
Vgd18 gd18 0 dc 0
Xho19 out go19 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd19 dump gd19 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo19 go19 0 dc 0
Vgd19 gd19 0 dc 0
Xho20 out go20 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd20 dump gd20 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo20 go20 0 dc 0
Vgd20 gd20 0 dc 0
Xho21 out go21 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd21 dump gd21 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo21 go21 0 dc 0
Vgd21 gd21 0 dc 0
Xho22 out go22 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd22 dump gd22 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo22 go22 0 dc 0
Vgd22 gd22 0 dc 0
Xho23 out go23 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd23 dump gd23 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo23 go23 0 dc 0
Vgd23 gd23 0 dc 0
Xho24 out go24 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd24 dump gd24 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo24 go24 0 dc 0
Vgd24 gd24 0 dc 0
Xho25 out go25 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd25 dump gd25 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo25 go25 0 dc 0
Vgd25 gd25 0 dc 0
Xho26 out go26 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd26 dump gd26 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo26 go26 0 dc 0
Vgd26 gd26 0 dc 0
Xho27 out go27 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd27 dump gd27 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo27 go27 0 dc 0
Vgd27 gd27 0 dc 0
Xho28 out go28 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd28 dump gd28 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo28 go28 0 dc 0
Vgd28 gd28 0 dc 0
Xho29 out go29 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhd29 dump gd29 t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vgo29 go29 0 dc 0
Vgd29 gd29 0 dc 0
.control
set noaskquit
set wr_singlescale
option temp=125
alter vgo0 dc = 1.62
alter vgd0 dc = 0
alter vgo1 dc = 1.62
alter vgd1 dc = 0
alter vgo2 dc = 1.62
alter vgd2 dc = 0
alter vgo3 dc = 1.62
alter vgd3 dc = 0
alter vgo4 dc = 1.62
alter vgd4 dc = 0
alter vgo5 dc = 1.62
alter vgd5 dc = 0
alter vgo6 dc = 1.62
alter vgd6 dc = 0
alter vgo7 dc = 1.62
alter vgd7 dc = 0
alter vgo8 dc = 1.62
alter vgd8 dc = 0
alter vgo9 dc = 1.62
alter vgd9 dc = 0
alter vgo10 dc = 1.62
alter vgd10 dc = 0
alter vgo11 dc = 1.62
alter vgd11 dc = 0
alter vgo12 dc = 1.62
alter vgd12 dc = 0
alter vgo13 dc = 1.62
alter vgd13 dc = 0
alter vgo14 dc = 1.62
alter vgd14 dc = 0
alter vgo15 dc = 1.62
alter vgd15 dc = 0
alter vgo16 dc = 1.62
alter vgd16 dc = 0
alter vgo17 dc = 1.62
alter vgd17 dc = 0
alter vgo18 dc = 1.62
alter vgd18 dc = 0
alter vgo19 dc = 1.62
alter vgd19 dc = 0
alter vgo20 dc = 1.62
alter vgd20 dc = 0
alter vgo21 dc = 1.62
alter vgd21 dc = 0
alter vgo22 dc = 1.62
alter vgd22 dc = 0
alter vgo23 dc = 1.62
alter vgd23 dc = 0
alter vgo24 dc = 1.62
alter vgd24 dc = 0
alter vgo25 dc = 1.62
alter vgd25 dc = 0
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=0 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 1.62
alter vgd2 dc = 0
alter vgo3 dc = 1.62
alter vgd3 dc = 0
alter vgo4 dc = 1.62
alter vgd4 dc = 0
alter vgo5 dc = 1.62
alter vgd5 dc = 0
alter vgo6 dc = 1.62
alter vgd6 dc = 0
alter vgo7 dc = 1.62
alter vgd7 dc = 0
alter vgo8 dc = 1.62
alter vgd8 dc = 0
alter vgo9 dc = 1.62
alter vgd9 dc = 0
alter vgo10 dc = 1.62
alter vgd10 dc = 0
alter vgo11 dc = 1.62
alter vgd11 dc = 0
alter vgo12 dc = 1.62
alter vgd12 dc = 0
alter vgo13 dc = 1.62
alter vgd13 dc = 0
alter vgo14 dc = 1.62
alter vgd14 dc = 0
alter vgo15 dc = 1.62
alter vgd15 dc = 0
alter vgo16 dc = 1.62
alter vgd16 dc = 0
alter vgo17 dc = 1.62
alter vgd17 dc = 0
alter vgo18 dc = 1.62
alter vgd18 dc = 0
alter vgo19 dc = 1.62
alter vgd19 dc = 0
alter vgo20 dc = 1.62
alter vgd20 dc = 0
alter vgo21 dc = 1.62
alter vgd21 dc = 0
alter vgo22 dc = 1.62
alter vgd22 dc = 0
alter vgo23 dc = 1.62
alter vgd23 dc = 0
alter vgo24 dc = 1.62
alter vgd24 dc = 0
alter vgo25 dc = 1.62
alter vgd25 dc = 0
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=2 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 1.62
alter vgd4 dc = 0
alter vgo5 dc = 1.62
alter vgd5 dc = 0
alter vgo6 dc = 1.62
alter vgd6 dc = 0
alter vgo7 dc = 1.62
alter vgd7 dc = 0
alter vgo8 dc = 1.62
alter vgd8 dc = 0
alter vgo9 dc = 1.62
alter vgd9 dc = 0
alter vgo10 dc = 1.62
alter vgd10 dc = 0
alter vgo11 dc = 1.62
alter vgd11 dc = 0
alter vgo12 dc = 1.62
alter vgd12 dc = 0
alter vgo13 dc = 1.62
alter vgd13 dc = 0
alter vgo14 dc = 1.62
alter vgd14 dc = 0
alter vgo15 dc = 1.62
alter vgd15 dc = 0
alter vgo16 dc = 1.62
alter vgd16 dc = 0
alter vgo17 dc = 1.62
alter vgd17 dc = 0
alter vgo18 dc = 1.62
alter vgd18 dc = 0
alter vgo19 dc = 1.62
alter vgd19 dc = 0
alter vgo20 dc = 1.62
alter vgd20 dc = 0
alter vgo21 dc = 1.62
alter vgd21 dc = 0
alter vgo22 dc = 1.62
alter vgd22 dc = 0
alter vgo23 dc = 1.62
alter vgd23 dc = 0
alter vgo24 dc = 1.62
alter vgd24 dc = 0
alter vgo25 dc = 1.62
alter vgd25 dc = 0
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=4 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 0
alter vgd4 dc = 1.62
alter vgo5 dc = 0
alter vgd5 dc = 1.62
alter vgo6 dc = 1.62
alter vgd6 dc = 0
alter vgo7 dc = 1.62
alter vgd7 dc = 0
alter vgo8 dc = 1.62
alter vgd8 dc = 0
alter vgo9 dc = 1.62
alter vgd9 dc = 0
alter vgo10 dc = 1.62
alter vgd10 dc = 0
alter vgo11 dc = 1.62
alter vgd11 dc = 0
alter vgo12 dc = 1.62
alter vgd12 dc = 0
alter vgo13 dc = 1.62
alter vgd13 dc = 0
alter vgo14 dc = 1.62
alter vgd14 dc = 0
alter vgo15 dc = 1.62
alter vgd15 dc = 0
alter vgo16 dc = 1.62
alter vgd16 dc = 0
alter vgo17 dc = 1.62
alter vgd17 dc = 0
alter vgo18 dc = 1.62
alter vgd18 dc = 0
alter vgo19 dc = 1.62
alter vgd19 dc = 0
alter vgo20 dc = 1.62
alter vgd20 dc = 0
alter vgo21 dc = 1.62
alter vgd21 dc = 0
alter vgo22 dc = 1.62
alter vgd22 dc = 0
alter vgo23 dc = 1.62
alter vgd23 dc = 0
alter vgo24 dc = 1.62
alter vgd24 dc = 0
alter vgo25 dc = 1.62
alter vgd25 dc = 0
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=6 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 0
alter vgd4 dc = 1.62
alter vgo5 dc = 0
alter vgd5 dc = 1.62
alter vgo6 dc = 0
alter vgd6 dc = 1.62
alter vgo7 dc = 0
alter vgd7 dc = 1.62
alter vgo8 dc = 1.62
alter vgd8 dc = 0
alter vgo9 dc = 1.62
alter vgd9 dc = 0
alter vgo10 dc = 1.62
alter vgd10 dc = 0
alter vgo11 dc = 1.62
alter vgd11 dc = 0
alter vgo12 dc = 1.62
alter vgd12 dc = 0
alter vgo13 dc = 1.62
alter vgd13 dc = 0
alter vgo14 dc = 1.62
alter vgd14 dc = 0
alter vgo15 dc = 1.62
alter vgd15 dc = 0
alter vgo16 dc = 1.62
alter vgd16 dc = 0
alter vgo17 dc = 1.62
alter vgd17 dc = 0
alter vgo18 dc = 1.62
alter vgd18 dc = 0
alter vgo19 dc = 1.62
alter vgd19 dc = 0
alter vgo20 dc = 1.62
alter vgd20 dc = 0
alter vgo21 dc = 1.62
alter vgd21 dc = 0
alter vgo22 dc = 1.62
alter vgd22 dc = 0
alter vgo23 dc = 1.62
alter vgd23 dc = 0
alter vgo24 dc = 1.62
alter vgd24 dc = 0
alter vgo25 dc = 1.62
alter vgd25 dc = 0
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=8 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 0
alter vgd4 dc = 1.62
alter vgo5 dc = 0
alter vgd5 dc = 1.62
alter vgo6 dc = 0
alter vgd6 dc = 1.62
alter vgo7 dc = 0
alter vgd7 dc = 1.62
alter vgo8 dc = 0
alter vgd8 dc = 1.62
alter vgo9 dc = 0
alter vgd9 dc = 1.62
alter vgo10 dc = 1.62
alter vgd10 dc = 0
alter vgo11 dc = 1.62
alter vgd11 dc = 0
alter vgo12 dc = 1.62
alter vgd12 dc = 0
alter vgo13 dc = 1.62
alter vgd13 dc = 0
alter vgo14 dc = 1.62
alter vgd14 dc = 0
alter vgo15 dc = 1.62
alter vgd15 dc = 0
alter vgo16 dc = 1.62
alter vgd16 dc = 0
alter vgo17 dc = 1.62
alter vgd17 dc = 0
alter vgo18 dc = 1.62
alter vgd18 dc = 0
alter vgo19 dc = 1.62
alter vgd19 dc = 0
alter vgo20 dc = 1.62
alter vgd20 dc = 0
alter vgo21 dc = 1.62
alter vgd21 dc = 0
alter vgo22 dc = 1.62
alter vgd22 dc = 0
alter vgo23 dc = 1.62
alter vgd23 dc = 0
alter vgo24 dc = 1.62
alter vgd24 dc = 0
alter vgo25 dc = 1.62
alter vgd25 dc = 0
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=10 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 0
alter vgd4 dc = 1.62
alter vgo5 dc = 0
alter vgd5 dc = 1.62
alter vgo6 dc = 0
alter vgd6 dc = 1.62
alter vgo7 dc = 0
alter vgd7 dc = 1.62
alter vgo8 dc = 0
alter vgd8 dc = 1.62
alter vgo9 dc = 0
alter vgd9 dc = 1.62
alter vgo10 dc = 0
alter vgd10 dc = 1.62
alter vgo11 dc = 0
alter vgd11 dc = 1.62
alter vgo12 dc = 1.62
alter vgd12 dc = 0
alter vgo13 dc = 1.62
alter vgd13 dc = 0
alter vgo14 dc = 1.62
alter vgd14 dc = 0
alter vgo15 dc = 1.62
alter vgd15 dc = 0
alter vgo16 dc = 1.62
alter vgd16 dc = 0
alter vgo17 dc = 1.62
alter vgd17 dc = 0
alter vgo18 dc = 1.62
alter vgd18 dc = 0
alter vgo19 dc = 1.62
alter vgd19 dc = 0
alter vgo20 dc = 1.62
alter vgd20 dc = 0
alter vgo21 dc = 1.62
alter vgd21 dc = 0
alter vgo22 dc = 1.62
alter vgd22 dc = 0
alter vgo23 dc = 1.62
alter vgd23 dc = 0
alter vgo24 dc = 1.62
alter vgd24 dc = 0
alter vgo25 dc = 1.62
alter vgd25 dc = 0
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=12 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 0
alter vgd4 dc = 1.62
alter vgo5 dc = 0
alter vgd5 dc = 1.62
alter vgo6 dc = 0
alter vgd6 dc = 1.62
alter vgo7 dc = 0
alter vgd7 dc = 1.62
alter vgo8 dc = 0
alter vgd8 dc = 1.62
alter vgo9 dc = 0
alter vgd9 dc = 1.62
alter vgo10 dc = 0
alter vgd10 dc = 1.62
alter vgo11 dc = 0
alter vgd11 dc = 1.62
alter vgo12 dc = 0
alter vgd12 dc = 1.62
alter vgo13 dc = 0
alter vgd13 dc = 1.62
alter vgo14 dc = 1.62
alter vgd14 dc = 0
alter vgo15 dc = 1.62
alter vgd15 dc = 0
alter vgo16 dc = 1.62
alter vgd16 dc = 0
alter vgo17 dc = 1.62
alter vgd17 dc = 0
alter vgo18 dc = 1.62
alter vgd18 dc = 0
alter vgo19 dc = 1.62
alter vgd19 dc = 0
alter vgo20 dc = 1.62
alter vgd20 dc = 0
alter vgo21 dc = 1.62
alter vgd21 dc = 0
alter vgo22 dc = 1.62
alter vgd22 dc = 0
alter vgo23 dc = 1.62
alter vgd23 dc = 0
alter vgo24 dc = 1.62
alter vgd24 dc = 0
alter vgo25 dc = 1.62
alter vgd25 dc = 0
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=14 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 0
alter vgd4 dc = 1.62
alter vgo5 dc = 0
alter vgd5 dc = 1.62
alter vgo6 dc = 0
alter vgd6 dc = 1.62
alter vgo7 dc = 0
alter vgd7 dc = 1.62
alter vgo8 dc = 0
alter vgd8 dc = 1.62
alter vgo9 dc = 0
alter vgd9 dc = 1.62
alter vgo10 dc = 0
alter vgd10 dc = 1.62
alter vgo11 dc = 0
alter vgd11 dc = 1.62
alter vgo12 dc = 0
alter vgd12 dc = 1.62
alter vgo13 dc = 0
alter vgd13 dc = 1.62
alter vgo14 dc = 0
alter vgd14 dc = 1.62
alter vgo15 dc = 0
alter vgd15 dc = 1.62
alter vgo16 dc = 1.62
alter vgd16 dc = 0
alter vgo17 dc = 1.62
alter vgd17 dc = 0
alter vgo18 dc = 1.62
alter vgd18 dc = 0
alter vgo19 dc = 1.62
alter vgd19 dc = 0
alter vgo20 dc = 1.62
alter vgd20 dc = 0
alter vgo21 dc = 1.62
alter vgd21 dc = 0
alter vgo22 dc = 1.62
alter vgd22 dc = 0
alter vgo23 dc = 1.62
alter vgd23 dc = 0
alter vgo24 dc = 1.62
alter vgd24 dc = 0
alter vgo25 dc = 1.62
alter vgd25 dc = 0
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=16 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 0
alter vgd4 dc = 1.62
alter vgo5 dc = 0
alter vgd5 dc = 1.62
alter vgo6 dc = 0
alter vgd6 dc = 1.62
alter vgo7 dc = 0
alter vgd7 dc = 1.62
alter vgo8 dc = 0
alter vgd8 dc = 1.62
alter vgo9 dc = 0
alter vgd9 dc = 1.62
alter vgo10 dc = 0
alter vgd10 dc = 1.62
alter vgo11 dc = 0
alter vgd11 dc = 1.62
alter vgo12 dc = 0
alter vgd12 dc = 1.62
alter vgo13 dc = 0
alter vgd13 dc = 1.62
alter vgo14 dc = 0
alter vgd14 dc = 1.62
alter vgo15 dc = 0
alter vgd15 dc = 1.62
alter vgo16 dc = 0
alter vgd16 dc = 1.62
alter vgo17 dc = 0
alter vgd17 dc = 1.62
alter vgo18 dc = 1.62
alter vgd18 dc = 0
alter vgo19 dc = 1.62
alter vgd19 dc = 0
alter vgo20 dc = 1.62
alter vgd20 dc = 0
alter vgo21 dc = 1.62
alter vgd21 dc = 0
alter vgo22 dc = 1.62
alter vgd22 dc = 0
alter vgo23 dc = 1.62
alter vgd23 dc = 0
alter vgo24 dc = 1.62
alter vgd24 dc = 0
alter vgo25 dc = 1.62
alter vgd25 dc = 0
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=18 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 0
alter vgd4 dc = 1.62
alter vgo5 dc = 0
alter vgd5 dc = 1.62
alter vgo6 dc = 0
alter vgd6 dc = 1.62
alter vgo7 dc = 0
alter vgd7 dc = 1.62
alter vgo8 dc = 0
alter vgd8 dc = 1.62
alter vgo9 dc = 0
alter vgd9 dc = 1.62
alter vgo10 dc = 0
alter vgd10 dc = 1.62
alter vgo11 dc = 0
alter vgd11 dc = 1.62
alter vgo12 dc = 0
alter vgd12 dc = 1.62
alter vgo13 dc = 0
alter vgd13 dc = 1.62
alter vgo14 dc = 0
alter vgd14 dc = 1.62
alter vgo15 dc = 0
alter vgd15 dc = 1.62
alter vgo16 dc = 0
alter vgd16 dc = 1.62
alter vgo17 dc = 0
alter vgd17 dc = 1.62
alter vgo18 dc = 0
alter vgd18 dc = 1.62
alter vgo19 dc = 0
alter vgd19 dc = 1.62
alter vgo20 dc = 1.62
alter vgd20 dc = 0
alter vgo21 dc = 1.62
alter vgd21 dc = 0
alter vgo22 dc = 1.62
alter vgd22 dc = 0
alter vgo23 dc = 1.62
alter vgd23 dc = 0
alter vgo24 dc = 1.62
alter vgd24 dc = 0
alter vgo25 dc = 1.62
alter vgd25 dc = 0
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=20 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 0
alter vgd4 dc = 1.62
alter vgo5 dc = 0
alter vgd5 dc = 1.62
alter vgo6 dc = 0
alter vgd6 dc = 1.62
alter vgo7 dc = 0
alter vgd7 dc = 1.62
alter vgo8 dc = 0
alter vgd8 dc = 1.62
alter vgo9 dc = 0
alter vgd9 dc = 1.62
alter vgo10 dc = 0
alter vgd10 dc = 1.62
alter vgo11 dc = 0
alter vgd11 dc = 1.62
alter vgo12 dc = 0
alter vgd12 dc = 1.62
alter vgo13 dc = 0
alter vgd13 dc = 1.62
alter vgo14 dc = 0
alter vgd14 dc = 1.62
alter vgo15 dc = 0
alter vgd15 dc = 1.62
alter vgo16 dc = 0
alter vgd16 dc = 1.62
alter vgo17 dc = 0
alter vgd17 dc = 1.62
alter vgo18 dc = 0
alter vgd18 dc = 1.62
alter vgo19 dc = 0
alter vgd19 dc = 1.62
alter vgo20 dc = 0
alter vgd20 dc = 1.62
alter vgo21 dc = 0
alter vgd21 dc = 1.62
alter vgo22 dc = 1.62
alter vgd22 dc = 0
alter vgo23 dc = 1.62
alter vgd23 dc = 0
alter vgo24 dc = 1.62
alter vgd24 dc = 0
alter vgo25 dc = 1.62
alter vgd25 dc = 0
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=22 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 0
alter vgd4 dc = 1.62
alter vgo5 dc = 0
alter vgd5 dc = 1.62
alter vgo6 dc = 0
alter vgd6 dc = 1.62
alter vgo7 dc = 0
alter vgd7 dc = 1.62
alter vgo8 dc = 0
alter vgd8 dc = 1.62
alter vgo9 dc = 0
alter vgd9 dc = 1.62
alter vgo10 dc = 0
alter vgd10 dc = 1.62
alter vgo11 dc = 0
alter vgd11 dc = 1.62
alter vgo12 dc = 0
alter vgd12 dc = 1.62
alter vgo13 dc = 0
alter vgd13 dc = 1.62
alter vgo14 dc = 0
alter vgd14 dc = 1.62
alter vgo15 dc = 0
alter vgd15 dc = 1.62
alter vgo16 dc = 0
alter vgd16 dc = 1.62
alter vgo17 dc = 0
alter vgd17 dc = 1.62
alter vgo18 dc = 0
alter vgd18 dc = 1.62
alter vgo19 dc = 0
alter vgd19 dc = 1.62
alter vgo20 dc = 0
alter vgd20 dc = 1.62
alter vgo21 dc = 0
alter vgd21 dc = 1.62
alter vgo22 dc = 0
alter vgd22 dc = 1.62
alter vgo23 dc = 0
alter vgd23 dc = 1.62
alter vgo24 dc = 1.62
alter vgd24 dc = 0
alter vgo25 dc = 1.62
alter vgd25 dc = 0
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=24 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 0
alter vgd4 dc = 1.62
alter vgo5 dc = 0
alter vgd5 dc = 1.62
alter vgo6 dc = 0
alter vgd6 dc = 1.62
alter vgo7 dc = 0
alter vgd7 dc = 1.62
alter vgo8 dc = 0
alter vgd8 dc = 1.62
alter vgo9 dc = 0
alter vgd9 dc = 1.62
alter vgo10 dc = 0
alter vgd10 dc = 1.62
alter vgo11 dc = 0
alter vgd11 dc = 1.62
alter vgo12 dc = 0
alter vgd12 dc = 1.62
alter vgo13 dc = 0
alter vgd13 dc = 1.62
alter vgo14 dc = 0
alter vgd14 dc = 1.62
alter vgo15 dc = 0
alter vgd15 dc = 1.62
alter vgo16 dc = 0
alter vgd16 dc = 1.62
alter vgo17 dc = 0
alter vgd17 dc = 1.62
alter vgo18 dc = 0
alter vgd18 dc = 1.62
alter vgo19 dc = 0
alter vgd19 dc = 1.62
alter vgo20 dc = 0
alter vgd20 dc = 1.62
alter vgo21 dc = 0
alter vgd21 dc = 1.62
alter vgo22 dc = 0
alter vgd22 dc = 1.62
alter vgo23 dc = 0
alter vgd23 dc = 1.62
alter vgo24 dc = 0
alter vgd24 dc = 1.62
alter vgo25 dc = 0
alter vgd25 dc = 1.62
alter vgo26 dc = 1.62
alter vgd26 dc = 0
alter vgo27 dc = 1.62
alter vgd27 dc = 0
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=26 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 0
alter vgd4 dc = 1.62
alter vgo5 dc = 0
alter vgd5 dc = 1.62
alter vgo6 dc = 0
alter vgd6 dc = 1.62
alter vgo7 dc = 0
alter vgd7 dc = 1.62
alter vgo8 dc = 0
alter vgd8 dc = 1.62
alter vgo9 dc = 0
alter vgd9 dc = 1.62
alter vgo10 dc = 0
alter vgd10 dc = 1.62
alter vgo11 dc = 0
alter vgd11 dc = 1.62
alter vgo12 dc = 0
alter vgd12 dc = 1.62
alter vgo13 dc = 0
alter vgd13 dc = 1.62
alter vgo14 dc = 0
alter vgd14 dc = 1.62
alter vgo15 dc = 0
alter vgd15 dc = 1.62
alter vgo16 dc = 0
alter vgd16 dc = 1.62
alter vgo17 dc = 0
alter vgd17 dc = 1.62
alter vgo18 dc = 0
alter vgd18 dc = 1.62
alter vgo19 dc = 0
alter vgd19 dc = 1.62
alter vgo20 dc = 0
alter vgd20 dc = 1.62
alter vgo21 dc = 0
alter vgd21 dc = 1.62
alter vgo22 dc = 0
alter vgd22 dc = 1.62
alter vgo23 dc = 0
alter vgd23 dc = 1.62
alter vgo24 dc = 0
alter vgd24 dc = 1.62
alter vgo25 dc = 0
alter vgd25 dc = 1.62
alter vgo26 dc = 0
alter vgd26 dc = 1.62
alter vgo27 dc = 0
alter vgd27 dc = 1.62
alter vgo28 dc = 1.62
alter vgd28 dc = 0
alter vgo29 dc = 1.62
alter vgd29 dc = 0
op
echo RES nout=28 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
alter vgo0 dc = 0
alter vgd0 dc = 1.62
alter vgo1 dc = 0
alter vgd1 dc = 1.62
alter vgo2 dc = 0
alter vgd2 dc = 1.62
alter vgo3 dc = 0
alter vgd3 dc = 1.62
alter vgo4 dc = 0
alter vgd4 dc = 1.62
alter vgo5 dc = 0
alter vgd5 dc = 1.62
alter vgo6 dc = 0
alter vgd6 dc = 1.62
alter vgo7 dc = 0
alter vgd7 dc = 1.62
alter vgo8 dc = 0
alter vgd8 dc = 1.62
alter vgo9 dc = 0
alter vgd9 dc = 1.62
alter vgo10 dc = 0
alter vgd10 dc = 1.62
alter vgo11 dc = 0
alter vgd11 dc = 1.62
alter vgo12 dc = 0
alter vgd12 dc = 1.62
alter vgo13 dc = 0
alter vgd13 dc = 1.62
alter vgo14 dc = 0
alter vgd14 dc = 1.62
alter vgo15 dc = 0
alter vgd15 dc = 1.62
alter vgo16 dc = 0
alter vgd16 dc = 1.62
alter vgo17 dc = 0
alter vgd17 dc = 1.62
alter vgo18 dc = 0
alter vgd18 dc = 1.62
alter vgo19 dc = 0
alter vgd19 dc = 1.62
alter vgo20 dc = 0
alter vgd20 dc = 1.62
alter vgo21 dc = 0
alter vgd21 dc = 1.62
alter vgo22 dc = 0
alter vgd22 dc = 1.62
alter vgo23 dc = 0
alter vgd23 dc = 1.62
alter vgo24 dc = 0
alter vgd24 dc = 1.62
alter vgo25 dc = 0
alter vgd25 dc = 1.62
alter vgo26 dc = 0
alter vgd26 dc = 1.62
alter vgo27 dc = 0
alter vgd27 dc = 1.62
alter vgo28 dc = 0
alter vgd28 dc = 1.62
alter vgo29 dc = 0
alter vgd29 dc = 1.62
op
echo RES nout=30 vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)
.endc
.end