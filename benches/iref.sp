iref power-up and levels

* supply step from 0 with a 10 us edge
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 100

xref vdd 0 vbp vbn ok iref

* burst tail device at vbn, drain on its own source
vtail tail 0 {vdd}
xtail tail vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sequencer input load on ok
xloadp okb ok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn okb ok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ic v(vbp)=0 v(vbn)=0 v(ok)=0 v(xref.kick)=0 v(xref.kickb)=0

.control
set num_threads=1
save v(supply) v(ok) v(vbn) v(vbp) v(xref.kick) i(vsupply) i(vtail)
tran 1u 30m 0 20u uic
meas tran vend find v(supply) at=29m
let half = vend/2
meas tran t_ok when v(ok)=$&half rise=1
meas tran i_late avg i(vsupply) from=20m to=30m
meas tran i_tail avg i(vtail) from=20m to=30m
meas tran vbn_late avg v(vbn) from=20m to=30m
meas tran vbn_peak max v(vbn) from=t_ok to=30m
let iref_start_ms = t_ok*1e3
let iref_pa = -i_late*1e12
let tail_ua = -i_tail*1e6
let vbn_v = vbn_late
let vbn_overshoot_mv = (vbn_peak-vbn_late)*1e3
echo "iref_start_ms = $&iref_start_ms"
echo "iref_pa = $&iref_pa"
echo "tail_ua = $&tail_ua"
echo "vbn_v = $&vbn_v"
echo "vbn_overshoot_mv = $&vbn_overshoot_mv"
.endc
.end
