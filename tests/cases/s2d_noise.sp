* s2d stand-in of a noiseless gm, set by the gm code, and noisy resistors across the outputs
.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN

* gm code and its fraction of the full gm
bcode code VSS v = 32*u(v(G5,VSS)-v(VDD,VSS)/2) + 16*u(v(G4,VSS)-v(VDD,VSS)/2) + 8*u(v(G3,VSS)-v(VDD,VSS)/2)
+ + 4*u(v(G2,VSS)-v(VDD,VSS)/2) + 2*u(v(G1,VSS)-v(VDD,VSS)/2) + u(v(G0,VSS)-v(VDD,VSS)/2)
bfraction fraction VSS v = (2*v(code) - 63) / 63

* Differential output current, and controlled-source conductances to VOCM that add no noise. Every noise
* current enters the same output port as the signal current, so the input-referred noise does not depend
* on the loads.
bgm OUTN OUTP i = s2d_gm*v(fraction)*v(IN,REF)
gplus OUTP VOCM OUTP VOCM 1m
gminus OUTN VOCM OUTN VOCM 1m

* flat noise, and noise through a series C that rises with frequency
rflat OUTP OUTN {s2d_flat}
rrising OUTP rising {s2d_rising}
crising rising OUTN {s2d_crising}

* the same rising noise from a loop of its own, copied into the outputs without loading them
rcopied copied VSS {s2d_copied}
ccopied copied sense {s2d_ccopied}
vsense sense VSS 0
fcopy OUTN OUTP vsense 1

rbias IBIAS VSS 50k
.ends s2d
