off detector reset of mid nodes left 0.6 V apart, first off-event after the release

* two detectors side by side, one with the lx-side mid node above the other and one with it below
* Both start with rst low and their mid nodes apart, as after a power-up that rings lx, and get one reset of 20 us
* before the closing. The supply rises from 0 V with the mid nodes set 0.6 V apart about 0 V, so the dividers lift
* both to their power-up level and the operating point is found with every other node at 0 V. With the supply
* already up, the operating point failed at slow and the transient started from nodes that were not apart.
.param apart=0.6
.param treset=5u trelease=25u
.param vhi={1.6*vdd}
.param slope=0.1e6
.param t1={trelease+0.2u}
.param hold=0.4u
.param fall={t1+hold+(vhi-vdd-0.1)/1.5e6}
.param tend={fall+0.2/slope}
.param tstop={tend+0.5u}
.csparam t1={t1} tend={tend} tstop={tstop} trelease={trelease} treset={treset}

vsup vdd 0 pwl(0 0 2u {vdd})
vmeas_up vdd vdd_up 0
vmeas_down vdd vdd_down 0

* bias of each detector from a diode-connected copy of one tail unit, about 3 uA in the four units
ibias_up vdd vbn_up 0.75u
xbias_up vbn_up vbn_up 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5.25 l=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
cvbn_up vbn_up 0 25f
ibias_down vdd vbn_down 0.75u
xbias_down vbn_down vbn_down 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5.25 l=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
cvbn_down vbn_down 0 25f

* lx: at vdd through the reset, then one closing and a slow fall through vdd, as the offset bench's second burst
vlx lx_src 0 pwl(0 0 2u {vdd} {t1} {vdd} {t1+30n} {vhi} {t1+hold} {vhi} {fall} {vdd+0.1} {tend} {vdd-0.1} {tend+0.3u} {vdd})
rlx lx_src lx 100
clx lx 0 1p

* reset from low, released 0.2 us before the closing, tail enabled 0.3 us after it
vrst rst_src 0 pwl(0 0 {treset} 0 {treset+10n} {vdd} {trelease} {vdd} {trelease+10n} 0)
rrst rst_src rst 1k
ven en_src 0 pwl(0 0 {t1+0.3u} 0 {t1+0.31u} {vdd} {tend} {vdd} {tend+10n} 0)
ren en_src en 1k

xup lx vdd_up 0 rst en vbn_up off_up off_detector
xdown lx vdd_down 0 rst en vbn_down off_down off_detector
cload_up off_up 0 10f
cload_down off_down 0 10f

einductor vl 0 lx vdd 1

* mid nodes apart at the start, the higher one on the lx side in xup and on the vdd side in xdown
.ic v(xup.inp)={apart/2} v(xup.inn)={-apart/2}
.ic v(xdown.inp)={-apart/2} v(xdown.inn)={apart/2}

.option reltol=1e-4 abstol=1e-15

.control
set num_threads=1
save v(vl) v(off_up) v(off_down) v(xup.inp) v(xup.inn) v(xdown.inp) v(xdown.inn)
tran 2n $&tstop 0 5n

* mid-node difference before the reset and at its release
meas tran start_up find v(xup.inp) at=$&treset
meas tran start_up_inn find v(xup.inn) at=$&treset
meas tran start_down find v(xdown.inp) at=$&treset
meas tran start_down_inn find v(xdown.inn) at=$&treset
meas tran left_up find v(xup.inp) at=$&trelease
meas tran left_up_inn find v(xup.inn) at=$&trelease
meas tran left_down find v(xdown.inp) at=$&trelease
meas tran left_down_inn find v(xdown.inn) at=$&trelease
let mid_start_up_mv = (start_up - start_up_inn)*1e3
let mid_start_down_mv = (start_down - start_down_inn)*1e3
let mid_left_up_mv = (left_up - left_up_inn)*1e3
let mid_left_down_mv = (left_down - left_down_inn)*1e3
echo "mid_start_up_mv = $&mid_start_up_mv"
echo "mid_start_down_mv = $&mid_start_down_mv"
echo "mid_left_up_mv = $&mid_left_up_mv"
echo "mid_left_down_mv = $&mid_left_down_mv"

* inductor voltage at the first off-event after the release
meas tran v_up find v(vl) when v(off_up)=1.5 rise=1 from=$&t1 to=$&tstop
meas tran v_down find v(vl) when v(off_down)=1.5 rise=1 from=$&t1 to=$&tstop
let mid_reset_offset_up_mv = v_up*1e3
let mid_reset_offset_down_mv = v_down*1e3
echo "mid_reset_offset_up_mv = $&mid_reset_offset_up_mv"
echo "mid_reset_offset_down_mv = $&mid_reset_offset_down_mv"
wrdata mid_reset.txt v(vl) v(off_up) v(off_down) v(xup.inp) v(xup.inn) v(xdown.inp) v(xdown.inn)
.endc
.end
