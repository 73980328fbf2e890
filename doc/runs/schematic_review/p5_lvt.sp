p5: fix check, follower OTA input device at 5 uA with gate at 0.62 V, slow and cold 1.62 V -40 C: pfet_01v8 8/0.18 against pfet_01v8_lvt
.include slow_cold.sp
Vog og 0 0.62
Va sa 0 1.2
Vb sb 0 1.2
Vc sc 0 1.2
Xa 0 og sa sa sky130_fd_pr__pfet_01v8 w=8 l=0.18
Xb 0 og sb sb sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
Xc 0 og sc sc sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
.control
set noaskquit
dc va 0.6 1.62 0.001
meas dc vt_std when i(va)=-5u
dc vb 0.6 1.62 0.001
meas dc vt_lvt8 when i(vb)=-5u
dc vc 0.6 1.62 0.001
meas dc vt_lvt16 when i(vc)=-5u
.endc
.end
