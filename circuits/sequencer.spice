* flyback sequencer, static 5 v cmos and current-starved delays

* gates
* nfet l = 1 everywhere: at l = 0.5 an off nfet leaks 3.7 pa at 3 v, at l = 1 about 0.2 pa
.subckt seq_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt seq_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a m vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb m b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt seq_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnb m1 b m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnc m2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends

.subckt seq_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b m vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt seq_nor3 a b c y vdd vss
xpa m1 a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpb m2 b m1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpc y c m2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* rising-edge delay, fast reset
* the ramp node drives a long-channel inverter so its crowbar current stays near 1 ua for the ramp
.subckt seq_delay a y vdd vss vbn wsrc=1 lsrc=1 wcap=5 lcap=5
xpre ramp a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsw ramp a tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsrc tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wsrc} l={lsrc} ad={wsrc*0.29} as={wsrc*0.29} pd={2*(wsrc+0.29)} ps={2*(wsrc+0.29)}
xcap ramp vss sky130_fd_pr__cap_mim_m3_1 w={wcap} l={lcap}
xtp yb ramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn yb ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo1 yb yc vdd vss seq_inv
xo2 yc y vdd vss seq_inv
.ends

* sr latch, reset dominant
.subckt seq_latch s r q vdd vss
xrb r rb vdd vss seq_inv
xs s rb sr vdd vss seq_nand2
xsn sr srb vdd vss seq_inv
xn1 r qb q vdd vss seq_nor2
xn2 srb q qb vdd vss seq_nor2
.ends

.subckt sequencer vdd vss on off ok sw_fb dmp_fb vbn sw_in sw_in_b damp damp_b ls_on rst en rst_on clr conn_b

* power-up hold
xok ok okb vdd vss seq_inv

* flyback latch
* set by an armed on-event, reset by off, timeout or loss of ok
xgo on arm ok gob vdd vss seq_nand3
xgoi gob go vdd vss seq_inv
xfr1 off tmo okb frb vdd vss seq_nor3
xfr2 frb fr vdd vss seq_inv
xfly go fr fly vdd vss seq_latch

* arming once on has been seen low after the clear
xon1 on onb vdd vss seq_inv
xfl1 fly flyb vdd vss seq_inv
xrd1 onb flyb dmp_fb rdyb1 vdd vss seq_nand3
xrd2 clr rdyb1 rdy vdd vss seq_nor2
xar1 fly okb arr vdd vss seq_nor2
xar2 arr arrb vdd vss seq_inv
xarm rdy arrb arm vdd vss seq_latch

* delays from the switch state
* 0.2 us reset pulse, 0.3 us blanking, about 2.0 us timeout (window 1.85 us to 3.29 us), 0.45 us low-side window
xd200 sw_fb d200 vdd vss vbn seq_delay wsrc=2 lsrc=1 wcap=2.8 lcap=2.8
xd300 sw_fb d300 vdd vss vbn seq_delay wsrc=2 lsrc=1 wcap=3.5 lcap=3.5
xdto sw_fb tmo vdd vss vbn seq_delay wsrc=1 lsrc=1 wcap=8.2 lcap=8.2
xfbi sw_fb fbb vdd vss seq_inv
xd450 fbb d450 vdd vss vbn seq_delay wsrc=2 lsrc=1 wcap=4.5 lcap=4.5
xlsw d450 lsw vdd vss seq_inv
* damping waits 0.3 us more, so the freewheel diode carries the rest of the current into Cres
xd750 fbb d750 vdd vss vbn seq_delay wsrc=2 lsrc=1 wcap=5.8 lcap=5.8
xtail d750 tailw vdd vss seq_inv

* switch command, after damping is off and the low side is off
xsc1 fly dmp_fbb lsb swnb vdd vss seq_nand3
xdf1 dmp_fb dmp_fbb vdd vss seq_inv
xlsb ls_on lsb vdd vss seq_inv
xsc2 swnb swc vdd vss seq_inv
xsc3 swc sw_in_b vdd vss seq_inv
xsc4 sw_in_b sw_in vdd vss seq_inv

* reset pulse and tail enable
xrp1 d200 d200b vdd vss seq_inv
xrp2 sw_fb d200b rpb vdd vss seq_nand2
xrp3 rpb rst_on vdd vss seq_inv
xen1 fly d300 enb vdd vss seq_nand2
xen2 enb en vdd vss seq_inv

* low-side window after the switch has opened, while damping is off
xls1 fbb lsw dmp_fbb lsnb vdd vss seq_nand3
xls2 lsnb ls_on vdd vss seq_inv

* damping back on once the low side is off and the freewheel has ended
xdm1 fly sw_fb tailw dmb1 vdd vss seq_nor3
xdm2 dmb1 lsb damp_b vdd vss seq_nand2
xdm3 damp_b damp vdd vss seq_inv

* off_detector reset follows the damping switch
xrs1 dmp_fb rsb vdd vss seq_inv
xrs2 rsb rst vdd vss seq_inv

* divider reconnection and comparator clear
xcn1 fly sw_fb cnb vdd vss seq_nor2
xcn2 cnb conn_b vdd vss seq_inv
xcl1 okb fly lsw clb vdd vss seq_nor3
xcl2 clb clr vdd vss seq_inv

.ends
