* p-well (X1) to deep n-well (VDD) junction capacitance, corner ss
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult=1.189
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult=1.008
.include $PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor.model.spice
.option temp=125
* well 40 um follower: A=110 um2, P=42 um ; 80 um follower: A=190 um2, P=60 um
Vdn dn 0 dc 1.62
Vx1a xa 0 dc 0.22 ac 1
Vx1b xb 0 dc 0.62 ac 1
Vx2a ya 0 dc 0.22 ac 1
Vx2b yb 0 dc 0.62 ac 1
D1 xa dn sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=110 pj=42
D2 xb dn sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=110 pj=42
D3 ya dn sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=190 pj=60
D4 yb dn sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=190 pj=60
.control
set num_threads=1
op
print i(Vx1a) i(Vx1b)
ac lin 1 20e6 20e6
let w=2*pi*20e6
let c1=-imag(i(Vx1a))/w*1e15
let c2=-imag(i(Vx1b))/w*1e15
let c3=-imag(i(Vx2a))/w*1e15
let c4=-imag(i(Vx2b))/w*1e15
print c1 c2 c3 c4
.endc
.end
