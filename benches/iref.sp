reference power-up, settling, ok and bursts on vbn

* the settled values are read 290 ms after power-up, because the reference's slowest mode has a time
* constant of about 56 ms at tt and its tail current is still 65 % above the settled value at 30 ms
.param t_end=300m t_burst=290m

* supply step from 0 with a 10 us edge
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 100

xref vdd 0 vbp vbn ok iref

* probe of the tail current that vbn sets, drain at vdd
vprobe probe 0 {vdd}
xprobe probe vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* burst tail as the off_detector switches it, at its source, on for 2 us, from a supply of its own
ven en 0 pwl(0 0 {t_burst} 0 {t_burst+20n} {vdd} {t_burst+2u} {vdd} {t_burst+2.02u} 0)
xtail tail vbn tail_source 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswitch tail_source en 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidle tail en burst_supply burst_supply sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vburst burst_supply 0 {vdd}
xload tail tail burst_supply burst_supply sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sequencer input load on ok
xloadp okb ok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn okb ok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(supply) v(ok) v(vbn) v(vbp) i(vsupply) i(vprobe)
tran 20u 300m 0 20u uic
meas tran vend find v(supply) at=299m
let half = vend/2
meas tran t_ok when v(ok)=$&half rise=1
meas tran i_settled find i(vprobe) at=289.9m
meas tran i_at_ok find i(vprobe) at=t_ok
let before = time lt 289.9e-3
let error = before*(abs(i(vprobe)/i_settled - 1) - 0.05) - (1 - before)*0.05
meas tran t_settle when error=0 fall=last
meas tran i_late avg i(vsupply) from=250m to=289.9m
meas tran vbn_before find v(vbn) at=289.999m
meas tran vbn_low min v(vbn) from=290m to=290.0021m
meas tran vbn_high max v(vbn) from=290m to=290.0021m
meas tran vbn_after find v(vbn) at=290.1m
let iref_start_ms = t_ok*1e3
let iref_settle_ms = t_settle*1e3
let bias_error_pct = 100*(i_at_ok - i_settled)/i_settled
let iref_pa = -i_late*1e12
let tail_ua = -i_settled*1e6
let vbn_burst_mv = 1e3*max(vbn_high - vbn_before, vbn_before - vbn_low)
let vbn_after_mv = 1e3*(vbn_after - vbn_before)
echo "iref_start_ms = $&iref_start_ms"
echo "iref_settle_ms = $&iref_settle_ms"
echo "bias_error_pct = $&bias_error_pct"
echo "iref_pa = $&iref_pa"
echo "tail_ua = $&tail_ua"
echo "vbn_burst_mv = $&vbn_burst_mv"
echo "vbn_after_mv = $&vbn_after_mv"
.endc
.end
