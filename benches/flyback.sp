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

* vs reaches the trip at 100 v/s from a source behind 10 megohm
vramp ramp 0 pwl(0 {1.6*vdd-0.03} 2m {1.6*vdd+0.17})
rramp ramp vs 10meg

.ic v(cres)={vdd} v(vs)={1.6*vdd-0.03} v(cv1)={vdd} v(cv2)={vdd}

.control
save v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb)
tran 100n 1.2m uic
wrdata flyback.txt v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb)
.endc
.end
