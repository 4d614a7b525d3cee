* flyback sequencer, static 5 v cmos and self-timed delays

* gates
* nfets at l = 2 and single or parallel pfets at l = 0.6, because at ff and 70 c an off 0.42/1 nfet leaks 5.2 pa
* and an off 0.84/0.5 pfet 1.5 pa, against 1.4 pa and 0.3 pa. A stacked nfet holds off the whole supply whenever
* its partner conducts, so it is drawn long as well.
.subckt seq_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt seq_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a m vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb m b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt seq_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb m1 b m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc m2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt seq_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b m vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt seq_nor3 a b c y vdd vss
xpa m1 a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpb m2 b m1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpc y c m2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* delay ramp detector
* the nfet-heavy detector trips near its threshold, so the swing grows with vdd and offsets most of the sink's
* rise with vdd. Only the sink empties the ramp. A feedback nfet that could drain a full ramp gave the cell a
* second, fired state while its input is high, and one step across the input edge could land in it.
.subckt seq_detect ramp y vdd vss wcap=5 lcap=5
xcap ramp vss sky130_fd_pr__cap_mim_m3_1 w={wcap} l={lcap}
xtrip ramp y vdd vss seq_trip
.ends

* the detector's trip stage without its capacitor
.subckt seq_trip ramp y vdd vss
xtp yb ramp tp vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, so the pull-up draws little while the ramp passes through
xtq tp ramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn yb ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1 yb yc vdd vss seq_inv_slow
xo2 yc y vdd vss seq_inv
xfy yb yc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hysteresis, so the slow pull-up crosses once
.ends

* first stage after the ramp detector
* long devices keep the crowbar current small while the weak detector pfet lifts its input
.subckt seq_inv_slow a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* five long nfets in series, gates at vdd
.subckt seq_sink d s vdd vss
xs1 d vdd s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 s1 vdd s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 s2 vdd s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 s3 vdd s4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5 s4 vdd s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* rising-edge delays, fast reset
* the ramp sink is a stack of long nfets with their gates at vdd, in strong inversion, so no delay rests on a
* subthreshold bias
.subckt seq_delay a y vdd vss wcap=5 lcap=5
xpre ramp a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsw ramp a tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1 tail vdd s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 s1 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdet ramp y vdd vss seq_detect wcap={wcap} lcap={lcap}
.ends

* a five times weaker sink for the microsecond delays, so their capacitors stay small
.subckt seq_timer a y vdd vss wcap=5 lcap=5
xpre ramp a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsw ramp a tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsink1 tail t1 vdd vss seq_sink
xsink2 t1 vss vdd vss seq_sink
xdet ramp y vdd vss seq_detect wcap={wcap} lcap={lcap}
.ends

* flyback timeout, its ramp emptied by a tap of the reference
* The tap copies the reference's current, which moves less over process, temperature and supply than that of
* nfets with their gates at vdd, and a gate-oxide capacitor varies less over the corners than the mim capacitor
* (1.78 to 2.23 fF/um2), so the delay spreads 1.4 to 1 over the ranges against 2.9 to 1 for the long-nfet cell.
* The tap's drain is switched, so it idles at vss and draws nothing between flybacks.
.subckt seq_timeout a y vdd vss vbn wcap=5 lcap=5
xpre ramp a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, the ramp has the whole time between flybacks to recharge
xsw ramp a tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drops a few mV at the tap's current, so the tap alone sets the ramp
xtap tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 0.12 uA; l=2 tracks the reference's long devices over the corners better than l=1, and its area lifts vbn by only about 2.5 mV through a flyback
xcap vss ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wcap} l={lcap} ad={0.29*wcap} as={0.29*wcap} pd={2*wcap+0.58} ps={2*wcap+0.58} $ gate oxide, inverted over the whole swing down to the trip point
xtrip ramp y vdd vss seq_trip
.ends

* the timeout's second ramp, emptied by the five times weaker sink of long nfets at vdd
* A gate-oxide capacitor leaves out the mim capacitor's own spread (1.78 to 2.23 fF/um2), which put the slow
* corner's high capacitors on top of its slow sink, and a pfet gate adds capacitance only below vdd less its
* threshold, so more of the swing is slowed at 3.0 V than at 2.5 V, where the sink is weaker. Over the ranges the
* ramp spreads 2.1 to 1 against 2.9 to 1 for a mim ramp on the same sink (the 18 points of make timeouts on a
* copy whose timeout waits for this ramp alone).
.subckt seq_backstop a y vdd vss wcap=5 lcap=5 wmos=4 lmos=4
xpre ramp a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsw ramp a tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsink1 tail t1 vdd vss seq_sink
xsink2 t1 vss vdd vss seq_sink
xcap vss ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wcap} l={lcap} ad={0.29*wcap} as={0.29*wcap} pd={2*wcap+0.58} ps={2*wcap+0.58} $ gate oxide, inverted over the whole swing down to the trip point
xmos vdd ramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wmos} l={lmos} ad=0.24 as=0.24 pd=2.26 ps=2.26 $ gate capacitor only, its junctions sit at vdd on both sides
xtrip ramp y vdd vss seq_trip
.ends

