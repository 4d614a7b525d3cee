start-up of the whole macro after a linear rise of vres and vs from 0 V to vdd

.include board.spice
.include ../circuits/harvester.spice
* rise of the supply, 20 ms unless a run sets it; the run ends 25 ms after the rise or 50 us after the first closing
.param rise=20m
.param t_end={rise+25m}
.csparam t_end={t_end}

ccres cres 0 10n
ccs vs 0 110p
xl lx cres 0 inductor
vam_vdd cres vdd 0
vam_vres cres vres 0
xdut vdd vres vs lx cv1 cv2 0 harvester
xt cv1 cv2 0 transducer
xhold hold_set_b hold_on hold_high hold_damped 0 step_hold
xend end_state timer 0 run_end closings=1 delay=50u

* Cres and Cs are raised together through 100 ohm switches, which open at the end of the rise, so that vs = vres
* = vdd then, as in the start-up bench; every node of the macro and the transducer starts at 0 V
vramp ramp 0 pwl(0 0 {rise} {vdd})
vopen open 0 pwl(0 1 {rise} 1 {rise+1u} 0)
sres ramp cres open 0 swrise
svs ramp vs open 0 swrise
.model swrise sw vt=0.5 ron=100 roff=1e15

* The step hold and the run end compare their inputs with fractions of vdd, the supply after the rise. During the
* rise the macro's logic levels are undefined below about 1 V of supply (sw_fb drifts to half the supply near
* 0.65 V at slow, with no inductor current), which the hold would read as a flyback under way, holding 1.5 ns steps
* for the whole rise, and the run end as a closing. Both see the macro's nodes only from the end of the rise, and
* idle levels before it; the figures likewise count flybacks from the end of the rise.
bhold_set_b hold_set_b 0 v = time < {rise} ? {vdd} : v(xdut.xon.set_b)
bhold_on hold_on 0 v = time < {rise} ? 0 : v(xdut.on)
bhold_high hold_high 0 v = time < {rise} ? 0 : v(xdut.high)
bhold_damped hold_damped 0 v = time < {rise} ? {vdd} : v(xdut.dmp_fb)
bend_state end_state 0 v = time < {rise} ? 0 : v(xdut.sw_fb)

.control
save v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb) v(xdut.ok) v(ramp) i(vam_vdd) v(xdut.xseq.tmo) v(timer)
stop when v(timer) > 1
tran 5u $&t_end uic
wrdata startup_rise.txt v(vs) v(cres) v(lx) i(v.xl.vsense) v(xdut.sw_fb) v(xdut.ok) v(ramp)
+ i(vam_vdd) v(xdut.xseq.tmo)
.endc
.end
