import os
import sys

# the corner headers as the sign-off writes them
HEADERS = os.environ.get("HEADERS", "headers")
P="sky130_fd_pr__pfet_01v8"; PL="sky130_fd_pr__pfet_01v8_lvt"; N="sky130_fd_pr__nfet_01v8"
R="sky130_fd_pr__res_high_po_0p35"; C="sky130_fd_pr__cap_mim_m3_1"
def core(rl=236):
    s=f"""
* ---- ASSUMED stand-in sizes (not given by the plan): VBP diode pfet 4/1 @10uA; tail/fixed/output sources are 4/1 units (10 uA each);
* ---- fast-path D1 and its 1:1 mirror nfet 1.6/0.5 (same as output diode and loads); slow path tail pfet 2/1 (5 uA), its NMOS mirror 1/1.
* ---- output currents come from pfet 4/1 units, {{kout}} units per output (7 units = 70 uA nominal), standing for IF-I0 via the steering row.
.param kout=8.06 cw=20f cbp=3.5f vocmv=0.55
VDD vdd 0 {{vdd}}
IREF vbp 0 dc 10u
XREF vbp vbp vdd vdd {P} w=4 l=1
VOCM vocm 0 {{vocmv}}
* fast path
XTF1 tf vbp vdd vdd {P} w=4 l=1
XTF2 tf vbp vdd vdd {P} w=4 l=1
XFS d1 gsn tf vdd {PL} w=16 l=0.35
XFR nn vocm tf vdd {PL} w=16 l=0.35
XD1 d1 d1 0 0 {N} w=1.6 l=0.5
XM1 nn d1 0 0 {N} w=1.6 l=0.5
XFX nn vbp vdd vdd {P} w=4 l=1
XD2 nn nn 0 0 {N} w=1.6 l=0.5
"""
    for o in ("outp","outn"):
        for i in range(1,6): s+=f"XL{o}{i} {o} nn 0 0 {N} w=1.6 l=0.5\n"
        for i in range(6,8): s+=f"XL{o}{i} {o} so 0 0 {N} w=1.6 l=0.5\n"
        s+=f"XS{o} {o} vbp vdd vdd {P} w={{4*kout}} l=1\n"
        s+=f"CL{o} {o} 0 0.5p\n"
    s+=f"""
* slow path
XTS ts vbp vdd vdd {P} w=2 l=1
XSS ds sn2 ts ts {PL} w=16 l=1.5
XSR so vocm ts ts {PL} w=16 l=1.5
XSD ds ds 0 0 {N} w=1 l=1
XSM so ds 0 0 {N} w=1 l=1
CSO so 0 1p
* sense network: 218k res_high_po 0.35 um legs with 10x10 MIM across; bottom plate (cbp, met3 to substrate) on the sense node side
XRP outp sns 0 {R} l={rl}
XRN outn sns 0 {R} l={rl}
XCP outp sns {C} w=10 l=10
XCN outn sns {C} w=10 l=10
CBP1 sns 0 {{cbp}}
CBP2 sns 0 {{cbp}}
XRS gsn sn2 0 {R} l={rl}
CW gsn 0 {{cw}}
* Tian probe between network node sns (driver side) and gate node gsn (load side)
VTI sns gsn dc 0 ac 0
ITI 0 gsn dc 0 ac 0
* test load
RL outp outn 5k
"""
    return s
if __name__=="__main__":
    pass
