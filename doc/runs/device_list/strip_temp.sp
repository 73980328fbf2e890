* one 2.85 x 10 um strip of res_xhigh_po and of res_high_po at 10 mV, tt, at -40, 27 and 125 C
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
v1 a 0 0.01
xxhigh a 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=10
v2 b 0 0.01
xhigh b 0 0 sky130_fd_pr__res_high_po_2p85 l=10
.control
set num_threads=1
foreach t -40 27 125
  set temp = $t
  op
  let xhigh_kohm = 0.01 / abs(i(v1)) / 1000
  let high_kohm = 0.01 / abs(i(v2)) / 1000
  echo "t=$t xhigh_kohm=$&xhigh_kohm high_kohm=$&high_kohm"
end
.endc
.end
