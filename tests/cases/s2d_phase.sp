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

rbias IBIAS VSS 50k
.ends s2d
