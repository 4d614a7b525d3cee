.subckt on_detector vs vdd vss sw_b conn_b rst_on clr vbp on

* vs divider, 5 of 16 units above the mid node
xcs1 vs_top vs_mid sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 $ 6 % larger than a unit of about 50 fF, so the trip sits 1.2 % low against the response delay
xcs2 vs_top vs_mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs3 vs_top vs_mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs4 vs_top vs_mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs5 vs_top vs_mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs6 vs_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs7 vs_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs8 vs_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs9 vs_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs10 vs_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs11 vs_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs12 vs_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs13 vs_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs14 vs_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs15 vs_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs16 vs_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* vdd divider, 8 of 16 units above the mid node
xcr1 vdd_top vdd_mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr2 vdd_top vdd_mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr3 vdd_top vdd_mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr4 vdd_top vdd_mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr5 vdd_top vdd_mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr6 vdd_top vdd_mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr7 vdd_top vdd_mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr8 vdd_top vdd_mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr9 vdd_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr10 vdd_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr11 vdd_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr12 vdd_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr13 vdd_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr14 vdd_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr15 vdd_mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr16 vdd_mid vss sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 $ keeps both mid nodes equal in total

* estimated wire loads, equal on both mid nodes
cwire_s vs_mid vss 3f
cwire_r vdd_mid vss 3f

* estimated wire loads on the decision nodes
cwire_decide decide vss 1f
cwire_set set_b vss 1f

* vs series gate, the higher of sw_b and vdd
* its low level is vdd rather than 0 V, so no oxide sees more than Vs - Vres while vs is connected
xmga sw_b vdd vs_gate vs_gate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgb vdd sw_b vs_gate vs_gate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* series switches
* the vs side conducts from Vs = Vres + |Vtp| upwards, which the trip exceeds by more than 1 V
xmps1 vs_link vs_gate vs vs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps2 vs_top vdd vs_link vs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, keeps vs_gate within 5 V of the grounded top plate
xmpr vdd_top conn_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamped copy of sw_b
xmsl sw_b vdd sw_low vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes at most vdd - Vtn

* top plate resets, cascoded at vdd
* the vs path also needs sw_b high, so it never conducts while the series pfet is closed
xmts1 vs_top vdd vs_cascode vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmts2 vs_cascode sw_low vs_gated vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, its gate reaches only vdd - Vtn
xmts3 vs_gated rst_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an l=0.5 leaks 0.1 nA at 70 C, and an l=4 leaves charge on the plate after the pulse
xmtr1 vdd_top vdd vdd_cascode vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtr2 vdd_cascode rst_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mid node resets
xmms vs_mid rst_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for femtoamp leakage on the floating node
xmmr vdd_mid rst_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias from the reference tap
xmpb bias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=10 ad=0.203 as=0.203 pd=2 ps=2 $ 0.7 of the reference branch, within the current budget
xmnb bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair in weak inversion
xmtail1 common bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin1 left vs_mid common vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large for low offset
xmin2 right vdd_mid common vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmld1 left right vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmld2 right right vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* left falls once the vs branch carries more than the vdd branch, so a mismatch of the mirrors only moves the
* trip and never leaves the comparison without gain
* left is held at vdd while cleared, because the mid node reset kicks it low and the vdd branch, whose diode
* recharges with picoamps after each reconnection, pulls it back up only a millisecond later
xmlup left clear_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup decide left vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate on the slow output node
xmdn decide bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one copy of the bias branch, the second stage's pull-down
xmdclr decide clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear is clr or rst_on
xmnor1 nor_mid clr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnor2 clear_b rst_on nor_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnor3 clear_b clr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnor4 clear_b rst_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclp clear clear_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcln clear clear_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set stage, starved so that a slow decide draws at most the limit current
* set_b is held high by a conducting pfet, and only decide rising above the nfet threshold pulls it down
xmlim set_supply vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, a limit of tens of times the tap
xmsetp set_b decide set_supply vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsetn set_b decide set_enable vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=2 against leakage at 70 C with no more gate on decide
xmen set_enable clear_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclr set_b clear_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold, once state rises it keeps set_b low until the clear
* the latch sits on set_b, which the limiter holds with nanoamps, and not on decide, whose low level rests on
* picoamps at almost zero drain voltage and flipped within one large time step
xmhold set_b state set_enable vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
* the first two stages draw through limiters, because set_b crosses its threshold as slowly as decide rises
xmlim2 state_supply vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstp state set_b state_supply vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmstn state set_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlim3 buffer_supply vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbufp on_b state buffer_supply vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbufc on_b clear_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ full-strength return to low during the clear
xmbufn on_b state vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* state and on_b regenerate once state passes the nfet threshold, so the output edge is fast
xmsfb1 state_feedback clear vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsfb2 state on_b state_feedback vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmoutp on on_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoutn on on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
