from gen_cmfb import *
PL="sky130_fd_pr__pfet_01v8_lvt"; P="sky130_fd_pr__pfet_01v8"; N="sky130_fd_pr__nfet_01v8"
hdr=open(f"{HEADERS}/tt.sp").read().replace(".param MC_MM_SWITCH=0",".param MC_MM_SWITCH=1")
def pair(tag,w,l,body,itail,vcm,vd,model=PL):
    b = "vdd" if body=="vdd" else f"t{tag}"
    return f"""
I{tag} vdd t{tag} {itail}
X{tag}1 d{tag}1 g{tag}1 t{tag} {b} {model} w={w} l={l}
X{tag}2 d{tag}2 g{tag}2 t{tag} {b} {model} w={w} l={l}
VD{tag}1 d{tag}1 0 {vd}
VD{tag}2 d{tag}2 0 {vd}
VG{tag}1 g{tag}1 0 {vcm}
B{tag}2 g{tag}2 0 V={vcm} - 1e7*(i(vd{tag}1)-i(vd{tag}2))
"""
for seed in range(1,21):
    h=hdr.replace(".option seed=1",f".option seed={seed}")
    open(f"tt_mm_seed{seed}.sp","w").write(h)
    d=f"mismatch stand-ins seed {seed}\n.include tt_mm_seed{seed}.sp\n"+core()
    d+=pair("pa",24,0.7,"vdd","10u",0.42,0.67)     # follower OTA pair
    d+=pair("pc",16,0.35,"vdd","20u",0.55,0.78)    # CMFB fast
    d+=pair("pd",16,1.5,"tail","5u",0.55,0.70)     # CMFB slow
    d+=pair("pe",8,1,"vdd","10u",0.42,0.67)        # bias amp
    d+=pair("pf",8,2,"tail","5u",0.05,0.0,P) if False else ""
    d+=f"""
.control
op
let cmerr = ((v(outp)+v(outn))/2 - 0.55)*1000
let vosA = 1000*(v(gpa2)-0.42)
let vosC = 1000*(v(gpc2)-0.55)
let vosD = 1000*(v(gpd2)-0.55)
let vosE = 1000*(v(gpe2)-0.42)
let fastin = 1000*(v(gsn)-0.55)
let isl = @m.xloutp6.m{N}[id]
let id2 = @m.xd2.m{N}[id]
echo "MC seed={seed} cmerr_mV=$&cmerr vosOTA=$&vosA vosCMFBfast=$&vosC vosCMFBslow=$&vosD vosBias=$&vosE vso=$&v(so) islowload=$&isl id2=$&id2"
.endc
.end
"""
    open(f"mc_seed{seed}.sp","w").write(d)
