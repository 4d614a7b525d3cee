flyback of the whole macro from a slow rise of vs to the trip

.include board.spice
.include ../circuits/harvester.spice
.param v_start={vdd}
.param step_cap=5u
.csparam step_cap={step_cap}

* node and reservoir
ccres cres 0 10n
ccs vs 0 110p
xl lx cres 0 inductor
vam_vdd cres vdd 0
vam_vres cres vres 0
xdut vdd vres vs lx cv1 cv2 0 harvester

* transducer at rest, so the pump is idle
ccv1 cv1 0 5.39p
ccv2 cv2 0 5.39p

* vs rests at 1.5 vres for 2.5 ms, then rises at 100 v/s from a source behind 10 megohm and reaches the trip about
* 6.5 ms after the start; it rises on past the recovery trip (1.72 vres at 3.0 v by 9.1 ms), so that a macro deaf to
* its on-event still closes within the run
vramp ramp 0 pwl(0 {1.5*vdd} 2.5m {1.5*vdd} 11.5m {1.5*vdd+0.9})
rramp ramp vs 10meg

xhold xdut.xon.set_b xdut.on xdut.high xdut.dmp_fb 0 step_hold

* run end, 1.5 ms after the closing, past the on_detector's reconnection (0.95 ms at most after the closing at slow)
* and before vs, still rising, approaches a second trip
xend xdut.sw_fb timer 0 run_end closings=1 delay=1.5m

* lx starts at vres, where the inductor holds it
.ic v(cres)={vdd} v(lx)={vdd} v(vs)={1.5*vdd} v(cv1)={vdd} v(cv2)={vdd}

* The run starts from the operating point with the supply up, so the detectors work at the settled bias of the
* reference, as in every flyback after the first few hundred milliseconds; the power-up itself runs in the startup
* and lost_event benches. The reference's settle node is held low through the operating point, so ok is low and
* the sequencer holds its power-up state there, and ok rises about 0.1 ms into the run. The divider top plates of
* the on_detector and the recovery start discharged, as at power-up, so that their mid nodes divide from 0 V.
.ic v(xdut.xiref.settle)=0 v(xdut.xon.vs_top)=0 v(xdut.xon.vdd_top)=0 v(xdut.xrec.vs_top)=0 v(xdut.xrec.vdd_top)=0

.control
save v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb) v(xdut.ok) v(timer)
save v(xdut.sw_in) v(xdut.damp) v(xdut.ls_on) v(xdut.rst_on) v(xdut.conn_b) v(xdut.xseq.fly)
save v(xdut.xseq.tmo) v(xdut.off) v(xdut.xseq.open) v(xdut.xseq.arm) v(xdut.on)
save @m.xdut.xswitch.xsw1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xswitch.xdmp.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xswitch.xlow1.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xon.xmps1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xon.xmts3.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xon.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xon.xmtr2.msky130_fd_pr__nfet_g5v0d10v5[id]
stop when v(timer) > 1
tran $&step_cap 12m
wrdata flyback.txt v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb) v(xdut.ok) v(xdut.sw_in) v(xdut.damp)
+ v(xdut.ls_on) v(xdut.rst_on) v(xdut.conn_b) v(xdut.xseq.fly) v(xdut.xseq.tmo) v(xdut.off)
+ @m.xdut.xswitch.xsw1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xswitch.xdmp.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xswitch.xlow1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xon.xmps1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xon.xmts3.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xon.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xon.xmtr2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ v(xdut.xseq.arm) v(xdut.on)
.endc
.end
