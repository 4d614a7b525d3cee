five flybacks of the whole macro from vres = vs = vdd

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

.ic v(cres)={vdd} v(vs)={vdd} v(cv1)={vdd} v(cv2)={vdd}

.control
save v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb) i(vam_vdd)
tran 100n 110m uic
wrdata system.txt v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb) i(vam_vdd)
.endc
.end
