* s2d stand-in whose output common mode settles to VOCM plus an offset that depends on whether the outputs were held at VDD
.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN

* latch, set while both outputs sit within 0.1 V of a supply above 1.5 V
clatch latch VSS 0.1n
blatch VSS latch i = 1m * u(v(OUTP,VSS) - v(VDD,VSS) + 0.1) * u(v(OUTN,VSS) - v(VDD,VSS) + 0.1) * u(v(VDD,VSS) - 1.5) * (1 - v(latch,VSS))

* drift of the output common mode: a plateau that ends just before the 30 us to 40 us window, then
* straight lines through corners at 31 us and 35 us to the end
vdrift drift VSS pwl(0 0 28u 0 28.1u {s2d_before} 29.7u {s2d_before} 29.9u 0 31u {s2d_first} 35u {s2d_second} 40u {s2d_last})

* Offset in proportion to the supply, and 1 kOhm output resistances that the bench switches can override.
* A follow of 0 leaves the outputs near ground.
bsource source VSS v = s2d_follow*v(VOCM,VSS) + (s2d_offset + (s2d_latched - s2d_offset) * v(latch,VSS)) * v(VDD,VSS)/1.8 + v(drift,VSS)
rplus source OUTP 1k
rminus source OUTN 1k
rbias IBIAS VSS 50k

* loop nodes that the bench compares with the operating point; x1 leaves IN by s2d_wrong volts once
* the latch is set
bx1 x1 VSS v = v(IN,VSS) + s2d_wrong * v(latch,VSS)
rx2 REF x2 1k
rota1 x1 ota1_out 1k
rota2 x2 ota2_out 1k
xsinks VSS s2d_sinks_standin
rvpr VDD bias_vpr 1k
xcmfb VSS s2d_cmfb_standin
.ends s2d

* the boost outputs and the CMFB's gate lines sit inside parts, as in the converter
.subckt s2d_sinks_standin VSS
rboost1 g1 VSS 1k
rboost2 g2 VSS 1k
.ends s2d_sinks_standin

.subckt s2d_cmfb_standin VSS
rfast fast VSS 1k
rslow slow VSS 1k
.ends s2d_cmfb_standin