* low-side window delay
* a pfet gate on the ramp adds capacitance only below vdd less its threshold, so more of the swing is slowed at
* 3.0 V than at 2.5 V and the window no longer shrinks with vdd
.subckt seq_window a y vdd vss wcap=5 lcap=5 wmos=4 lmos=4
xpre ramp a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsw ramp a tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1 tail vdd s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 s1 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmos vdd ramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wmos} l={lmos} ad=0.24 as=0.24 pd=2.26 ps=2.26 $ gate capacitor only, its junctions sit at vdd on both sides
xdet ramp y vdd vss seq_detect wcap={wcap} lcap={lcap}
.ends

* sr latch, reset dominant
.subckt seq_sr s r q vdd vss
xrb r rb vdd vss seq_inv
xs s rb sr vdd vss seq_nand2
xsn sr srb vdd vss seq_inv
xn1 r qb q vdd vss seq_nor2
xn2 srb q qb vdd vss seq_nor2
.ends

* sr latch, reset dominant, whose output moves only once both of its sides have crossed
* A muller element on q and the inverse of qb holds y while the pair passes through its balance point, so a set or
* reset request that y releases is never withdrawn from a latch still deciding.
.subckt seq_latch s r y vdd vss
xrb r rb vdd vss seq_inv
xs s rb sr vdd vss seq_nand2
xsn sr srb vdd vss seq_inv
xn1 r qb q vdd vss seq_nor2
xn2 srb q qb vdd vss seq_nor2
xqi qb qn vdd vss seq_inv
xcp1 m1 q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as wide as the gates' pfet
xcp2 yb qn m1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcn1 yb q m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the gates' nfet, two in series
xcn2 m2 qn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkp yb y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, a quarter of the stacks at most
xkn yb y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo yb y vdd vss seq_inv
.ends

.subckt sequencer vdd vss on off ok high sw_fb dmp_fb lx_fb sw_in sw_in_b damp damp_b ls_on rst en rst_on clr conn_b vbn

* power-up hold
* a loss of ok resets the flyback only once it has lasted about 0.1 us, so a dip of ok while the closing draws
* its current from vdd cannot end the flyback
xok ok okb vdd vss seq_inv
xokd okb okl vdd vss seq_delay wcap=3.5 lcap=3.5

* flyback latch
* set by an armed on-event or by the coarse trip, reset by off, timeout or loss of ok. Each input holds until
* the latch has answered: on and high until clr clears them, off until the switch is seen open. A set request
* must also last about 0.1 us, so a comparator that sets and is cleared within a few nanoseconds starts nothing.
xgo1 on arm onab vdd vss seq_nand2
xgo2 high highb vdd vss seq_inv
xgo3 onab highb want vdd vss seq_nand2
xgoq want wantq vdd vss seq_delay wcap=3.5 lcap=3.5
xgo4 wantq ok gob vdd vss seq_nand2
xgo5 gob go vdd vss seq_inv
xfr1 off tmo okl frb vdd vss seq_nor3
xfr2 frb fr vdd vss seq_inv
xfly go fr fly vdd vss seq_latch

* arming once on has been seen low after the clear
* The set input falls only once arm has answered, never with on rising, so no trip removes the input that
* holds the latch at the instant it needs the output. clr clears the latch, so on and arm stay high until the
* damping switch is seen open.
xon1 on onb vdd vss seq_inv
xfl1 fly flyb vdd vss seq_inv
xrd1 onb flyb dmp_fb rdyb1 vdd vss seq_nand3
xrd2 clr rdyb1 arm rdy vdd vss seq_nor3
xarm rdy clr arm vdd vss seq_sr

* on high while not armed, for about 3 us, clears the on_detector and so re-arms without a flyback
xst1 onb arm fly stuck vdd vss seq_nor3
xdst stuck recover vdd vss seq_timer wcap=13.5 lcap=13.5

