* The .nodeset lines that benches/nodeset.py writes for op.txt, worked out by hand for the nodeset test.
* The bench's own nets, branch currents, device nodes, the code logic's nets (drv_* and those inside
* xdrivers), the nets named after their place in the layout (net_*) and the nodes inside the kit's
* device models are left out; the nets inside xsinks and xcmfb stay.
.nodeset v(xdut.bias_mirror)=0.761
.nodeset v(xdut.bias_r12_mid)=0.005271
.nodeset v(xdut.bias_tail)=1.172
.nodeset v(xdut.bias_top)=1.8
.nodeset v(xdut.bias_v12)=0.369
.nodeset v(xdut.bias_vbp)=1.045
.nodeset v(xdut.bias_vpr)=0.4059
.nodeset v(xdut.f2)=1.313
.nodeset v(xdut.ota1_out)=0.8
.nodeset v(xdut.ota1_tail)=0.2
.nodeset v(xdut.rdeg_n1)=0
.nodeset v(xdut.trim1_tap)=-0.0025
.nodeset v(xdut.x1)=0.65
.nodeset v(xdut.x2)=0.65
.nodeset v(xdut.xcmfb.fast)=0.55
.nodeset v(xdut.xcmfb.sense)=0.55
.nodeset v(xdut.xcmfb.slow)=0.6123
.nodeset v(xdut.xsinks.boost1_out)=0.9877
.nodeset v(xdut.xsinks.boost1_tail)=1.235e-05
.nodeset v(xdut.xsinks.s1)=0.15
