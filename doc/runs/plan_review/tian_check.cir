* Check of a Tian/Middlebrook probe on a loop broken at a bilateral node x
* loop: node in -> VCCS (gm 2 mS) -> node a (Rout 20k || 0.3p) -> probe -> node b (RL 10k || 1p)
*       b -> Rf 5k -> in ; in -> Rg 5k || 0.2p to gnd ; negative feedback via inverting VCCS
G1 0 a in 0 2m
Ro a 0 20k
Co a 0 0.3p
* second pole: b drives in through Rf and Cin
Rl b 0 10k
Cl b 0 1p
Rf b in 5k
Rg in 0 5k
Cg in 0 0.2p
* Tian probe: series voltage source and shunt current source, both 0 at DC
Vi b a dc 0 ac 0
Ii 0 b dc 0 ac 0
.control
set num_threads=1
* run 1: voltage injection
alter Vi acmag=1
alter Ii acmag=0
ac dec 10 1e5 1e10
let va1=v(a)
let vb1=v(b)
let iv1=i(Vi)
* run 2: current injection
alter Vi acmag=0
alter Ii acmag=1
ac dec 10 1e5 1e10
let va2=v(a)
let vb2=v(b)
let iv2=i(Vi)
* Middlebrook single injections, combined
let tv=-ac1.va1/ac1.vb1
* current into the load side = injected current minus i(Vi) (i(Vi) flows b->a in the source)
let tiv=iv2/(1-iv2)
let t=(tv*tiv-1)/(tv+tiv+2)
let tdb=db(t)
let tph=180/pi*cph(t)
print tdb[0] tph[0] tdb[40] tph[40] tdb[50] tph[50] tdb[55] tph[55]
.endc
.end
