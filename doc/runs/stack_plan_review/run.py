import subprocess, re, sys, os
LIB=os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS={ 'tt27':('tt',27,1.8), 'ss125':('ss',125,1.62), 'ff-40':('ff',-40,1.98),
 'ss-40':('ss',-40,1.62), 'ff125':('ff',125,1.62),
 'fs27':('fs',27,1.8),'sf27':('sf',27,1.8),'fs125':('fs',125,1.62),'sf125':('sf',125,1.62),
 'fs-40':('fs',-40,1.98),'sf-40':('sf',-40,1.98)}
def run(body, corner, name, ctrl):
    p,t,v=CORNERS[corner]
    txt=f"* {name} {corner}\n.lib {LIB} {p}\n.temp {t}\n.param vdd={v}\n.option gmin=1e-15 reltol=1e-4\nVdd vdd 0 {{vdd}}\n{body}\n.control\n{ctrl}\n.endc\n.end\n"
    fn=f"{name}_{corner}.sp"
    open(fn,'w').write(txt)
    r=subprocess.run(['taskset','-c','6,7','ngspice','-b',fn],capture_output=True,text=True)
    open(fn[:-3]+'.log','w').write(r.stdout+r.stderr)
    vals={}
    for m in re.finditer(r'^(\S+)\s*=\s*([-+0-9.eE]+)',r.stdout,re.M):
        vals[m.group(1)]=float(m.group(2))
    return vals,r.stdout