* delays from the switch state
* 0.3 us blanking, which also ends the reset pulse, and the timeout, which ends a flyback only once two ramps have
* run out: one emptied by a tap of the reference, one by long nfets at vdd. The long-nfet ramp alone lasts 1.87 us
* (ff, 0 C, 3.0 V) to 3.94 us (ss, 70 C, 2.5 V) over 0 C to 70 C and 2.5 V to 3.0 V at tt, ss and ff, past the
* off-event, so it holds the timeout while the reference's bias is still above its settled value after power-up
* and the tap's ramp runs out early. With the bias settled the timeout lies between 2.17 us (ff, 0 C, 2.5 V) and
* 3.94 us, above its window of 1.85 us to 3.29 us at 70 C at tt and 2.5 V and at ss, and between 2.52 us and
* 3.17 us at the three corners (make timeouts).
* Both ramps start at the end of the blanking, so they have run for less time when the off-event ends a flyback.
xd300 sw_fb d300 vdd vss seq_delay wcap=7.75 lcap=7.75
xdtr d300 tmor vdd vss vbn seq_timeout wcap=6.6 lcap=6.6
xdtn d300 tmon vdd vss seq_backstop wcap=4.1 lcap=4.1 wmos=12.4 lmos=12.4 $ sized for 1.87 us at ff, 0 C, 3.0 V, past the off-event at about 1.72 us, which leaves it at most 3.17 us at the corners (fast, 2.5 V)
* timeout once both ramps have run out
xdta tmor tmon tmob vdd vss seq_nand2
xdtb tmob tmo vdd vss seq_inv

* open state, switch commanded and seen open
xop1 fly sw_fb open vdd vss seq_nor2
xop2 open openb vdd vss seq_inv

* low-side window from the opening, about 0.36 us to 0.47 us, ended before the freewheel current can reverse
* (0.63 us). It starts only once lx has fallen below about 1 V, so the switch has stopped carrying the current.
xdls open lsd vdd vss seq_window wcap=4.3 lcap=4.3 wmos=10.2 lmos=9.6
xls1 openb lx_fb lsd lsw vdd vss seq_nor3

* the window also needs ok, because at power-up the switch reads as just opened and the window would start
xls2 lsw lswb vdd vss seq_inv
xls3 lswb okb ls_on vdd vss seq_nor2

* damping after the window, once lx is back above about 1 V or at most about 0.55 us after the window ends
* the backstop ramp runs only while lx is still low after the window, so a normal flyback drains only part of it
xlxb lx_fb lxb vdd vss seq_inv
xdmi1 lsd lxb dmib vdd vss seq_nand2
xdmi2 dmib dmi vdd vss seq_inv
xdmx dmi dmx vdd vss seq_timer wcap=6.2 lcap=6.2
xdmxb dmx dmxb vdd vss seq_inv
xdm1 lxb dmxb back vdd vss seq_nand2
xdm2 open lsd back dmb vdd vss seq_nand3

* a loss of ok forces the damping switch on only once the switch is seen open, as the window path does, so the
* two never conduct together. The switch reads open at power-up, which keeps damping on until ok rises.
xdm5 okl open forceb vdd vss seq_nand2
xdm3 dmb forceb damp vdd vss seq_nand2
xdm4 damp damp_b vdd vss seq_inv

* switch command, after the off_detector reset is seen released at its own net (it follows the damping switch
* seen off, and the detector's gates and wiring slow its fall) and the low side is off, so the mid nodes take
* their zero before lx jumps
xsc1 fly rstb lsb swnb vdd vss seq_nand3
xrsb rst rstb vdd vss seq_inv
xdf1 dmp_fb dmp_fbb vdd vss seq_inv
xlsb ls_on lsb vdd vss seq_inv
xsc2 swnb swc vdd vss seq_inv
xsc3 swc sw_in_b vdd vss seq_inv
xsc4 sw_in_b sw_in vdd vss seq_inv

* reset pulse, from the closing to the end of the blanking
xen1 d300 enb vdd vss seq_inv
xrp2 sw_fb enb rpb vdd vss seq_nand2
xrp3 rpb rst_on vdd vss seq_inv

* tail enable, once the reset pulse is seen ended
* en falls only once the switch is seen open, so off holds until the flyback latch has been answered
xen2 enb rst_on en vdd vss seq_nor2

* off_detector reset follows the damping switch
xrs1 dmp_fb rsb vdd vss seq_inv
xrs2 rsb rst vdd vss seq_inv

* divider reconnection, and comparator clear from the damping switch seen open until it is seen closed again
xcn1 fly sw_fb cnb vdd vss seq_nor2
xcn2 cnb conn_b vdd vss seq_inv
xcl1 okb dmp_fbb recover clb vdd vss seq_nor3
xcl2 clb clr vdd vss seq_inv

.ends
