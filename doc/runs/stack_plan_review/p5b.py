from run import *
from concurrent.futures import ThreadPoolExecutor
def body(wd,lp,mode):
    loads=''.join(f"Xlp{i} op nd 0 0 sky130_fd_pr__nfet_01v8 w={wd} l=0.5\nXln{i} on nd 0 0 sky130_fd_pr__nfet_01v8 w={wd} l=0.5\n" for i in range(5))
    b=f'''
Vocm vocm 0 dc 0.55 pwl(0 0.55 20n 0.55 20.1n 0.60)
Iup vdd op 70u
Iun vdd on 70u
Cop op 0 0.5p
Con on 0 0.5p
Rd op on 5k
R1 op sn 218k
C1 op sn 206f
R2 on sn 218k
C2 on sn 206f
It vdd tail 20u
Xpa dx ga tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l={lp}
Xpb nd vocm tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l={lp}
Xdx dx dx 0 0 sky130_fd_pr__nfet_01v8 w={wd} l=0.5
Xd nd nd 0 0 sky130_fd_pr__nfet_01v8 w={wd} l=0.5
{loads}
Xsp1 op vs 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
Xsp2 op vs 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
Xsn1 on vs 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
Xsn2 on vs 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
* slow path: ideal integrator 10uS into 1pF
Gs 0 vs sn vocm 10u
Cs vs 0 1p
Rs vs 0 1G
'''
    if mode=='loop': b+='Lb sn ga 1k\nCb ga inj 1\nVinj inj 0 dc 0 ac 1\n'
    else: b+='Vga ga sn 0\n'
    return b
def job(wd,lp,c):
    ctrl='op\nprint v(op) v(on) v(nd) v(vs) v(tail) @m.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xpb.msky130_fd_pr__pfet_01v8_lvt[id]\nac dec 40 1e5 5e9\nlet t=-v(sn)/v(ga)\nlet mg=abs(t)\nlet ph=180/pi*cph(t)\nmeas ac fc when mg=1 fall=LAST\nmeas ac phc find ph when mg=1 fall=LAST\n'
    v1,o=run(body(wd,lp,'loop'),c,f'p5loop_{wd}_{lp}',ctrl)
    ctrl2='tran 5p 60n\nlet cm=(v(op)+v(on))/2\nmeas tran c0 avg cm from=15n to=20n\nmeas tran cmax max cm from=20n to=60n\nmeas tran cend avg cm from=55n to=60n\n'
    v2,o2=run(body(wd,lp,'tran'),c,f'p5tran_{wd}_{lp}',ctrl2)
    return v1,v2
cases=[(1.6,0.35),(3.2,0.7)]
cs=['tt27','ff-40','ss125','fs125']
jobs=[(w,l,c) for c in cs for (w,l) in cases]
with ThreadPoolExecutor(2) as ex: res=list(ex.map(lambda j: job(*j),jobs))
for (w,l,c),(v1,v2) in zip(jobs,res):
    c0,cm,ce=v2.get('c0',0),v2.get('cmax',0),v2.get('cend',0)
    os=(cm-ce)/(ce-c0)*100 if ce!=c0 else float('nan')
    print(f"{c:6s} diode/loads {w}/0.5 pair 16/{l}: op={v1.get('v(op)',0):.3f} nd={v1.get('v(nd)',0):.3f} tail={v1.get('v(tail)',0):.3f} VSD-vdsat={v1.get('v(tail)',0)-v1.get('v(nd)',0)-abs(v1.get('@m.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]',0)):+.3f} fc={v1.get('fc',0)/1e6:.0f}MHz PM={180+v1.get('phc',float('nan')):.1f} step {c0:.4f}->{ce:.4f} max {cm:.4f} overshoot={os:.1f}%")
