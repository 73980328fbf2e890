from run import *
from concurrent.futures import ThreadPoolExecutor
body='''
* (a) follower pair half, lvt 24/0.7 at 5uA, well at source, gate at 0.22 and 0.62
I1 vdd s1 5u
X1 0 g1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7
Vg1 g1 0 0.22
I2 vdd s2 5u
X2 0 g2 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7
Vg2 g2 0 0.62
* (b) folded first stage half, cascode gate FIXED at 0.45 V:
* pair current 5uA into fold node, NMOS sink 15uA (mirror from 15uA ref diode), NMOS cascode 4/0.5,
* PMOS diode load 4/0.5 on top (one side of the top mirror)
Iref vdd nr 15u
Xr nr nr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsk f nr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Ipair vdd f 5u
Vcas cg 0 0.45
Xc d cg f 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xp d d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
* (c) same with a tracking cascode bias: diode stack, 10uA into 4/0.5 diode on top of a 2/0.5 at 10uA (gives VGS+~Vdsat)
Ib2 vdd cb 10u
Xb1 cb cb m 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xb2 m m 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
Xsk2 f2 nr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Ipair2 vdd f2 5u
Xc2 d2 cb f2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
* (d) trim half 4/0.5 pfet at 28nA, gate at 0, drain at 0
Ih vdd th 28n
Xh 0 0 th vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Ih3 vdd th3 3n
Xh3 0 0 th3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
* (e) on-level diode candidates: 1uA into 40/1 ; 5uA into 40/0.5
Io1 vdd o1 1u
Xo1 o1 o1 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1
Io2 vdd o2 5u
Xo2 o2 o2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5
'''
def m(x,d='nfet_01v8'): return f"@m.x{x}.msky130_fd_pr__{d}"
ctrl='op\nprint v(s1) v(s2) v(f) v(d) v(f2) v(d2) v(cb) v(th) v(th3) v(o1) v(o2)\n'
ctrl+=f"print {m(1,'pfet_01v8_lvt')}[vdsat] {m(2,'pfet_01v8_lvt')}[vdsat] {m('sk')}[vdsat] {m('sk')}[id] {m('c')}[id] {m('sk2')}[vdsat] {m('c2')}[id] {m('c2')}[vdsat]\n"
cs=list(CORNERS)
with ThreadPoolExecutor(2) as ex:
    res=list(ex.map(lambda c: run(body,c,'p3',ctrl),cs))
print('corner | VS@0.22 VSG VSD-Vdsat(if drain=fold) | VS@0.62 VSG vdsat | fixed0.45: Vfold Isink Icas | tracking: Vcg Vfold Vfold-vdsat Icas | VSGhalf28n 3n | Von 40/1@1u 40/.5@5u')
for c,(v,o) in zip(cs,res):
    if 'v(s1)' not in v: print(c,o[-1500:]); continue
    g=lambda k: v[k]
    vd1=v[m(1,'pfet_01v8_lvt')+'[vdsat]']; vd2=v[m(2,'pfet_01v8_lvt')+'[vdsat]']
    print(f"{c:6s}| {g('v(s1)'):.3f} {g('v(s1)')-0.22:.3f} {g('v(s1)')-g('v(f2)')-abs(vd1):+.3f} (vdsat {abs(vd1):.3f}) | {g('v(s2)'):.3f} {g('v(s2)')-0.62:.3f} {abs(vd2):.3f} | {g('v(f)'):.3f} {v[m('sk')+'[id]']*1e6:.2f}u {v[m('c')+'[id]']*1e6:.2f}u | {g('v(cb)'):.3f} {g('v(f2)'):.3f} {g('v(f2)')-v[m('sk2')+'[vdsat]']:+.3f} {v[m('c2')+'[id]']*1e6:.2f}u | {g('v(th)'):.3f} {g('v(th3)'):.3f} | {g('v(o1)'):.3f} {g('v(o2)'):.3f}")
