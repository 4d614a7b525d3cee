ceiling stack of the pump from vs to vss

* vres, cv1 and cv2 tied to vs so that only the stack draws from vs
* held at 5.0 v for the leakage, then ramped to 8 v to find where it sinks the pump's current
xdut vs vs vs vs 0 pump
vvs vs 0 pwl 0 {vdd} 1m 5.0 20m 5.0 30m 8.0

.control
save v(vs) i(vvs)
tran 10u 30m
meas tran ceiling_leak avg i(vvs) from=15m to=20m
let ceiling_leak_pa = -ceiling_leak*1e12
print ceiling_leak_pa
* highest pump current at vs = 7 v: lossless rectifiers at vres = 3.0 v, 2 f (cmax 3.0 v - cmin 7.0 v)
let iceiling = 2*500*(8.624e-12*3.0 - 2.156e-12*7.0)
let ceiling_current = -i(vvs)
meas tran ceiling_time when ceiling_current=iceiling rise=1 from=20m
meas tran ceiling_vs_v find v(vs) at=ceiling_time
print ceiling_vs_v
.endc
.end
