pump rise from the reservoir
.include board.spice
.param v_start={vdd}

* rise from vres = vs = vdd, the reservoir as the only supply
xdut vres vs cv1 cv2 0 pump
xt cv1 cv2 0 transducer
cres vres 0 10n
cs vs 0 110p
.ic v(vres)={vdd} v(vs)={vdd} v(cv1)={vdd} v(cv2)={vdd}


* pin load, cv1 ramped across its swing with no rectifier conducting
xpin pin_res pin_vs pin_cv1 pin_cv2 0 pump
vpin_res pin_res 0 pwl 0 0 0.2m {vdd}
vpin_vs pin_vs 0 pwl 0 0 0.2m 4.5
vpin_cv2 pin_cv2 0 pwl 0 0 0.2m {vdd}
vpin_cv1 pin_cv1 0 pwl 0 0 0.2m {vdd} 1m {vdd} 2m 4.5

.control
set num_threads=1
save v(vs) v(pin_res) i(vpin_cv1)
+ @m.xdut.xlow1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xhigh1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xlow2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xhigh2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xlow3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xhigh3.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xlow4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xhigh4.msky130_fd_pr__nfet_g5v0d10v5[id]
stop when v(vs) > 4.0
tran 2u 25m uic

meas tran rise_s when v(vs)=4.0 rise=1
let pump_rise_ms = rise_s*1e3
print pump_rise_ms

* the first millisecond charges the wells from the discharged start and is left out
let well_peak = 0
let xlow1_a = abs(@m.xdut.xlow1.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran xlow1_pk max xlow1_a from=1m
let well_peak = max(well_peak, xlow1_pk)
let xhigh1_a = abs(@m.xdut.xhigh1.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran xhigh1_pk max xhigh1_a from=1m
let well_peak = max(well_peak, xhigh1_pk)
let xlow2_a = abs(@m.xdut.xlow2.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran xlow2_pk max xlow2_a from=1m
let well_peak = max(well_peak, xlow2_pk)
let xhigh2_a = abs(@m.xdut.xhigh2.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran xhigh2_pk max xhigh2_a from=1m
let well_peak = max(well_peak, xhigh2_pk)
let xlow3_a = abs(@m.xdut.xlow3.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran xlow3_pk max xlow3_a from=1m
let well_peak = max(well_peak, xlow3_pk)
let xhigh3_a = abs(@m.xdut.xhigh3.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran xhigh3_pk max xhigh3_a from=1m
let well_peak = max(well_peak, xhigh3_pk)
let xlow4_a = abs(@m.xdut.xlow4.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran xlow4_pk max xlow4_a from=1m
let well_peak = max(well_peak, xlow4_pk)
let xhigh4_a = abs(@m.xdut.xhigh4.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran xhigh4_pk max xhigh4_a from=1m
let well_peak = max(well_peak, xhigh4_pk)
let well_current_na = well_peak*1e9
print well_current_na

meas tran pin_charge integ i(vpin_cv1) from=1m to=2m
meas tran pin_vres find v(pin_res) at=1m
let pin_cap_pf = -pin_charge/(4.5-pin_vres)*1e12
print pin_cap_pf
.endc
.end
