* s2d stand-in of two controlled sources with fixed gains
* gminus is written REF IN, so a positive s2d_gminus is the converter's own sense
.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN
gplus OUTP VSS IN REF {s2d_gplus}
gminus OUTN VSS REF IN {s2d_gminus}
rbias IBIAS VSS 50k
.ends s2d
