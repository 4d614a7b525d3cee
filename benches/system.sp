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

* lx starts at vres, where the inductor holds it
.ic v(cres)={vdd} v(lx)={vdd} v(vs)={vdd} v(cv1)={vdd} v(cv2)={vdd}

.control
save v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb) i(vam_vdd)
* stop at the phase zero after the fifth closing, or at 200 ms
stop when v(xdut.sw_fb) > 1.2
tran 5u 200m uic
let closings = 1
while closings < 5
  delete all
  stop when v(xdut.sw_fb) < 1.2
  resume
  delete all
  stop when v(xdut.sw_fb) > 1.2
  resume
  let closings = closings + 1
end
delete all
let now = time[length(time)-1]
let last_reading = (floor(now/2m)+1)*2m + 0.2m
stop when time > $&last_reading
resume
wrdata system.txt v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb) i(vam_vdd)
.endc
.end
