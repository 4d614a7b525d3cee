pump rise from the reservoir
.include board.spice
.param v_start={vdd}

* rise from vres = vs = vdd, the reservoir as the only supply
xdut vres vs cv1 cv2 0 pump
xt cv1 cv2 0 transducer
cres vres 0 10n
cs vs 0 110p
.ic v(vres)={vdd} v(vs)={vdd} v(cv1)={vdd} v(cv2)={vdd}

* ceiling stack, cv1 and cv2 tied to vs so that only the stack draws from vs
* held at 5.0 V for the leakage, then ramped to 8 V to find where it sinks the pump's current
xceiling ceiling_res ceiling_vs ceiling_vs ceiling_vs 0 pump
vceiling_res ceiling_res 0 pwl 0 0 0.2m {vdd}
vceiling_vs ceiling_vs 0 pwl 0 0 0.5m 5.0 4m 5.0 8m 8.0

* highest pump current at vs = 7 V, bounded by lossless rectifiers at the highest vres of 3.0 V
.param iceiling={2*f_vib*((c_mid+c_swing)*3.0 - (c_mid-c_swing)*7.0)}

* pin load, cv1 ramped across its swing with no rectifier conducting
xpin pin_res pin_vs pin_cv1 pin_cv2 0 pump
vpin_res pin_res 0 pwl 0 0 0.2m {vdd}
vpin_vs pin_vs 0 pwl 0 0 0.2m 4.5
vpin_cv2 pin_cv2 0 pwl 0 0 0.2m {vdd}
vpin_cv1 pin_cv1 0 pwl 0 0 0.2m {vdd} 1m {vdd} 2m 4.5

.control
set num_threads=1
save v(vs) i(vceiling_vs) i(vpin_cv1)
+ @m.xdut.xlow1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xhigh1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xlow2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xhigh2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xlow3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xhigh3.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xlow4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xhigh4.msky130_fd_pr__nfet_g5v0d10v5[id]
stop when v(vs) > 4.0
tran 2u 25m uic

meas tran rise_s when v(vs)=4.0 rise=1
let pump_rise_ms = rise_s*1e3
print pump_rise_ms

let well_peak = 0
let well_peak = max(well_peak, vecmax(abs(@m.xdut.xlow1.msky130_fd_pr__nfet_g5v0d10v5[id])))
let well_peak = max(well_peak, vecmax(abs(@m.xdut.xhigh1.msky130_fd_pr__nfet_g5v0d10v5[id])))
let well_peak = max(well_peak, vecmax(abs(@m.xdut.xlow2.msky130_fd_pr__nfet_g5v0d10v5[id])))
let well_peak = max(well_peak, vecmax(abs(@m.xdut.xhigh2.msky130_fd_pr__nfet_g5v0d10v5[id])))
let well_peak = max(well_peak, vecmax(abs(@m.xdut.xlow3.msky130_fd_pr__nfet_g5v0d10v5[id])))
let well_peak = max(well_peak, vecmax(abs(@m.xdut.xhigh3.msky130_fd_pr__nfet_g5v0d10v5[id])))
let well_peak = max(well_peak, vecmax(abs(@m.xdut.xlow4.msky130_fd_pr__nfet_g5v0d10v5[id])))
let well_peak = max(well_peak, vecmax(abs(@m.xdut.xhigh4.msky130_fd_pr__nfet_g5v0d10v5[id])))
let well_current_na = well_peak*1e9
print well_current_na

meas tran ceiling_leak avg i(vceiling_vs) from=3.5m to=4m
let ceiling_leak_pa = -ceiling_leak*1e12
print ceiling_leak_pa
let ceiling_current = -i(vceiling_vs)
meas tran ceiling_time when ceiling_current={iceiling} rise=1
meas tran ceiling_vs_v find v(ceiling_vs) at=ceiling_time
print ceiling_vs_v

meas tran pin_charge integ i(vpin_cv1) from=1m to=2m
let pin_cap_pf = -pin_charge/(4.5-{vdd})*1e12
print pin_cap_pf
.endc
.end
