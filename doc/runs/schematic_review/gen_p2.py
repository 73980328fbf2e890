# p2: trim tap probe. One steering row: 63 on-units (2/0.5 PMOS, nwell VDD, gate VSS) to OUT at VOCM,
# tap 0.42/0.7 (gate VSS, source on the folding node), 30 trim halves (4/0.5 PMOS pairs) to OUT or VSS.
# Row current forced into the folding node. Sweep number of halves to the outputs.
import sys
hdr, irow, tag = sys.argv[1], float(sys.argv[2]), sys.argv[3]
L = [f"p2 trim tap {tag}", f".include {hdr}", ".param vocm=0.55",
     "Vdd vdd 0 {vdd}", "Vout out 0 {vocm}", "Vdump dump 0 0",
     f"Irow vdd f dc {irow}u"]
for k in range(63):
    L.append(f"Xu{k} out 0 f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5")
L.append("Vtap tapd t 0")
L.append("Xtap tapd 0 f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7")
# halves: pair = one device to out, one to dump; gate of the out device = gout_k, of dump device = gdump_k
for k in range(30):
    L.append(f"Xho{k} out go{k} t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5")
    L.append(f"Xhd{k} dump gd{k} t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5")
    L.append(f"Vgo{k} go{k} 0 dc 0")
    L.append(f"Vgd{k} gd{k} 0 dc 0")
L.append(".control\nset noaskquit\nset wr_singlescale\noption temp=TEMPX")
for nout in range(0, 31, 2):
    for k in range(30):
        on_out = k < nout
        L.append(f"alter vgo{k} dc = {0 if on_out else 'vdd_val'}")
        L.append(f"alter vgd{k} dc = {'vdd_val' if on_out else 0}")
    L.append("op")
    L.append(f"echo RES nout={nout} vf=$&v(f) vt=$&v(t) itap=$&i(vtap) idump=$&i(vdump) iout=$&i(vout)")
L.append(".endc\n.end")
s = "\n".join(L)
import re
vdd = float(re.search(r"\.param vdd=([0-9.]+)", open(hdr).read()).group(1))
s = s.replace("vdd_val", str(vdd))
for temp in sys.argv[4:]:
    open(f"p2_{tag}_T{temp}.sp", "w").write(s.replace("TEMPX", temp))
