* on-event ratio drive and measurement, shared by the ratio decks
* the run starts from the operating point with the supply up, so the detector works at the settled bias of its
* sample; the clear comes 20 us in, in the sequencer's order: switch closed (sw_b, conn_b high), rst_on pulse,
* switch open, sw_b and conn_b low 0.45 us later, clr low after that
.param t_fly=20u
.param vs_before={1.65*vdd} vs_after={vdd} vs_start={1.5*vdd} vs_end={1.7*vdd}
.param t_float=1u
.param t_start={t_fly+3u+(vs_start-vs_after)/1000} t_end={t_start+t_float+(vs_end-vs_start)/100}
.csparam t_stop={t_end+1m} t_fly={t_fly} t_read={t_fly+3u} t_quiet={t_fly+0.2m} t_ramp={t_fly+1m}

* reservoir supply
vsupply supply 0 {vdd}
rsupply supply vdd 10

* vs starts above the trip, so that on is set before the clear, falls to vres in the flyback, then the pump raises it,
* at 1000 V/s up to 1.5 vres, where it rests for t_float, and at 100 V/s through the trip
vstore store 0 pwl(0 {vs_before} {t_fly+0.1u} {vs_before} {t_fly+1.75u} {vs_after}
+ {t_fly+3u} {vs_after} {t_start} {vs_start} {t_start+t_float} {vs_start} {t_end} {vs_end})
rstore store vs 1k

vmeter vdd vdd_det 0
xdet vs vdd_det 0 sw_b conn_b rst_on clr vbp on on_detector

* sequencer outputs, 20 ns edges through 1 kohm
vswb swb_src 0 pwl(0 0 {t_fly+0.1u} 0 {t_fly+0.12u} {vs_before} {t_fly+2.2u} {vs_before} {t_fly+2.22u} 0)
rswb swb_src sw_b 1k
vconn conn_src 0 pwl(0 0 {t_fly+0.1u} 0 {t_fly+0.12u} {vdd} {t_fly+2.2u} {vdd} {t_fly+2.22u} 0)
rconn conn_src conn_b 1k
vrst rst_src 0 pwl(0 0 {t_fly+0.2u} 0 {t_fly+0.22u} {vdd} {t_fly+0.4u} {vdd} {t_fly+0.42u} 0)
rrst rst_src rst_on 1k
vclr clr_src 0 pwl(0 {vdd} {t_fly+2.5u} {vdd} {t_fly+2.52u} 0)
rclr clr_src clr 1k

* stops the run once on has risen after the clear
bstop stop 0 v = time > {t_fly+3u} ? v(on)/{vdd} : 0

* sequencer input on on
xloadp on_b on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn on_b on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vs) v(vdd) v(on) v(ok) i(vmeter) v(vbn) v(stop)
stop when v(stop) > 0.9
tran 1u $&t_stop 0 5u
meas tran vres find v(vdd) at=$&t_fly
let half = vres/2
* read at the crossing itself, because the stop can end the run inside the step in which on rises
meas tran t_on when v(on)=$&half rise=1 from=$&t_read
meas tran vs_on find v(vs) when v(on)=$&half rise=1 from=$&t_read
meas tran vdd_on find v(vdd) when v(on)=$&half rise=1 from=$&t_read
meas tran ok_at_fly find v(ok) at=$&t_fly
meas tran vbn_fly find v(vbn) at=$&t_fly
meas tran vbn_early find v(vbn) at=0
meas tran i_det avg i(vmeter) from=$&t_quiet to=$&t_ramp
let on_ratio = vs_on/vdd_on
let on_detector_pa = i_det*1e12
let vbn_drift_mv = (vbn_fly - vbn_early)*1e3
echo "on_ratio = $&on_ratio"
echo "on_detector_pa = $&on_detector_pa"
echo "vbn_drift_mv = $&vbn_drift_mv"
.endc
