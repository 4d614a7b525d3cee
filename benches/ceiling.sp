ceiling stack of the pump from vs to vss

* vres, cv1 and cv2 tied to vs, so that no rectifier conducts
* the operating point is taken at 5.0 V, so that the leakage read is the settled one
vvs hold 0 5.0
vmeter hold vs_leak 0
xleak vs_leak vs_leak vs_leak vs_leak 0 pump

* then vs on Cs is charged by the most the pump can deliver, lossless rectifiers at vres = 3.0 V and 500 Hz,
* 2 f (cmax 3.0 V - cmin vs), so the stack is found where it holds the pump and not on a faster ramp
xdut vs vs vs vs 0 pump
cs vs 0 110p
bpump 0 vs i = max(0, 1000*(8.624e-12*3.0 - 2.156e-12*v(vs)))
.ic v(vs)=5.0

.control
save v(vs) i(vmeter) @m.xleak.xstring1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xleak.xclamp.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10u 60m
let stack = abs(@m.xleak.xstring1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xleak.xclamp.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran ceiling_leak avg stack from=1m to=9m
meas tran pump_leak avg i(vmeter) from=1m to=9m
let ceiling_leak_pa = ceiling_leak*1e12
let pump_leak_pa = pump_leak*1e12
print ceiling_leak_pa
print pump_leak_pa
meas tran ceiling_vs_v max v(vs)
meas tran vs_end find v(vs) at=59m
meas tran vs_late find v(vs) at=50m
let ceiling_drift_mv = (vs_end - vs_late)*1e3
print ceiling_drift_mv
.endc
.end
