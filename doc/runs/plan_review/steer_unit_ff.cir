* Steering unit (PMOS, gate at VSS, n-well at VDD) output conductance vs output voltage, corner ff
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice ff
.option temp=-40
Vb b 0 1.98
Vs s 0 1.3
Vo o 0 0.55
X1 o 0 s b sky130_fd_pr__pfet_01v8 w=0.5 l=2
.control
set num_threads=1
dc Vo 0.3 0.85 0.01
let id=-i(Vs)
let go=deriv(i(Vs))
let rn=id/go
let vo=v(o)
print vo[10] id[10] rn[10] vo[20] rn[20] vo[25] id[25] rn[25] vo[30] rn[30] vo[37] rn[37] vo[45] rn[45]
.endc
.end
