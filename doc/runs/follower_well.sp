* Junction capacitance of one s2d follower's isolated p-well to the deep n-well (49.1 um2, 32.3 um of edge)
* The kit's pw2dn model takes area in um2 and pj in um. The slow figure comes from the ss section with
* .temp 125 and VDD = 1.62 V, the fast one from ff with .temp -40 and VDD = 1.98 V; X stays at 0.42 V.
* The combined library holds the diode as a subcircuit (area and perim), which the phase bench uses; this
* deck reads the ngspice library's model of the same name, which takes area and pj.
.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.temp 27
vdd nd 0 1.8
vx px 0 dc 0.42 ac 1
d1 px nd sky130_fd_pr__model__parasitic__diode_pw2dn area=49.1 pj=32.3
vzero pz 0 dc 1.8 ac 1
d2 pz nd sky130_fd_pr__model__parasitic__diode_pw2dn area=49.1 pj=32.3
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_at_x = -imag(i(vx)) / (2 * pi * 1e6)
let c_zero_bias = -imag(i(vzero)) / (2 * pi * 1e6)
print c_at_x c_zero_bias
.endc
.end
