* Cost of alterparam+reset against alter of a source, SKY130 tt models loaded once
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.param vg=0.9
Vd d 0 1.8
Vg g 0 {vg}
Vc g2 0 0.9
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5
X2 d g2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5
.control
set num_threads=1
op
rusage time
alter Vc dc=1.0
op
alter Vc dc=1.1
op
rusage time
.endc
.end
