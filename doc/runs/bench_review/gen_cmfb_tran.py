from gen_cmfb import *
N="sky130_fd_pr__nfet_01v8"
for c in ["tt","slow_hot","fast_cold","slow_cold","fast_hot_low"]:
    base=core()
    # (a) VOCM step 50 mV, 1 ns edges, judged on 1 us and on 20 us
    a=f"CMFB stand-in, VOCM step, corner {c}\n.include {HEADERS}/{c}.sp\n"+base.replace("VOCM vocm 0 {vocmv}","VOCM vocm 0 pwl(0 0.55 1u 0.55 1.001u 0.60 21u 0.60 21.001u 0.55)")+f"""
.control
tran 0.5n 41u
let cm = (v(outp)+v(outn))/2
meas tran lev0 avg cm from=0.8u to=1u
meas tran lev1 avg cm from=1.9u to=2u
meas tran pk1 max cm from=1u to=2u
meas tran lev20 avg cm from=20.9u to=21u
meas tran pk20 max cm from=1u to=21u
meas tran lev2 avg cm from=21.9u to=22u
meas tran pk2 min cm from=21u to=22u
let os1 = 100*(pk1-lev1)/(lev1-lev0)
let os1b = 100*(pk20-lev20)/(lev20-lev0)
let os2 = 100*(lev2-pk2)/(lev0 - lev2 + 0.05)
let drift = 1000*(lev20-lev1)
echo "STEP {c} up: overshoot_1us=$&os1 % overshoot_vs_20us_level=$&os1b % creep_2us_to_21us_mV=$&drift  down(1us)=$&os2 %"
.endc
.end
"""
    open(f"cmfb_step_{c}.sp","w").write(a)
    # (b) supply ramp (VDD and IBIAS 0 -> in 5 us), then (c) outputs held at VDD through 10 ohm until 10 us
    for mode in ("ramp","hold"):
        b=base.replace("VDD vdd 0 {vdd}","VDD vdd 0 pwl(0 0 5u {vdd})").replace("IREF vbp 0 dc 10u","IREF vbp 0 pwl(0 0 5u 10u)")
        if mode=="hold":
            b+="""SWP vdd outp hctl 0 swm
SWN vdd outn hctl 0 swm
VH hctl 0 pwl(0 1 10u 1 10.01u 0)
.model swm sw vt=0.5 vh=0.01 ron=10 roff=1e12
"""
        d=f"CMFB stand-in, start-up {mode}, corner {c}\n.include {HEADERS}/{c}.sp\n"+b+f"""
.control
tran 2n 40u
let cm = (v(outp)+v(outn))/2
let err = abs(cm-0.55)
meas tran e3040 max err from=30u to=40u
meas tran e1520 max err from=15u to=20u
meas tran cm12 find cm at=12u
meas tran so11 find v(so) at=10.5u
meas tran nn11 find v(nn) at=10.5u
meas tran nnhold find v(nn) at=9u
meas tran sohold find v(so) at=9u
let e1 = e3040*1000
let e2 = e1520*1000
echo "START {c} {mode}: err30_40us_mV=$&e1 err15_20us_mV=$&e2 cm_at_12us=$&cm12 vnn_9us=$&nnhold vso_9us=$&sohold vso_10.5us=$&so11"
.endc
.end
"""
        open(f"cmfb_start_{mode}_{c}.sp","w").write(d)
