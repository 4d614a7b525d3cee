on-event ratio with one reset and a 100 V/s ramp of vs

.param t_reset=300u t_ramp=500u
.param ramp_time={0.2*vdd/100}

* reservoir supply, vs and the reference
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vstore store 0 pwl(0 0 10u {1.5*vdd} {t_ramp} {1.5*vdd} {t_ramp+ramp_time} {1.7*vdd})
rstore store vs 1k
vmeter vdd vdd_det 0
xref vdd 0 vbp vbn ok iref
xdet vs vdd_det 0 sw_b conn_b rst_on clr vbp on on_detector

* reset sequence, 20 ns edges through 1 kohm
vswb swb_src 0 pwl(0 0 {t_reset} 0 {t_reset+20n} {1.5*vdd} {t_reset+3u} {1.5*vdd} {t_reset+3u+20n} 0)
rswb swb_src sw_b 1k
vconn conn_src 0 pwl(0 0 {t_reset} 0 {t_reset+20n} {vdd} {t_reset+3u} {vdd} {t_reset+3u+20n} 0)
rconn conn_src conn_b 1k
vrst rst_src 0 pwl(0 0 {t_reset+1u} 0 {t_reset+1u+20n} {vdd} {t_reset+1.2u} {vdd} {t_reset+1.2u+20n} 0)
rrst rst_src rst_on 1k
vclr clr_src 0 pwl(0 0 10u {vdd} {t_reset+10u} {vdd} {t_reset+10u+20n} 0)
rclr clr_src clr 1k

* sequencer input on on
xloadp on_b on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn on_b on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* charge left on the mid nodes before the reset
.ic v(xdet.vs_mid)=0.3 v(xdet.vdd_mid)=-0.2

.control
set num_threads=1
save v(vs) v(vdd) v(on) v(ok) i(vmeter) v(xdet.vs_mid) v(xdet.vdd_mid) v(xdet.decide) v(vbp)
tran 0.1u 7m 0 1u uic
meas tran vres find v(vdd) at=400u
let half = vres/2
let vtrip = 1.6*vres
meas tran t_on when v(on)=$&half rise=1
meas tran t_ideal when v(vs)=$&vtrip rise=1
meas tran vs_on find v(vs) at=t_on
meas tran vdd_on find v(vdd) at=t_on
meas tran i_det avg i(vmeter) from=1m to=2m
meas tran on_before max v(on) from=320u to=1m
let on_ratio = vs_on/vdd_on
let on_delay_us = (t_on - t_ideal)*1e6
let on_detector_pa = i_det*1e12
echo "on_ratio = $&on_ratio"
echo "on_delay_us = $&on_delay_us"
echo "on_detector_pa = $&on_detector_pa"
.endc
.end
