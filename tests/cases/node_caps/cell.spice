* a cell with known wiring capacitance, written for the node_caps test
.subckt cell A B VDD VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 A VSS 2e-15
Cw1 A B 3e-15
Cw2 B VDD 1.5f
Cw3 A untied_substrate 500a
Cw4 B VSS 7e-15
.ends cell
