from run import *
CORNERS.update({'tt-40':('tt',-40,1.8),'tt125':('tt',125,1.8)})
body='''
Io1 vdd o1 1u
Xo1 o1 o1 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1
* tap 0.42/0.7 at 840nA (30 LSB of 28nA), gate 0, drain 0
It vdd t 840n
Xt 0 0 t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7
* half 4/0.5 at 28nA: id vs VSD (source at tap node held by current, drain at tap-0.1 vs 0)
Ih vdd th 28n
Xh 0 0 th vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
'''
m='@m.xt.msky130_fd_pr__pfet_01v8'
ctrl=f'op\nprint v(o1) v(t) v(th) {m}[gm] {m}[id]\n'
for c in ['tt-40','tt27','tt125','ss125','ff-40']:
    v,o=run(body,c,'p6',ctrl)
    print(c, f"Von(40/1@1u)={v['v(o1)']:.3f} VSGtap@840n={v['v(t)']:.3f} gm/Id={v[m+'[gm]']/abs(v[m+'[id]']):.1f}/V VSGhalf@28n={v['v(th)']:.3f}")
