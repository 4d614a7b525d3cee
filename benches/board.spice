* parts of the node outside the macro

* transducer, two antiphase comb capacitors to the proof mass at vss
* charge-based: bq holds c(t) v in picocoulomb as a voltage, and the 1 pf copy of its derivative is mirrored onto
* the electrode, so i = d(c(t) v)/dt. The 1 pf starts charged to the starting charge so that uic gives no kick.
.param c_mid=5.39p c_swing=3.234p f_vib=500 v_start=0
.subckt transducer cv1 cv2 vss
bq1 q1 vss v = 1e12*(c_mid + c_swing*sin(6.283185307*f_vib*time))*v(cv1, vss)
cq1 q1 d1 1p ic={1e12*c_mid*v_start}
vq1 d1 vss 0
fq1 cv1 vss vq1 1
bq2 q2 vss v = 1e12*(c_mid - c_swing*sin(6.283185307*f_vib*time))*v(cv2, vss)
cq2 q2 d2 1p ic={1e12*c_mid*v_start}
vq2 d2 vss 0
fq2 cv2 vss vq2 1
.ends

* flyback inductor, 10 mH with q = 20 at 1/sqrt(l cs), and pad plus board on lx
.subckt inductor lx cres vss
lfly lx mid 10m
rfly mid sense 477
vsense sense cres 0
cpad lx vss 1p
.ends

* step hold for whole-circuit benches
* A 50 MHz sine on a capacitor holds the step near 1.5 ns through the truncation error from an on-event or a
* recovery trip until about 0.1 us after the damping switch is seen closed again, so no decision of the sequencer or
* the detectors is solved across one step. A 12.5 MHz sine holds it near 5 ns through the on_detector's
* regeneration before that (its set_b leaving vdd), which lasts up to about 20 us while vs creeps up, so that a
* single step of 0.2 us cannot hold on's rise and the request delay.
.subckt step_hold set_b on high damped vss
vwave wave vss sin(0 1 50meg)
vslow slow vss sin(0 1 12.5meg)
* Each condition is a tanh step that is exactly 0 or 1 away from its threshold, so a residue of a few millivolts on
* a resting input does not keep the hold on between flybacks.
* An on_detector left deciding for over about 70 us, or set for over about 7 us, which no running sequencer
* allows (an on-event lost while unarmed is cleared after about 3 us), no longer holds the step through either
* condition, so a run whose on-event is never answered still ends. The decision starts at most about 20 us ahead
* of the closing.
bdecide deciding vss v = 0.5*(1 + tanh(100*({0.8*vdd} - v(set_b, vss))))
rdecide deciding decided 100meg
cdecided decided vss 1p
bset set vss v = 0.5*(1 + tanh(100*(v(on, vss) - {0.1*vdd})))
rset set held 10meg
cheld held vss 1p
bslowgate slow_gate vss v = v(deciding, vss)*0.5*(1 + tanh(100*(0.5 - v(decided, vss))))
+ *0.5*(1 + tanh(100*(0.5 - v(held, vss))))
bgate gate vss v = max(v(set, vss)*0.5*(1 + tanh(100*(0.5 - v(held, vss)))),
+ max(0.5*(1 + tanh(100*(v(high, vss) - {0.1*vdd}))), 0.5*(1 + tanh(100*({0.9*vdd} - v(damped, vss))))))
rlag gate lag 100k
clag lag vss 1p
rslowlag slow_gate slow_lag 100k
cslowlag slow_lag vss 1p
* each hold starts with its condition and ends about 0.1 us after it, through its lag
bgrid grid vss v = v(wave, vss)*max(v(gate, vss), v(lag, vss)) + v(slow, vss)*max(v(slow_gate, vss), v(slow_lag, vss))
cgrid grid vss 1p
.ends

* run end for whole-circuit benches
* count rises by 1 V at each rise of the switch state after power-up, from the lead of the state over a 10 ns lag
* of it, and timer by 1 V over delay once count has passed the closing count less a half. A deck stops when timer
* passes 1 V.
.subckt run_end state timer vss closings=5 delay=2.2m
bcopy copy vss v = v(state, vss)
rcopy copy lagged 100k
clagged lagged vss 0.1p
bcount vss count i = time > 1u ? 1e-12*max(0, v(copy, vss) - v(lagged, vss))/({10n*vdd}) : 0
ccount count vss 1p
rcount count vss 1e15
btimer vss timer i = 1e-12/({delay})*0.5*(1 + tanh(100*(v(count, vss) - ({closings} - 0.5))))
ctimer timer vss 1p
rtimer timer vss 1e15
.ends

* bias held at a tail current: vbn is servoed until a copy of the iref bench's probe, drain at vdd, carries the
* current, and vbp is set by that current over 43000, the reference's tail to branch ratio, in a diode-connected pfet
* of the mirror's w/l
.subckt held_bias vdd vbp vbn ok vss tail=0.4u
vprobe vdd probe 0
xprobe probe vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
itail vss vbn {tail}
fservo vbn vss vprobe 1
cservo vbn vss 1p
ibranch vbp vss {tail/43000}
xbranch vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vbp vbp vss 20f
rok vdd ok 1meg
.ends
