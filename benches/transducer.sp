transducer charge conservation
.include board.spice
.param c_swing=0

* both electrodes on the reservoir, which has no other load
xt vres vres 0 transducer
cres vres 0 10n
.ic v(vres)={vdd}

.control
set num_threads=1
save v(vres)
tran 10u 100m
meas tran vres_start find v(vres) at=0
meas tran vres_high max v(vres)
meas tran vres_low min v(vres)
let vres_drift_uv = max(abs(vres_high-vres_start), abs(vres_low-vres_start))*1e6
print vres_drift_uv
.endc
.end
