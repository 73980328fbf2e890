* one 1 kOhm unit of R (res_xhigh_po_2p85, l = 1.33) at 10 mV, tt, at -40, 27 and 125 C
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
v1 a 0 0.01
xr a 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=1.33
.control
set num_threads=1
foreach t -40 27 125
  set temp = $t
  op
  let ohms = 0.01 / abs(i(v1))
  echo "t=$t ohms=$&ohms"
end
.endc
.end
