* off detector bursts and measurements, shared by the offset decks
* three bursts from the operating point with the supply up, so the detector works at the settled bias of its
* sample: the response at the real slope, then two slow ramps for the offset
* The bursts are 2 ms apart so that the bias recovers from each one's kick, as it does between flybacks.
.param tsettle=1m
.param vhi={1.6*vdd}
.param slope1=1.5e6 slope2=0.2e6 slope3=0.05e6
.param t1={tsettle} t2={t1+2m} t3={t2+2m}

* lx of one burst: jump to 1.6 vdd, hold, fall at the real slope to vstart, then at slope to vstop, back to vdd
* lx returns to vdd before the reset closes again and without the freewheel's dip below vss, because the followers
* would recharge the lx-side mid node in the dip and carry a residue into the next burst.
* The first burst crosses vdd 1.6 us after its closing at any supply, just before the quarter period of 1.647 us,
* as in the macro, where it came at 1.4 us at 2.5 V before. The slow ramps of the other two start at that time
* too, so the detector has armed as in the macro before they begin.
.param hold1={1.6u-(vhi-vdd)/slope1}
.param e1={t1+hold1+(vhi-vdd+0.5)/slope1}
.param f2={t2+1.6u} e2={f2+0.2/slope2}
.param f3={t3+1.6u} e3={f3+0.2/slope3}
.param hold23={1.6u-(vhi-vdd-0.1)/1.5e6}
.param tstop={e3+0.7u}
.csparam t1={t1} t2={t2} t3={t3} tstop={tstop}
.csparam e1={e1} e2={e2} slope1={slope1}

* supply with its source resistance and the reservoir
vsup sup 0 {vdd}
rsup sup vdd 10
cres vdd 0 10n
vmeas vdd vdd_block 0


* lx follows vdd until each burst
vlx lx_src 0 pwl(0 {vdd}
+ {t1} {vdd} {t1+30n} {vhi} {t1+hold1} {vhi} {e1} {vdd-0.5} {e1+0.3u} {vdd}
+ {t2} {vdd} {t2+30n} {vhi} {t2+hold23} {vhi} {f2} {vdd+0.1} {e2} {vdd-0.1} {e2+0.3u} {vdd}
+ {t3} {vdd} {t3+30n} {vhi} {t3+hold23} {vhi} {f3} {vdd+0.1} {e3} {vdd-0.1} {e3+0.3u} {vdd})
rlx lx_src lx 100
clx lx 0 1p

* reset released 0.2 us before the switch closes, tail enabled 0.3 us after
vrst rst_src 0 pwl(0 {vdd}
+ {t1-0.2u} {vdd} {t1-0.19u} 0 {e1+0.6u} 0 {e1+0.61u} {vdd}
+ {t2-0.2u} {vdd} {t2-0.19u} 0 {e2+0.6u} 0 {e2+0.61u} {vdd}
+ {t3-0.2u} {vdd} {t3-0.19u} 0 {e3+0.6u} 0 {e3+0.61u} {vdd})
rrst rst_src rst 1k
ven en_src 0 pwl(0 0
+ {t1+0.3u} 0 {t1+0.31u} {vdd} {e1} {vdd} {e1+10n} 0
+ {t2+0.3u} 0 {t2+0.31u} {vdd} {e2} {vdd} {e2+10n} 0
+ {t3+0.3u} 0 {t3+0.31u} {vdd} {e3} {vdd} {e3+10n} 0)
ren en_src en 1k

xdut lx vdd_block 0 rst en vbn off off_detector
cload off 0 10f

* inductor voltage for the measurements
einductor vl 0 lx vdd 1

* step cap for the bursts only
* A pulse train cannot hold the step here, because ngspice chains a pulse's breakpoints by comparing the time
* within a period to a few ulps, which fails 30 ms after power-up, so the train stopped after its first period and
* the bursts ran in steps of up to 270 ns. A 50 MHz sine on a capacitor, gated by a window whose corners are
* breakpoints, holds the step near 1 ns through the truncation error through the burst at the real slope, and a
* 12.5 MHz sine holds it near 3.5 ns through the two bursts with slow ramps, whose ramps move lx by 0.7 mV at most
* in that time.
vwave wave 0 sin(0 1 50meg)
vwindow window 0 pwl(0 0 {t1-0.3u} 0 {t1-0.29u} 1 {e1+0.7u} 1 {e1+0.71u} 0)
vslow slow 0 sin(0 1 12.5meg)
vslow_window slow_window 0 pwl(0 0
+ {t2-0.3u} 0 {t2-0.29u} 1 {e2+0.7u} 1 {e2+0.71u} 0
+ {t3-0.3u} 0 {t3-0.29u} 1)
bgrid grid 0 v = v(wave)*v(window) + v(slow)*v(slow_window)
cgrid grid 0 1p

.option reltol=1e-4 abstol=1e-15

.control
set num_threads=1
save v(vl) v(off) v(ok) v(vbn) i(vmeas)
tran 10u $&tstop 0 50u

* bias and idle current at the end of the settling
meas tran ok_level find v(ok) at=$&t1
meas tran vbn_level find v(vbn) at=$&t1
let idle_from = t1 - 1m
let idle_to = t1 - 0.3u
meas tran idle_current avg i(vmeas) from=$&idle_from to=$&idle_to
let ok_v = ok_level
let vbn_mv = vbn_level*1e3
let idle_pa = idle_current*1e12
echo "ok_v = $&ok_v"
echo "vbn_mv = $&vbn_mv"
echo "idle_pa = $&idle_pa"

* offset on two slow ramps through vdd, whose delay term is taken out by linear extrapolation to zero slope
* Measures print and keep seven digits, 10 ns at 30 ms, so the edges are read as inductor voltages and never as
* times.
let burst_end = e2 + 0.7u
meas tran v_fast find v(vl) when v(off)=1.5 rise=1 from=$&t2 to=$&burst_end
let burst_end = tstop
meas tran v_slow find v(vl) when v(off)=1.5 rise=1 from=$&t3 to=$&burst_end
let offset_mv = (4*v_slow - v_fast)*1e3/3
let offset_slow_mv = v_slow*1e3
echo "offset_slow_mv = $&offset_slow_mv"
echo "offset_mv = $&offset_mv"

* response at the real slope, lx from 1.6 vdd straight through vdd
* The inductor voltage at the edge gives the delay, so off must rise within the linear ramp.
meas tran v_off find v(vl) when v(off)=1.5 rise=1 from=$&t1 to=$&e1
let tail_from = t1 + 0.35u
let tail_to = t1 + 1.65u
meas tran tail_current avg i(vmeas) from=$&tail_from to=$&tail_to
let delay_ns = -v_off*1e9/slope1
let tail_ua = tail_current*1e6
echo "delay_ns = $&delay_ns"
echo "tail_ua = $&tail_ua"

* charge of the whole first burst above the idle draw, from the reset release until the reset has closed again
let burst_from = t1 - 0.3u
let burst_to = e1 + 0.7u
meas tran burst_charge integ i(vmeas) from=$&burst_from to=$&burst_to
let burst_pc = (burst_charge - idle_current*(burst_to - burst_from))*1e12
echo "burst_pc = $&burst_pc"
.endc
