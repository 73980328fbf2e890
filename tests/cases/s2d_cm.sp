* s2d stand-in with a known output common mode and supply current
* a positive s2d_gainp lifts OUTP with IN, which is the reverse of the converter's sense
.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN

* unequal output gains move the common mode with the input
bplus sourcep VSS v = v(VOCM,VSS) + s2d_offset + s2d_gainp*v(IN,REF)
bminus sourcen VSS v = v(VOCM,VSS) + s2d_offset - s2d_gainn*v(IN,REF)
rplus sourcep OUTP 1k
rminus sourcen OUTN 1k

bsupply VDD VSS i = s2d_idd + s2d_idd_slope*v(IN,REF) + s2d_idd_curve*v(IN,REF)*v(IN,REF)
rbias IBIAS VSS 50k
.ends s2d
