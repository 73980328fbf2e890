* Reference: same loop broken at the VCCS control node (infinite impedance) with the divider load kept
G1 0 a inx 0 2m
Ro a 0 20k
Co a 0 0.3p
Rl a 0 10k
Cl a 0 1p
Rf a in 5k
Rg in 0 5k
Cg in 0 0.2p
Vx inx 0 dc 0 ac 1
.control
set num_threads=1
ac dec 10 1e5 1e10
let t=-v(in)
let tdb=db(t)
let tph=180/pi*cph(t)
print tdb[0] tph[0] tdb[40] tph[40] tdb[50] tph[50] tdb[55] tph[55]
.endc
.end
