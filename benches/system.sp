five flybacks of the whole macro from vres = vs = vdd

.include board.spice
.include ../circuits/harvester.spice
.param v_start={vdd}
.param step_cap=5u
.csparam step_cap={step_cap}

ccres cres 0 10n
ccs vs 0 110p
xl lx cres 0 inductor
vam_vdd cres vdd 0
vam_vres cres vres 0
xdut vdd vres vs lx cv1 cv2 0 harvester
xt cv1 cv2 0 transducer
xhold xdut.xon.set_b xdut.on xdut.high xdut.dmp_fb 0 step_hold

* run end, 2.2 ms after the fifth closing, which covers the phase zero after the fifth flyback
xend xdut.sw_fb timer 0 run_end closings=5 delay=2.2m

* lx starts at vres, where the inductor holds it
.ic v(cres)={vdd} v(lx)={vdd} v(vs)={vdd} v(cv1)={vdd} v(cv2)={vdd}

.control
* a plain run, ended 2.2 ms after the fifth closing or at 110 ms
save v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb) i(vam_vdd) v(xdut.xseq.tmo) v(xdut.off) v(xdut.ls_on)
save v(xdut.rst) v(xdut.xoff.inp) v(xdut.xoff.inn) v(timer)
stop when v(timer) > 1
tran $&step_cap 110m uic
wrdata system.txt v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb) i(vam_vdd) v(xdut.xseq.tmo) v(xdut.off)
+ v(xdut.ls_on) v(xdut.rst) v(xdut.xoff.inp) v(xdut.xoff.inn)
.endc
.end
