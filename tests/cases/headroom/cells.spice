* netlist of the devices that the headroom logs of this folder dump
.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN
xota1_xm1 ota1_out ota1_in ota1_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
xsink1_xm2 X1 boost1_out sink1_s VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
xfold1_xm3 F1 bias_vpr VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1
* the code driver: gate on a code input, drain on a net that only the logic drives
xdrv_xm4 drv_g0_off G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* steering switches: gate on the driver's output, drain on an output
xrow1_xm5 OUTP drv_g0_off row1_node VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
xrow1_xm6 OUTN drv_g0_off row1_node VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
* the row's current source and the output loads, which the logs leave out
xrow1_xm7 row1_node bias_vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
xloadp_xm8 OUTP cmfb_fast VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
xloadn_xm9 OUTN cmfb_fast VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
.ends s2d
