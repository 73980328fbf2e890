* pw2dn junction of one follower well at X = 0.42 V; CORNER_HEADER is a corner header as the sign-off writes it
.include CORNER_HEADER
vdd nd 0 {vdd}
vx1 p1 0 dc 0.42 ac 1
xd1 p1 nd sky130_fd_pr__model__parasitic__diode_pw2dn area=49.146 perim=32.33
vx2 p2 0 dc 0.42 ac 1
xd2 p2 nd sky130_fd_pr__model__parasitic__diode_pw2dn area=33.72 perim=32.33
vx3 p3 0 dc 0.42 ac 1
xd3 p3 nd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=32.33
vx4 p4 0 dc 0.42 ac 1
xd4 p4 nd sky130_fd_pr__model__parasitic__diode_pw2dn area=49.146 perim=1e-6
.control
set num_threads=1
ac lin 1 20meg 20meg
let w = 2 * pi * 20e6
let c_full = -imag(i(vx1)) / w
let c_opt2 = -imag(i(vx2)) / w
let c_perim = -imag(i(vx3)) / w
let c_area = -imag(i(vx4)) / w
let g_full = -real(i(vx1))
print c_full c_opt2 c_perim c_area g_full
.endc
.end
