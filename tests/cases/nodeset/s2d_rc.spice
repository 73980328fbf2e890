* converter netlist for the nodeset test, extracted with wire resistance: the nodes of the devices are pieces
* NET__* of their nets, joined to NET by wire resistors, and the code inputs and rails are split too
.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN
xbias_mirror bias_mirror__label1xt0 bias_mirror__label1xt1 VSS__label21xt3 VSS__label21xt4 sky130_fd_pr__nfet_01v8 w=2 l=2
xbias_r12a bias_r12_mid VSS__label21xt5 VSS__label21xt6 sky130_fd_pr__res_high_po_2p85 l=7.51
xbias_tail bias_tail__label2xt0 bias_vbp__label9xt12 bias_top__a_18001_2633t1 VDD__label20xt34 sky130_fd_pr__pfet_01v8 w=4 l=1
xbias_top bias_top IBIAS__label3xt0 VDD__label20xt35 VDD sky130_fd_pr__pfet_01v8 w=4 l=1
xbias_v12 bias_v12__label8xt6 bias_vpr bias_r12_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1
xfold2 f2__label5xt31 bias_vpr__label10xn2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1
xota1_in ota1_out__label14xt5 x1__label6xt1 ota1_tail VDD__label20xt36 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7
xrdeg_a x1__label6xt2 rdeg_n1 VSS sky130_fd_pr__res_high_po_2p85 l=7.51
* a joint that the extraction names after its place, which moves with the layout
xrdeg_c x2 net_1_845_153_42__a_369_45453t0 VSS sky130_fd_pr__res_high_po_2p85 l=7.51
xrdeg_b rdeg_n1 x2__label7xt0 VSS__label21xt7 sky130_fd_pr__res_high_po_2p85 l=7.51
xtrim1 trim1_tap__a_17631_36332t30 bias_vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.7
xsinks x1__label6xn88 x2 bias_v12 VSS s2d_sinks
xcmfb OUTP__label22xt41 OUTN__label23xt107 VOCM VSS s2d_cmfb
xdrivers T0__label35xt2 T4__label39xt0 drv_d1_0__label28xt8 drv_d1_0_n VDD__label20xt37 VSS s2d_drivers
Rw0 bias_mirror bias_mirror__label1xt0 0.673417
Rw1 bias_mirror bias_mirror__label1xt1 15.873
Rw2 VSS VSS__label21xt3 0.0178625
Rw3 VSS__label21xt3 VSS__label21xt4 2.5
Rw4 VSS VSS__label21xt5 1.25
Rw5 VSS__label21xt5 VSS__label21xt6 9.58367e+14
Rw6 VSS VSS__label21xt7 3.1
Rw7 bias_tail bias_tail__label2xt0 36.1883
Rw8 bias_vbp bias_vbp__label9xt12 98.5841
Rw9 bias_top bias_top__a_18001_2633t1 96.9659
Rw10 VDD VDD__label20xt34 0.9
Rw11 VDD VDD__label20xt35 1.1
Rw12 VDD VDD__label20xt36 0.7
Rw13 VDD VDD__label20xt37 4.2
Rw14 IBIAS IBIAS__label3xt0 12.0
Rw15 bias_v12 bias_v12__label8xt6 55.0
Rw16 f2 f2__label5xt31 4.8205
Rw17 bias_vpr bias_vpr__label10xn2 22.4
Rw18 ota1_out ota1_out__label14xt5 17.0
Rw19 x1 x1__label6xt1 97.2181
Rw20 x1 x1__label6xt2 8.6651
Rw21 x1__label6xt1 x1__label6xn88 450.419
Rw22 net_1_845_153_42 net_1_845_153_42__a_369_45453t0 3.3
Rw23 x2 x2__label7xt0 23.3555
Rw24 trim1_tap trim1_tap__a_17631_36332t30 61.0
Rw25 OUTP OUTP__label22xt41 7.76387
Rw26 OUTN OUTN__label23xt107 10.9081
Rw27 T0 T0__label35xt2 120.0
Rw28 T4 T4__label39xt0 130.0
Rw29 drv_d1_0 drv_d1_0__label28xt8 40.0
C0 x1__label6xt1 VSS 3.2e-15
C1 f2__label5xt31 OUTP__label22xt41 1.1e-15
.ends s2d

.subckt s2d_sinks X1 X2 V12 VSS
xsink X1 boost1_out__label16xt2 s1__label18xt14 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
xr12_0 s1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=7.51
xboost boost1_out V12 boost1_tail__w_17254_19124t8 VSS sky130_fd_pr__nfet_01v8 w=4 l=2
Rw0 boost1_out boost1_out__label16xt2 5.1
Rw1 s1 s1__label18xt14 2.4
Rw2 boost1_tail boost1_tail__w_17254_19124t8 18.0
.ends s2d_sinks

.subckt s2d_cmfb OUTP OUTN VOCM VSS
xr1 OUTP sense VSS sky130_fd_pr__res_high_po_0p35 l=71.845
xr2 OUTN sense VSS sky130_fd_pr__res_high_po_0p35 l=71.845
xfast fast__label71xt0 fast VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
xslow slow sense fast__label71xt1 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
Rw0 fast fast__label71xt0 9.0
Rw1 fast fast__label71xt1 11.0
.ends s2d_cmfb

.subckt s2d_drivers T0 T4 D1_0 D1_0_N VDD VSS
xa mid__label3xt0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb D1_0 T4 mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc D1_0_N D1_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 mid mid__label3xt0 2.0
.ends s2d_drivers
