* s2d stand-in whose output common mode settles to VOCM plus an offset that depends on whether the outputs were held at VDD
.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN

* latch, set while both outputs sit within 0.1 V of a supply above 1.5 V
clatch latch VSS 0.1n
blatch VSS latch i = 1m * u(v(OUTP,VSS) - v(VDD,VSS) + 0.1) * u(v(OUTN,VSS) - v(VDD,VSS) + 0.1) * u(v(VDD,VSS) - 1.5) * (1 - v(latch,VSS))

* drift of the output common mode: a plateau that ends just before the window from s2d_open to s2d_close,
* then straight lines through corners a tenth and a half of the way through the window to its end (31 us
* and 35 us in the full form's 30 us to 40 us)
.param s2d_first_at = {s2d_open + 0.1 * (s2d_close - s2d_open)} s2d_second_at = {s2d_open + 0.5 * (s2d_close - s2d_open)}
vdrift drift VSS pwl(0 0 {s2d_open - 2u} 0 {s2d_open - 1.9u} {s2d_before} {s2d_open - 0.3u} {s2d_before} {s2d_open - 0.1u} 0
+ {s2d_first_at} {s2d_first} {s2d_second_at} {s2d_second} {s2d_close} {s2d_last})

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
