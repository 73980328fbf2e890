* s2d stand-in whose differential output is a polynomial of IN - REF
.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN

* input as a fraction of the bench's sine amplitude
bx x VSS v = v(IN,REF)
bs s VSS v = v(x) / s2d_amplitude
bsquare sq VSS v = v(s)*v(s)

* Chebyshev polynomials T9 and T10 of s, which turn a full-scale sine into a pure 9th and 10th harmonic
bninth ninth VSS v = v(s)*(9 + v(sq)*(-120 + v(sq)*(432 + v(sq)*(-576 + 256*v(sq)))))
btenth tenth VSS v = -1 + v(sq)*(50 + v(sq)*(-400 + v(sq)*(1120 + v(sq)*(-1280 + 512*v(sq)))))

bdiff diff VSS v = s2d_linear*v(x) + s2d_square*v(x)*v(x) + s2d_cube*v(x)*v(x)*v(x)
+ + s2d_amplitude*(s2d_ninth*v(ninth) + s2d_tenth*v(tenth))
bplus OUTP VSS v = v(VOCM,VSS) + v(diff)/2
bminus OUTN VSS v = v(VOCM,VSS) - v(diff)/2
rbias IBIAS VSS 50k
.ends s2d
