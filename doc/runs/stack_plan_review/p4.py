from run import *
from concurrent.futures import ThreadPoolExecutor
import sys, math
common='''
Vin in 0 dc {vin} ac 1
Vref ref 0 0.42
* tail 10uA ideal from VDD, pair lvt 24/0.7 well at tail
It vdd tail 10u
X1 d1 in tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7
X2 d2 fb tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7
* second stage: NMOS CS 4/0.5, PMOS load 20uA (8/1 mirrored), Cc 0.2p + Rz 10k
Ibp bp 0 20u
Xbp bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
Xl2 g bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
Xn2 g o1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Rz o1 cz 10k
Cc cz g 0.2p
* follower NMOS 10/0.5, drain at 1.2V, source S: 5k to REF + 40uA sink + 0.2pF
Vdf df 0 1.2
Xf df g s 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
Rs s ref 5k
Is s 0 80u
Cs s 0 0.2p
'''
old='''
* old first stage: NMOS mirror 4/0.5, diode on feedback side
Xm2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xm1 d1 d2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Vo1 d1 o1 0
'''
new='''
* folded first stage: 15uA NMOS sinks, NMOS cascodes 4/0.5 biased fold~0.2V, PMOS mirror 4/0.5 on top
Iref vdd nr 15u
Xr nr nr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xs1 d1 nr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xs2 d2 nr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Icb vdd cg 10u
Xcb cg cg rb 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Rb rb 0 {rb}
Xc1 o1 cg d1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xc2 pd cg d2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xp2 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xp1 o1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
'''
brk='''
Lb s fb 1k
Cb fb inj 1
Vinj inj 0 dc 0 ac 1
'''
clo='Vfb fb s 0\n'
def deck(kind,mode,vin,rb='20k'):
    b=common.replace('{vin}',str(vin))+(old if kind=='old' else new.replace('{rb}',rb))
    if mode=='loop':
        b=b.replace('ac 1\nVref','\nVref')+brk
    else: b+=clo
    return b
def loop(kind,c,vin):
    ctrl='op\nprint v(s) v(g) v(o1) v(d1) v(d2) v(tail) i(vdd)\nac dec 40 1e5 3e9\nlet t=-v(s)/v(fb)\nlet mg=abs(t)\nlet ph=180/pi*cph(t)\nmeas ac fc when mg=1\nmeas ac phc find ph when mg=1\nmeas ac a0 find mg at=1e5\n'
    v,o=run(deck(kind,'loop',vin),c,f'p4{kind}loop{vin}',ctrl)
    return v
def noise(kind,c):
    ctrl='noise v(s) vin dec 20 1k 20meg\nsetplot noise2\nprint inoise_total onoise_total\n'
    v,o=run(deck(kind,'cl',0.42),c,f'p4{kind}noise',ctrl)
    return v
if __name__=='__main__':
    cs=['tt27','ss125','ff-40','ss-40','ff125','fs125','sf125','fs-40','sf-40']
    jobs=[(k,c,vin) for c in cs for k in ['old','new'] for vin in [0.22,0.42,0.62]]
    with ThreadPoolExecutor(2) as ex:
        res=list(ex.map(lambda j: loop(*j),jobs))
    for (k,c,vin),v in zip(jobs,res):
        ph=v.get('phc',float('nan'))
        ph=ph%360
        pm=180-(360-ph) if ph>180 else ph  # normalize below
        print(f"{c:6s} {k} vin={vin} S={v.get('v(s)',0):.3f} g={v.get('v(g)',0):.3f} o1={v.get('v(o1)',0):.3f} d1={v.get('v(d1)',0):.3f} tail={v.get('v(tail)',0):.3f} Idd={-v.get('i(vdd)',0)*1e6:.1f}u A0={v.get('a0',0):.0f} fc={v.get('fc',0)/1e6:.1f}MHz phase={v.get('phc',float('nan')):.1f}")
