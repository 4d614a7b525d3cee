off detector offset, response and supply current

.param vhi={1.6*vdd}
.param tsw=3u
.param slope=1.5e6 vstart={vhi} vstop={vdd-0.1}
.param tfast={tsw+0.4u}
.param tslow={tfast+(vhi-vstart)/1.5e6}
.param tend={tslow+(vstart-vstop)/slope}

* supply with a small source resistance and the reservoir
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 10
cres vdd 0 10n
vmeas vdd vdd_block 0

* bias made in the bench, in place of the reference cell, which this bench does not load yet
vbias bias 0 {vdd}
ibias bias vbn 1u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* lx follows vdd, jumps to 1.6 vdd, falls fast to vstart and then at slope to vstop
vlx lx_src 0 pwl(0 0 1u {vdd} {tsw} {vdd} {tsw+30n} {vhi} {tfast} {vhi} {tslow} {vstart} {tend} {vstop}
+ {tend+30n} 0 {tend+0.5u} 0 {tend+0.55u} {vdd})
rlx lx_src lx 100
clx lx 0 1p

* reset released 0.2 us before the switch closes, tail enabled 0.3 us after
vrst rst_src 0 pwl(0 0 1u {vdd} {tsw-0.2u} {vdd} {tsw-0.19u} 0 {tend+0.6u} 0 {tend+0.61u} {vdd})
rrst rst_src rst 1k
ven en_src 0 pwl(0 0 {tsw+0.3u} 0 {tsw+0.31u} {vdd} {tend} {vdd} {tend+10n} 0)
ren en_src en 1k

xdut lx vdd_block 0 rst en vbn off off_detector
cload off 0 10f

* inductor voltage for the measurements
einductor vl 0 lx vdd 1

.option reltol=1e-4 abstol=1e-15

.control
set num_threads=1

* response at the real slope, lx from 1.6 vdd straight through vdd
tran 1n 6.2u
meas tran t_cross when v(vl)=0 fall=1 td=3.2u
meas tran t_off when v(off)=1.5 rise=1
meas tran tail_current avg i(vmeas) from=3.35u to=4.65u
let delay_ns = (t_off - t_cross)*1e9
let tail_ua = tail_current*1e6
echo "delay_ns = $&delay_ns"
echo "tail_ua = $&tail_ua"

* idle with rst high and en low, from 100 us after power-up
* Nodes charged through subthreshold devices settle as 1/t, so an earlier window reads the settling and not the leakage.
alterparam tsw=1
reset
tran 100n 200u
meas tran idle_current avg i(vmeas) from=100u to=200u
let idle_pa = idle_current*1e12
echo "idle_pa = $&idle_pa"

* offset on two slow ramps through vdd, whose delay term is taken out by linear extrapolation to zero slope
alterparam tsw=3u
alterparam vstart={vdd+0.1}
alterparam slope=0.1e6
reset
tran 2n 7.5u
meas tran t_fast when v(off)=1.5 rise=1
meas tran v_fast find v(vl) at=t_fast
let v_fast_mv = v_fast*1e3
set fast_mv = "$&v_fast_mv"
alterparam slope=0.025e6
reset
tran 4n 12.6u
meas tran t_slow when v(off)=1.5 rise=1
meas tran v_slow find v(vl) at=t_slow
let offset_mv = (4*v_slow*1e3 - $fast_mv)/3
let offset_slow_mv = v_slow*1e3
echo "offset_slow_mv = $&offset_slow_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
