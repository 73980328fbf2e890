* s2d stand-in with linear output currents and a Delta-gm known at every code
.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN

* thermometer, 1 V at 27 C and 10 mV/K
ithermo VSS thermo 1
rthermo thermo VSS 1 tc1=0.01

* gm code, trim code and differential fraction
bcode code VSS v = 32*u(v(G5,VSS)-v(VDD,VSS)/2) + 16*u(v(G4,VSS)-v(VDD,VSS)/2) + 8*u(v(G3,VSS)-v(VDD,VSS)/2)
+ + 4*u(v(G2,VSS)-v(VDD,VSS)/2) + 2*u(v(G1,VSS)-v(VDD,VSS)/2) + u(v(G0,VSS)-v(VDD,VSS)/2)
btrim trim VSS v = (1 - 2*u(v(T4,VSS)-v(VDD,VSS)/2)) * (8*u(v(T3,VSS)-v(VDD,VSS)/2)
+ + 4*u(v(T2,VSS)-v(VDD,VSS)/2) + 2*u(v(T1,VSS)-v(VDD,VSS)/2) + u(v(T0,VSS)-v(VDD,VSS)/2))
bfraction fraction VSS v = (2*v(code) - 63) / 63

* relative gm difference, linear in the trim code
bdelta delta VSS v = s2d_offset + s2d_slope*v(fraction) + s2d_tempco*(v(thermo) - 1)/0.01 + s2d_lsb*v(trim)

* current into each output pin
bplus OUTP VSS i = s2d_gm*v(fraction)*(1 + v(delta)/2)*v(IN,REF) + s2d_cubic*v(IN,REF)*v(IN,REF)*v(IN,REF)
bminus OUTN VSS i = -s2d_gm*v(fraction)*(1 - v(delta)/2)*v(IN,REF) - s2d_cubic*v(IN,REF)*v(IN,REF)*v(IN,REF)

rbias IBIAS VSS 50k
.ends s2d
