reference power-up, settling, ok and bursts on vbn

* the settled values are read 3 s after power-up, once every mismatch sample has stopped moving
.param t_read=3 t_burst=3.1 t_end=3.2
.param step_cap=5m
.param rise=10u
.csparam t_read={t_read} t_burst={t_burst} t_end={t_end} step_cap={step_cap}

* supply rise from 0, linear over 10 us unless a run sets rise
vsupply supply 0 pwl(0 0 {rise} {vdd})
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

* wires of the two bias lines, as in the macro
cw_vbp vbp 0 20f
cw_vbn vbn 0 25f

* step held near 2 ns through the burst by a 25 MHz sine gated by a window, as in the offset bench
vwave wave 0 sin(0 1 25meg)
vwindow window 0 pwl(0 0 {t_burst-0.2u} 0 {t_burst-0.19u} 1 {t_burst+2.5u} 1 {t_burst+2.51u} 0)
bgrid grid 0 v = v(wave)*v(window)
cgrid grid 0 1p

* step held near 0.25 ms through the supply rise and as long again after it by a 200 Hz sine gated by a window: a
* linear rise leaves the truncation error nothing to act on, and under the 5 ms cap alone the bench read the lowest
* tail after ok 0.195 uA in place of 0.92 uA after a 1 s rise at tt
vrise_wave rise_wave 0 sin(0 1 200)
vrise_window rise_window 0 pwl(0 1 {2*rise} 1 {2*rise+10u} 0)
brise_grid rise_grid 0 v = v(rise_wave)*v(rise_window)
crise_grid rise_grid 0 1p

.control
set num_threads=1
save v(supply) v(ok) v(vbn) v(vbp) i(vsupply) i(vprobe)
tran 20u $&t_end 0 $&step_cap uic
let t_check = t_read - 1
let t_mean = t_read - 0.5
let t_last = t_read - 1m
let t_kick = t_burst - 1m
let t_after = t_burst + 0.1m
meas tran vend find v(supply) at=$&t_last
let half = vend/2
meas tran t_ok when v(ok)=$&half rise=1
meas tran i_settled find i(vprobe) at=$&t_read
meas tran i_check find i(vprobe) at=$&t_check
meas tran i_at_ok find i(vprobe) at=t_ok
meas tran ok_settled find v(ok) at=$&t_read
meas tran vbn_settled find v(vbn) at=$&t_read
meas tran vbp_settled find v(vbp) at=$&t_read
let before = time lt t_read
let error = before*(abs(i(vprobe)/i_settled - 1) - 0.05) - (1 - before)*0.05
meas tran t_settle when error=0 fall=last
meas tran i_late avg i(vsupply) from=$&t_mean to=$&t_read
meas tran vbn_before find v(vbn) at=$&t_kick
* the burst is read from the vectors, because a time passed as text keeps only seven digits, 1 us at 3 s
let in_burst = (time ge t_burst)*(time le t_burst + 2.1e-6)
let vbn_low = vecmin(v(vbn) + 10*(1 - in_burst))
let vbn_high = vecmax(v(vbn) - 10*(1 - in_burst))
meas tran vbn_after find v(vbn) at=$&t_after
* lowest tail current while ok is high, from its first rise to the reading
let ok_high = (time ge t_ok)*(time le t_read)
let tail_ok_min_ua = 1e6*vecmin(-i(vprobe)*ok_high + (1 - ok_high))
let iref_start_ms = t_ok*1e3
let iref_settle_ms = t_settle*1e3
let bias_error_pct = 100*(i_at_ok - i_settled)/i_settled
let iref_pa = -i_late*1e12
let tail_ua = -i_settled*1e6
let tail_drift_pct = 100*(i_settled - i_check)/i_settled
let ok_v = ok_settled
let vbn_v = vbn_settled
let vbp_v = vbp_settled
let vbn_burst_mv = 1e3*max(vbn_high - vbn_before, vbn_before - vbn_low)
let vbn_after_mv = 1e3*(vbn_after - vbn_before)
echo "iref_start_ms = $&iref_start_ms"
echo "iref_settle_ms = $&iref_settle_ms"
echo "bias_error_pct = $&bias_error_pct"
echo "iref_pa = $&iref_pa"
echo "tail_ua = $&tail_ua"
echo "tail_ok_min_ua = $&tail_ok_min_ua"
echo "tail_drift_pct = $&tail_drift_pct"
echo "ok_v = $&ok_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbn_burst_mv = $&vbn_burst_mv"
echo "vbn_after_mv = $&vbn_after_mv"
.endc
.end
