import os
import sys

# the corner headers as the sign-off writes them
HEADERS = os.environ.get("HEADERS", "headers")
corners=["tt","slow_hot","fast_cold","slow_cold","fast_hot_low"]
P="sky130_fd_pr__pfet_01v8"; PL="sky130_fd_pr__pfet_01v8_lvt"; N="sky130_fd_pr__nfet_01v8"
for c in corners:
    d=f"""headroom stand-in of the lvt input pairs, corner {c}
.include {HEADERS}/{c}.sp
* ASSUMED: VBP from a pfet_01v8 4/1 diode at 10 uA; tails are 4/1 units (1 unit = 10 uA)
* ASSUMED: pair loads are NMOS diodes (nfet 4/1 for the OTA, 1.6/0.5 for the CMFB) standing for the mirror diode / 2nd-stage VGS
.param vin=0.22
VDD vdd 0 {{vdd}}
IREF vbp 0 10u
XREF vbp vbp vdd vdd {P} w=4 l=1
* --- follower OTA, body on VDD (changed plan)
VIN in 0 {{vin}}
XTA ta vbp vdd vdd {P} w=4 l=1
XPA1 da1 in ta vdd {PL} w=24 l=0.7
XPA2 da2 in ta vdd {PL} w=24 l=0.7
XNA1 da1 da1 0 0 {N} w=4 l=1
XNA2 da2 da2 0 0 {N} w=4 l=1
* --- same OTA pair, body on its tail (for comparison)
XTB tb vbp vdd vdd {P} w=4 l=1
XPB1 db1 in tb tb {PL} w=24 l=0.7
XPB2 db2 in tb tb {PL} w=24 l=0.7
XNB1 db1 db1 0 0 {N} w=4 l=1
XNB2 db2 db2 0 0 {N} w=4 l=1
* --- CMFB fast pair 16/0.35 body VDD, 20 uA tail, inputs at VOCM=0.55
VOC ocm 0 0.55
XTC1 tc vbp vdd vdd {P} w=4 l=1
XTC2 tc vbp vdd vdd {P} w=4 l=1
XPC1 dc1 ocm tc vdd {PL} w=16 l=0.35
XPC2 dc2 ocm tc vdd {PL} w=16 l=0.35
XNC1 dc1 dc1 0 0 {N} w=1.6 l=0.5
XNC2 dc2 dc2 0 0 {N} w=1.6 l=0.5
* --- CMFB slow pair 16/1.5 body on tail, tail 2/1 (5 uA)
XTD td vbp vdd vdd {P} w=2 l=1
XPD1 dd1 ocm td td {PL} w=16 l=1.5
XPD2 dd2 ocm td td {PL} w=16 l=1.5
XND1 dd1 dd1 0 0 {N} w=1 l=1
XND2 dd2 dd2 0 0 {N} w=1 l=1
* --- bias amplifier 8/1 body VDD, inputs at REF=0.42, tail 10 uA (assumed)
VRF rf 0 0.42
XTE te vbp vdd vdd {P} w=4 l=1
XPE1 de1 rf te vdd {PL} w=8 l=1
XPE2 de2 rf te vdd {PL} w=8 l=1
XNE1 de1 de1 0 0 {N} w=1 l=1
XNE2 de2 de2 0 0 {N} w=1 l=1
.control
foreach v 0.22 0.42 0.62
 alterparam vin=$v
 reset
 op
 echo "CASE {c} vin=$v"
 let mg_pairA = (v(ta)-v(da1)) - abs(@m.xpa1.m{PL}[vdsat])
 let mg_tailA = (v(vdd)-v(ta)) - abs(@m.xta.m{P}[vdsat])
 let mg_pairB = (v(tb)-v(db1)) - abs(@m.xpb1.m{PL}[vdsat])
 let mg_tailB = (v(vdd)-v(tb)) - abs(@m.xtb.m{P}[vdsat])
 let vdmaxA = v(ta) - abs(@m.xpa1.m{PL}[vdsat])
 let vdmaxB = v(tb) - abs(@m.xpb1.m{PL}[vdsat])
 let vsdtA = v(vdd)-v(ta)
 let vsdtB = v(vdd)-v(tb)
 let vsgA = v(ta)-v(in)
 print vdmaxA vdmaxB vsdtA vsdtB vsgA
 print v(ta) v(da1) @m.xpa1.m{PL}[vth] @m.xpa1.m{PL}[vdsat] @m.xta.m{P}[vdsat] mg_pairA mg_tailA @m.xpa1.m{PL}[id]
 print v(tb) v(db1) @m.xpb1.m{PL}[vth] @m.xpb1.m{PL}[vdsat] @m.xtb.m{P}[vdsat] mg_pairB mg_tailB
 print @m.xpa1.m{PL}[gm] @m.xpa1.m{PL}[gmbs] @m.xpa1.m{PL}[gds]
end
 let mg_pairC = (v(tc)-v(dc1)) - abs(@m.xpc1.m{PL}[vdsat])
 let mg_tailC = (v(vdd)-v(tc)) - abs(@m.xtc1.m{P}[vdsat])
 let mg_pairD = (v(td)-v(dd1)) - abs(@m.xpd1.m{PL}[vdsat])
 let mg_tailD = (v(vdd)-v(td)) - abs(@m.xtd.m{P}[vdsat])
 let mg_pairE = (v(te)-v(de1)) - abs(@m.xpe1.m{PL}[vdsat])
 let mg_tailE = (v(vdd)-v(te)) - abs(@m.xte.m{P}[vdsat])
 echo "CMFB/bias {c}"
 print v(vbp) v(tc) v(dc1) @m.xpc1.m{PL}[vth] mg_pairC mg_tailC @m.xpc1.m{PL}[gm] @m.xpc1.m{PL}[id]
 print v(td) v(dd1) mg_pairD mg_tailD v(te) v(de1) mg_pairE mg_tailE
.endc
.end
"""
    open(f"headroom_{c}.sp","w").write(d)
