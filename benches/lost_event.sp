start-up of the whole macro with its first on-event lost

.include board.spice
.include ../circuits/harvester.spice
.param v_start={vdd}

ccres cres 0 10n
ccs vs 0 110p
xl lx cres 0 inductor
vam_vdd cres vdd 0
vam_vres cres vres 0
xdut vdd vres vs lx cv1 cv2 0 harvester
xt cv1 cv2 0 transducer
xhold xdut.xon.set_b xdut.on xdut.high xdut.dmp_fb 0 step_hold

* the first on-event after power-up is lost: while on is high, the arm latch's output is held low, until the
* recovery has cleared the on_detector once, so the sequencer sees on high while unarmed. Nothing is held and no
* clear is taken in the first millisecond, while the macro powers up.
vhigh hi 0 {vdd}
vblind blind 0 pwl(0 10 1m 10 1.001m 0)
sseen hi seen xdut.xseq.recover blind swseen
cseen seen 0 1p
rseen seen 0 1t
* The hold is a smooth conductance rather than a switch, because a switch acts only on the control of the last
* accepted step and lets an on-event inside one step through.
blost lost 0 v=v(xdut.on)-v(seen)-v(blind)
bhold xdut.xseq.arm 0 i=v(xdut.xseq.arm)*0.5m*(1+tanh(20*(v(lost)-{vdd/2})))
.model swseen sw vt={vdd/2} vh=0.1 ron=1k roff=1t

* lx starts at vres, where the inductor holds it
.ic v(cres)={vdd} v(lx)={vdd} v(vs)={vdd} v(cv1)={vdd} v(cv2)={vdd} v(seen)=0

.control
save v(vs) v(cres) v(xdut.sw_fb) v(xdut.on) v(xdut.xseq.arm) v(xdut.xseq.recover) v(seen)
tran 5u 25m uic
wrdata lost_event.txt v(vs) v(cres) v(xdut.sw_fb) v(xdut.on) v(xdut.xseq.arm) v(xdut.xseq.recover) v(seen)
.endc
.end
