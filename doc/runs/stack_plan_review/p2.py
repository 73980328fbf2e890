from run import *
from concurrent.futures import ThreadPoolExecutor
body='''
* NMOS diodes at 10uA (CMFB fast diode old/new)
I1 vdd n1 10u
X1 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
I2 vdd n2 10u
X2 n2 n2 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=0.5
* cascode candidates at 10uA, diode connected
I3 vdd n3 10u
X3 n3 n3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
I4 vdd n4 10u
X4 n4 n4 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5
I5 vdd n5 10u
X5 n5 n5 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15
* lvt pair device 24/0.7 at 5uA, gate 0, drain 0, well=source
I6 p6 0 5u
Vi6 p6 s6 0
X6 0 0 s6 s6 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7
* same with well at VDD
I7 vdd s7 5u
X7 0 0 s7 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7
* CMFB fast pair half: lvt 16/0.35 and 16/0.7 at 10uA, well=source
I8 vdd s8 10u
X8 0 0 s8 s8 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
I9 vdd s9 10u
X9 0 0 s9 s9 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7
* on-level diode: NMOS sized for ~0.3V at tt: probe 1uA into 20/0.5
I10 vdd n10 1u
X10 n10 n10 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5
'''
def m(x,d='nfet_01v8'): return f"@m.x{x}.msky130_fd_pr__{d}"
ctrl='op\nprint v(n1) v(n2) v(n3) v(n4) v(n5) v(s6) v(s7) v(s8) v(s9) v(n10)\n'
for x,d in [(1,'nfet_01v8'),(2,'nfet_01v8'),(3,'nfet_01v8'),(6,'pfet_01v8_lvt'),(8,'pfet_01v8_lvt'),(9,'pfet_01v8_lvt')]:
    ctrl+=f"print {m(x,d)}[vdsat] {m(x,d)}[gm] {m(x,d)}[cgg] {m(x,d)}[vth]\n"
cs=list(CORNERS)
with ThreadPoolExecutor(2) as ex:
    res=list(ex.map(lambda c: run(body,c,'p2',ctrl),cs))
print('corner  VGSn1.6 VGSn3.2 VGSn4 VGSn40 VGSn100/.15 | VSG24/.7(ws) VSG(wVdd) | VSG16/.35 VSG16/.7 | Von20/.5@1u')
for c,(v,o) in zip(cs,res):
    if 'v(n1)' not in v: print(c,o[-2000:]); continue
    print(f"{c:7s} {v['v(n1)']:.3f} {v['v(n2)']:.3f} {v['v(n3)']:.3f} {v['v(n4)']:.3f} {v['v(n5)']:.3f} | {v['v(s6)']:.3f} {v['v(s7)']:.3f} | {v['v(s8)']:.3f} {v['v(s9)']:.3f} | {v['v(n10)']:.3f}")
for c,(v,o) in zip(cs,res):
    ks=[k for k in v if k.startswith('@')]
    print(c,' '.join(f"{k.split('.')[1]}{k.split('[')[1][:-1]}={v[k]:.3g}" for k in ks))
