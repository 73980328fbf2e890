* converter netlist for the nodeset test: top-level nets, two parts with nets of their own, and code logic
.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN
xbias_mirror bias_mirror bias_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xbias_r12a bias_r12_mid VSS VSS sky130_fd_pr__res_high_po_2p85 l=7.51
xbias_tail bias_tail bias_vbp bias_top VDD sky130_fd_pr__pfet_01v8 w=4 l=1
xbias_top bias_top IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
xbias_v12 bias_v12 bias_vpr bias_r12_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1
xfold2 f2 bias_vpr VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1
xota1_in ota1_out x1 ota1_tail VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7
xrdeg_a x1 rdeg_n1 VSS sky130_fd_pr__res_high_po_2p85 l=7.51
* a joint that the extraction names after its place, which moves with the layout
xrdeg_c x2 net_1_845_153_42 VSS sky130_fd_pr__res_high_po_2p85 l=7.51
xrdeg_b rdeg_n1 x2 VSS sky130_fd_pr__res_high_po_2p85 l=7.51
xtrim1 trim1_tap bias_vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.7
xsinks x1 x2 bias_v12 VSS s2d_sinks
xcmfb OUTP OUTN VOCM VSS s2d_cmfb
xdrivers T0 T4 drv_d1_0 drv_d1_0_n VDD VSS s2d_drivers
.ends s2d

.subckt s2d_sinks X1 X2 V12 VSS
xsink X1 boost1_out s1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
xr12_0 s1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=7.51
xboost boost1_out V12 boost1_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2
.ends s2d_sinks

.subckt s2d_cmfb OUTP OUTN VOCM VSS
xr1 OUTP sense VSS sky130_fd_pr__res_high_po_0p35 l=71.845
xr2 OUTN sense VSS sky130_fd_pr__res_high_po_0p35 l=71.845
xfast fast fast VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
xslow slow sense fast VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
.ends s2d_cmfb

.subckt s2d_drivers T0 T4 D1_0 D1_0_N VDD VSS
xa mid T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb D1_0 T4 mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc D1_0_N D1_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends s2d_drivers
