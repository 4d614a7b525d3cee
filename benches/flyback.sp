flyback of the whole macro from a slow rise of vs to the trip

.include board.spice
.include ../circuits/harvester.spice
.param v_start={vdd}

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

* vs reaches the trip at 100 v/s from a source behind 10 megohm, about 4 ms after power-up, once the reference has settled
vramp ramp 0 pwl(0 {1.5*vdd} 6m {1.5*vdd+0.6})
rramp ramp vs 10meg

* lx starts at vres, where the inductor holds it
.ic v(cres)={vdd} v(lx)={vdd} v(vs)={1.5*vdd} v(cv1)={vdd} v(cv2)={vdd}

.control
save v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb)
tran 1u 5.5m uic
wrdata flyback.txt v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb)
.endc
.end
