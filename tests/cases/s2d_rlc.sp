* s2d stand-in whose differential and common-mode outputs follow IN and VOCM through series RLC stages
.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN
.param inductance=1u capacitance={1/(inductance*(6.283185307179586*s2d_natural)**2)} critical={2*sqrt(inductance/capacitance)}

* differential stage, whose damping moves with IN from the falling value at or below REF - 0.1 V to the rising
* value at or above REF + 0.1 V
ediff drive VSS IN REF {s2d_gain}
bdiff drive dmid i = v(drive,dmid) / (critical * (s2d_zeta_fall + (s2d_zeta_rise - s2d_zeta_fall) * min(max((v(IN,REF) + 0.1)/0.2, 0), 1)))
ldiff dmid dout {inductance}
cdiff dout VSS {capacitance}

* common-mode stage, whose damping moves with VOCM from the falling value at 0.55 V to the rising value at 0.6 V
ecm cmdrive VSS VOCM VSS 1
bcm cmdrive cmmid i = v(cmdrive,cmmid) / (critical * (s2d_zeta_cm_fall + (s2d_zeta_cm_rise - s2d_zeta_cm_fall) * min(max((v(VOCM,VSS) - 0.55)/0.05, 0), 1)))
lcm cmmid cmout {inductance}
ccm cmout VSS {capacitance}


* A kick against each IN edge (s2d_kick of a 10 ns high-pass of IN), and a 20 MHz ring of s2d_ring volts
* on the common mode that never dies away
ckick IN kick 10p
rkick kick VSS 1k
vring ring VSS sin(0 {s2d_ring} 20meg)

* outputs
bplus OUTP VSS v = v(cmout) + v(ring) + (v(dout) - s2d_kick * v(kick))/2
bminus OUTN VSS v = v(cmout) + v(ring) - (v(dout) - s2d_kick * v(kick))/2
rbias IBIAS VSS 50k
.ends s2d
