* Starting guesses near the converter's tt operating point for every bench (instance xdut). With them Newton
* converges directly at the benches' tight tolerances instead of stepping gmin, which took three times as long.
.nodeset v(xdut.x1)=0.42 v(xdut.x2)=0.42 v(xdut.f1)=1.14 v(xdut.f2)=1.14
.nodeset v(xdut.sink1_s)=0.047 v(xdut.sink2_s)=0.047 v(xdut.bias_v12)=0.047 v(xdut.bias_r12_mid)=0.005
.nodeset v(xdut.bias_top)=0.42 v(xdut.bias_vpr)=0.61 v(xdut.bias_vbp)=0.54
.nodeset v(xdut.ota1_out)=1.07 v(xdut.ota2_out)=1.07 v(xdut.boost1_out)=0.75 v(xdut.boost2_out)=0.75
.nodeset v(xdut.cmfb_fast)=0.78 v(xdut.cmfb_slow)=0.77 v(xdut.cmfb_sense)=0.55
