# p3: headroom at a corner. args: header, tag, I0 (uA), peak signal (uA), IF (uA), Xhigh (V)
import sys
hdr, tag, i0, ipk, iff, xhi = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4]), float(sys.argv[5]), float(sys.argv[6])
xlo = 0.42 - 0.2
r12 = i0*1e-6*float(sys.argv[7])   # R12 drop
L = [f"p3 headroom {tag}", f".include {hdr}", "Vdd vdd 0 {vdd}"]
# 1 follower: 4 x 10/0.15, body=source at Xhigh, drain at 1.0 V
L += ["Vfs fs 0 %g" % xhi, "Vfd fd 0 1.0", "Vfg fg 0 1.3"]
L += [f"Xf{k} fd fg fs fs sky130_fd_pr__nfet_01v8 w=10 l=0.15" for k in range(4)]
# 2 sink: 12 x 4/0.5, source at R12 drop, drain at Xlow
L += ["Vss ss 0 %g" % r12, "Vsd sd 0 %g" % xlo, "Vsd2 sd2 0 0.6", "Vsg sg 0 0.6"]
L += [f"Xs{k} sd sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5" for k in range(12)]
L += [f"Xt{k} sd2 sg ss 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5" for k in range(12)]
# 3 OTA pmos 8/0.18 body=source, gate at Xhigh, drain 0.2; sweep source
L += ["Vog og 0 %g" % xhi, "Vos os 0 1.2", "Xo 0 og os os sky130_fd_pr__pfet_01v8 w=8 l=0.18"]
# 4 CMFB fast pmos 16/0.15 at 0.55, slow 80/0.18
L += ["Vcg cg 0 0.55", "Vcs cs 0 1.2", "Xc 0 cg cs cs sky130_fd_pr__pfet_01v8 w=16 l=0.15",
      "Vqs qs 0 1.2", "Xq 0 cg qs qs sky130_fd_pr__pfet_01v8 w=80 l=0.18"]
# 5 steering row: 63 x 2/0.5 gate VSS nwell VDD, drains at 0.55+0.12 (test load high side)
L += ["Vst st 0 0.67", "Irow vdd fn dc 70u"]
L += [f"Xu{k} st 0 fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5" for k in range(63)]
L += [".control", "set noaskquit",
 "dc vfg 0.8 1.62 0.001", "meas dc vgf when i(vfd)=%gu" % (-(i0+ipk)),
 "let vgsf = vgf - %g" % xhi, "print vgf vgsf",
 "dc vsg 0.3 1.2 0.001", "meas dc vgs_sink when i(vsd2)=%gu" % (-i0), "alter vsg dc = vgs_sink", "op",
 "let ratio = i(vsd)/i(vsd2)", "print vgs_sink ratio",
 "dc vos 0.6 1.62 0.001", "meas dc vtail when i(vos)=%gu" % (-5.0), "let vsg_ota = vtail - %g" % xhi, "print vtail vsg_ota",
 "dc vcs 0.6 1.62 0.001", "meas dc vtailc when i(vcs)=-10u", "print vtailc",
 "dc vqs 0.6 1.62 0.001", "meas dc vtailq when i(vqs)=-2.5u", "print vtailq",
 "dc irow %gu %gu %gu" % (iff-i0-ipk, iff-i0+ipk, ipk), "print v(fn)",
 ".endc", ".end"]
open(f"p3_{tag}.sp","w").write("\n".join(L))
