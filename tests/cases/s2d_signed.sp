* s2d stand-in with signed output gains of its own at codes 41 and 63
.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN

* 1 V with G4 set, as at code 63, and 0 V at code 41
btop top VSS v = u(v(G4,VSS) - v(VDD,VSS)/2)

* each gain is the slope of the current into its pin against IN
bplus OUTP VSS i = (s2d_gplus_low + (s2d_gplus_high - s2d_gplus_low)*v(top))*v(IN,REF)
bminus OUTN VSS i = (s2d_gminus_low + (s2d_gminus_high - s2d_gminus_low)*v(top))*v(IN,REF)

rbias IBIAS VSS 50k
.ends s2d
