* s2d stand-in of level-1 MOS devices with known saturation margins
.model nmos_standin nmos level=1 vto=0.5 kp=200u
.model pmos_standin pmos level=1 vto=-0.5 kp=100u

.subckt s2d VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN

* sink, VGS 0.9 V and VDS 0.6 V + IN - REF
vsink_gate sink_gate VSS 0.9
bsink_drain sink_drain VSS v = 0.6 + 0.5*v(IN,REF)
mxsink_m1 sink_drain sink_gate VSS VSS nmos_standin w=4u l=1u

* fold source, VSG 1 V and VSD 0.8 V - IN + REF
vfold_gate VDD fold_gate 1.0
bfold_drain fold_drain VSS v = v(VDD,VSS) - 0.8 + 0.5*v(IN,REF)
mxfold_m2 fold_drain fold_gate VDD VDD pmos_standin w=8u l=1u

* code driver in the linear region, never judged; its gate is G0, high at code 63
rdriver VDD driver_out 100k
mxdrv_m3 driver_out G0 VSS VSS nmos_standin w=4u l=1u

* steering unit switched off
mxrow1_m4 VDD VSS VSS VSS nmos_standin w=4u l=1u

rbias IBIAS VSS 50k
.ends s2d
