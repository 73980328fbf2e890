from gen_cmfb import *
for c in ["tt","slow_hot"]:
    b=core().replace("RL outp outn 5k","RL outp outn 1MEG").replace("XCP outp sns sky130_fd_pr__cap_mim_m3_1 w=10 l=10","XCP outp sns sky130_fd_pr__cap_mim_m3_1 w={cbw} l={cbw}").replace("XCN outn sns sky130_fd_pr__cap_mim_m3_1 w=10 l=10","XCN outn sns sky130_fd_pr__cap_mim_m3_1 w={cbw} l={cbw}")
    d=f"CM/DM output impedance at 20 MHz vs bypass size, corner {c}\n.include {HEADERS}/{c}.sp\n.param cbw=10\n"+b+"""
IAP 0 outp dc 0 ac 1
IAN 0 outn dc 0 ac 1
.control
foreach w 10 7 1
 alterparam cbw=$w
 reset
 ac lin 1 20e6 20e6
 let zcm = mag((v(outp)+v(outn))/2)
 alter ian acphase=180
 ac lin 1 20e6 20e6
 let zdm = mag((v(outp)-v(outn))/2)
 let r = zdm
 echo "Z %s cbw=$w um: Zdm_per_output=$&zdm"
 alter ian acphase=0
end
.endc
.end
""".replace("%s",c)
    open(f"zratio_{c}.sp","w").write(d)
