* double charge pump with ceiling stack

.subckt pump vres vs cv1 cv2 vss

* rectifiers vres to cv1, vres to cv2
* each rectifier is one 40 um finger in a p-well of 43 um by 4.5 um, inside a deep n-well of 46 um by 8 um at vs
* Each p-well to deep n-well junction (194 um2 and 95 um) is an estimated capacitor, because the kit's pw2dn
* carries a series resistance of a few picohms that stalls the transient on a well floating near Vs = Vres. Its
* value takes the kit's pw2dn coefficients (0.382 fF/um2 scaled by the corner's sw_pw_dnw_cj, 0.374 fF/um) at
* 1 V reverse, the middle of what the well sees from Vs = Vres to the trip (110 fF at 0 V, 70 fF at 2 V), so
* it follows the process corner but not the bias.
.param cwell = {(194*0.713e-12*sw_pw_dnw_cj) + (95*0.781*0.3743e-15*sw_pw_dnw_cj/3.824e-4)}
xrect1 vres vres cv1 well1 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lowest drop at 30 nA to 45 nA within the pin budget
xlow1 cv1 vres well1 well1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, well to cv1
xhigh1 vres cv1 well1 well1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, well to vres
xdn1 vss vs sky130_fd_pr__model__parasitic__diode_ps2dn area=368 perim=108
cpw1 well1 vs {cwell}

xrect2 vres vres cv2 well2 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlow2 cv2 vres well2 well2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhigh2 vres cv2 well2 well2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn2 vss vs sky130_fd_pr__model__parasitic__diode_ps2dn area=368 perim=108
cpw2 well2 vs {cwell}

* rectifiers cv1 to vs, cv2 to vs
xrect3 cv1 cv1 vs well3 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlow3 vs cv1 well3 well3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhigh3 cv1 vs well3 well3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn3 vss vs sky130_fd_pr__model__parasitic__diode_ps2dn area=368 perim=108
cpw3 well3 vs {cwell}

xrect4 cv2 cv2 vs well4 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlow4 vs cv2 well4 well4 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhigh4 cv2 vs well4 well4 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn4 vss vs sky130_fd_pr__model__parasitic__diode_ps2dn area=368 perim=108
cpw4 well4 vs {cwell}

* ceiling sense string, each pfet in its own n-well
xstring1 tap1 tap1 vs vs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, so each drops about 0.6 V at picoamps
xstring2 tap2 tap2 tap1 tap1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstring3 tap3 tap3 tap2 tap2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstring4 tap4 tap4 tap3 tap3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstring5 tap5 tap5 tap4 tap4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstring6 tap6 tap6 tap5 tap5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstring7 tap7 tap7 tap6 tap6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstring8 tap8 tap8 tap7 tap7 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstring9 tap9 tap9 tap8 tap8 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstring10 clamp clamp tap9 tap9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sink and clamp
* the sink is an off nfet whose leakage tracks the string's own subthreshold current over process and
* temperature, so the clamp gate stays low until vs passes about six volts at every corner
xsink clamp vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp vs clamp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow and long, its own leakage at 5 V was half of the stack's at fast

.ends
