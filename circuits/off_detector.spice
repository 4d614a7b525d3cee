.subckt off_detector lx vdd vss rst en vbn off

* lx divider, common centroid with the vdd divider
xclx1 inp lx sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit 133 fF, seven over one gives k = 0.85 with the pair gates
xclx2 inp lx sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xclx3 inp lx sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xclx4 inp lx sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xclx5 inp lx sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xclx6 inp lx sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xclx7 inp lx sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xclx8 inp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ bottom plate on vss

* vdd divider
xcvd1 inn vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ same units, interleaved with the lx divider
xcvd2 inn vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcvd3 inn vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcvd4 inn vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcvd5 inn vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcvd6 inn vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcvd7 inn vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcvd8 inn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* common mode and equalizer
* the followers raise both mid nodes to one level a threshold below vdd while rst is high, and the equalizer
* shorts them. The level is made here rather than left to the charge of power-up, and the followers also restore
* the lx-side node after the freewheel pulls it below vss.
xcm1 vdd rst inp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower, off with rst low
xcm2 vdd rst inn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeq inp boost inn vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* equalizer gate, bootstrapped by rst
* With its gate at rst the equalizer stopped once the lower mid node reached the followers' level, so a node above
* it stayed apart. The rising edge of rst lifts boost about 2 V above that level, so the higher node is pulled down
* into the lower one at any common level. boost falls back to the level when rst falls.
xbp vdd vdd boost vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds boost at the followers' level, long so that it leaks little back to vdd while boosted
xbc boost rst sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ in a dummy's place, boost rises by about 0.85 rst; a MOS capacitor on rst lost its channel and lifted boost only to rst at slow

* input pair, three matched units a side plus a narrow correlator unit, common centroid
xm1a a1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 units, sigma 2.4 mV per side of three, weak inversion
xm1s s1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow fourth unit feeds the correlator, so 12/13 of the tail sets the slope at x
xm2a x inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b x inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b a1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c x inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c a1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2s s2 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
* The switches are on the drain side. With the switch at the source, the sources of the tail units rose to about
* 0.9 V while idle, and their fall at en pulled vbn down by about 45 mV for the whole burst.
xtla sink vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.25 l=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ four units, about 3 uA at vbn, which sets how fast the branch difference grows past the crossing
xtlb sink vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.25 l=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xtlc sink vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.25 l=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xtld sink vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.25 l=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xtsw tail en switched vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, because it holds off most of vdd while idle
xstop switched qob sink vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the tail once off is latched, which saves about a sixth of the burst
xten ten en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the small sinks switched at their source
xpt tail en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail at vdd while idle keeps the pair off, so no subthreshold current settles through it

* lx branch mirror
xp10 a1 a1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long gate for matching, 6 um2 against 6 um2
xp30 x a1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpx x en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x starts high at every burst

* clamped trip stage
xpcl x xb tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ returns the excess of the lx branch to the tail, so x rests at the trip and the excess is not drawn from vdd again
xpq xb x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ widened with xnq, so it still lifts xb against the clamp sink once x falls
xnq xb vbn ten vss sky130_fd_pr__nfet_g5v0d10v5 w=3.78 l=1.3 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ about 0.4 uA at tt, so that the clamp settles before the crossing at slow and with a low tail
xpxb xb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp starts open, so x settles onto the trip from above

* trip detector on xb
* The pull-down of xbn has its source on the tail, so it stays off while xb rests at the clamp level and only
* conducts once xb has risen well above it. xbn is high and xbb low while the clamp holds x.
xpbi xbn xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbi xbn xb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbr xbn en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbb xbb xbn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the long xbb net to both logic rows
xnbs xbb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 30 nA, holds xbb low while xbn is high
xnbr xbb enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* similarity, bump correlator
xps1 s1 s1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ correlator input, about a twelfth of each branch
xps2 s2 s2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb1 pm s1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the inputs, so the series pair passes about 3 i1 i2/(i1 + i2), near 180 nA at balance
xpb2 sim s2 pm vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xntha sim vbn ten vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold about 30 nA, a sixth of the balanced bump current, so sim falls within about 0.5 us of a separated start
xps sim en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sim starts high (similar) at every burst

* en inverted, for the resets
xpe enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xne enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long gate, off while idle, about 100 pA at 70 C with l=0.5

* arm once separated while xbb is low, cleared by en low
* The pull-down is a 10 nA sink rather than a gate on sim, because sim falls slowly and a static gate on it draws
* crowbar current. arm is cleared at once when en falls, because a slow fall through the inverter's trip draws
* crowbar current for microseconds after every flyback.
xpg1 pg1 sim vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg2 arm xbb pg1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnga arm vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 10 nA
xnar arm enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi armb arm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni armb arm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long gate, off while idle
xpa1 qa armb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2 qa qab vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna1 qa armb na1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna2 na1 qab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa3 qab qa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa4 qab en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna3 qab qa na3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long gate, off while idle
xna4 na3 en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long gate, off while idle

* off set by an armed crossing, cleared by en low
xpf1 fb qa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf2 fb xbb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf1 fb qa nf1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long gate, off while idle
xnf2 nf1 xbb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf3 qo fb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf4 qo qob vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf3 qo fb nf3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf4 nf3 qob vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf5 qob en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf6 qob qo vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf5 qob en nf5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long gate, off while idle
xnf6 nf5 qo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long gate, off while idle

* output
xpo off qob vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the sequencer input
xno off qob vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
