start-up of the whole macro from vres = vs = vdd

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

* lx starts at vres, where the inductor holds it
.ic v(cres)={vdd} v(lx)={vdd} v(vs)={vdd} v(cv1)={vdd} v(cv2)={vdd}

.control
save v(vs) v(cres) v(xdut.sw_fb) v(xdut.ok)
tran 5u 25m uic
wrdata startup.txt v(vs) v(cres) v(xdut.sw_fb) v(xdut.ok)
.endc
.end
