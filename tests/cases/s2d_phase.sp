* s2d stand-in whose outputs reach IN through a low-pass or high-pass RC of known phase
.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN

* one RC per side; the high-pass is the input less the low-pass
einp inp VSS IN REF 1
rp inp lowp 1k
cp lowp VSS {s2d_taup/1k}
einn inn VSS REF IN 1
rn inn lown 1k
cn lown VSS {s2d_taun/1k}

* each output takes one of the three at a weight of 1, or a weaker copy at a smaller weight
bplus OUTP VSS v = v(VOCM,VSS) + s2d_directp*v(inp) + s2d_lagp*v(lowp) + s2d_leadp*(v(inp) - v(lowp))
bminus OUTN VSS v = v(VOCM,VSS) + s2d_directn*v(inn) + s2d_lagn*v(lown) + s2d_leadn*(v(inn) - v(lown))

* X1 and X2, where the deck hangs the follower wells
rx1 x1 IN 1
rx2 x2 REF 1

rbias IBIAS VSS 50k
.ends s2d

* stand-in of the kit's well diode, which the deck adds on X1 and X2
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn a c area=1 perim=1
c0 a c {area * 1e-15}
.ends
