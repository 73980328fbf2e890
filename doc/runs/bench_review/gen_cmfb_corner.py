from gen_cmfb import *
PL="sky130_fd_pr__pfet_01v8_lvt"
for c in ["tt","slow_hot","fast_cold","slow_cold","fast_hot_low"]:
    d=f"CMFB fast+slow path stand-in, corner {c}\n.include {HEADERS}/{c}.sp\n"+core()+f"""
XRT rt1 0 0 {R} l=236
VRT rt1 0 1
.control
op
let rleg = 1/abs(i(vrt))
echo "RLEG {c} $&rleg"
foreach k 5.5 6.05 6.45 8.06 10.5
 alterparam kout=$k
 reset
 op
 let cmerr = ((v(outp)+v(outn))/2 - 0.55)*1000
 let id2 = @m.xd2.m{N}[id]
 let islow = @m.xloutp6.m{N}[id]
 let ifast = @m.xloutp1.m{N}[id]
 let mgfs = (v(tf)-v(d1)) - abs(@m.xfs.m{PL}[vdsat])
 let mgfr = (v(tf)-v(nn)) - abs(@m.xfr.m{PL}[vdsat])
 let vsdtail = v(vdd)-v(tf)
 let dvin = v(gsn)-0.55
 let isrc=@m.xsoutp.msky130_fd_pr__pfet_01v8[id]
 echo "DC {c} kout=$k isrc=$&isrc cmerr_mV=$&cmerr vnn=$&v(nn) vso=$&v(so) id2=$&id2 iload_fast=$&ifast iload_slow=$&islow mg_fs=$&mgfs mg_fr=$&mgfr tailVSD=$&vsdtail vtf=$&v(tf)"
end
alterparam kout=8.06
alterparam cw=10f
reset
alter vti acmag=1
alter iti acmag=0
ac dec 40 1e4 3e9
let vxx = v(sns)/v(gsn)
set p1 = "$curplot"
alter vti acmag=0
alter iti acmag=1
ac dec 40 1e4 3e9
let ivi = i(vti)
let tv = -{{$p1}}.vxx
let ti = -ivi/(1+ivi)
let T = (tv*ti-1)/(tv+ti+2)
let mT = mag(T)
let pT = 180*cph(T)/pi
meas ac fc when mT=1
meas ac pc find pT at=fc
let pm = 180+pc
meas ac t0 find mT at=1e4
echo "LOOP {c} cw=10f fc=$&fc PM=$&pm T(10k)=$&t0"
alterparam cw=30f
reset
alter vti acmag=1
alter iti acmag=0
ac dec 40 1e4 3e9
let vxx = v(sns)/v(gsn)
set p1 = "$curplot"
alter vti acmag=0
alter iti acmag=1
ac dec 40 1e4 3e9
let ivi = i(vti)
let tv = -{{$p1}}.vxx
let ti = -ivi/(1+ivi)
let T = (tv*ti-1)/(tv+ti+2)
let mT = mag(T)
let pT = 180*cph(T)/pi
meas ac fc when mT=1
meas ac pc find pT at=fc
let pm = 180+pc
meas ac t0 find mT at=1e4
echo "LOOP {c} cw=30f fc=$&fc PM=$&pm T(10k)=$&t0"
.endc
.end
"""
    open(f"cmfb_{c}.sp","w").write(d)
