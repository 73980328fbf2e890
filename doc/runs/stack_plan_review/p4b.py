from p4 import *
cs=['tt27','ss125','ff-40','ss-40','ff125','fs125','sf125']
jobs=[(k,c,vin) for c in cs for k in ['old','new'] for vin in [0.22,0.62]]
with ThreadPoolExecutor(2) as ex:
    res=list(ex.map(lambda j: loop(*j),jobs))
    nz=list(ex.map(lambda j: noise(*j),[('old','tt27'),('new','tt27'),('old','ss125'),('new','ss125')]))
for (k,c,vin),v in zip(jobs,res):
    print(f"{c:6s} {k} vin={vin} S={v.get('v(s)',0):.3f} g={v.get('v(g)',0):.3f} tail={v.get('v(tail)',0):.3f} Idd={-v.get('i(vdd)',0)*1e6:.1f}u A0={v.get('a0',0):.0f} fc={v.get('fc',0)/1e6:.1f}MHz PM={180+v.get('phc',float('nan')):.1f}")
for j,v in zip([('old','tt27'),('new','tt27'),('old','ss125'),('new','ss125')],nz): print(j, v)
