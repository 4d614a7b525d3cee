* flyback switch, level shifters, freewheel and damping paths

* level shifter onto vs, with its first inverter
* weak long cross pair so the cascoded pull-downs win at vdd = 2.5 v. out is high while in is high.
.subckt vs_shifter in in_b out vs vdd vss
xls1 a b vs vs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xls2 b a vs vs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlc1 a vdd ca vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode keeps vdd-driven drains below vdd
xlc2 b vdd cb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld1 ca in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l = 1 for femtoamp leakage
xld2 cb in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1 out a vs vs sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2 out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* gate state back in the vdd domain, high while the pfet gate is low
* the pass device caps the sensed gate at vdd - vt. The pull-up pfet sees the gate itself, with its source at
* vdd as the sensed pfet's is near vres, and outweighs the long pull-down until it is itself nearly off.
.subckt gate_sense gate fb vdd vss
xfp sn gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfc gate vdd sc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn sn sc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfi1 sx sn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfi2 sx sn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l = 2 for leakage at 70 c
xfi3 fb sx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfi4 fb sx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt flyback_switch vs lx vres vdd vss sw_in sw_in_b damp damp_b ls_on sw_b sw_fb dmp_fb lx_fb

* high-side switch
* under 500 ohm at vgs = -2.5 v in ss at 0 c, where vs has fallen to vres at the current peak
xsw1 lx gate vs vs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xsw2 lx gate vs vs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xsw3 lx gate vs vs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xsw4 lx gate vs vs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* switch drive
* sw_b is high while the switch is on and also gates the on_detector series and reset paths
xshs sw_in sw_in_b sw_b vs vdd vss vs_shifter
xdg1 gate sw_b vs vs sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 20 ns edges on the 40 um gate
xdg2 gate sw_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsws gate sw_fb vdd vss gate_sense

* low-side freewheel nfet
* 490 ohm at vgs = 2.5 v in ss at 0 c, which dissipates about 2.5 pj of the freewheel at 2.5 v, and 30 pa off at ff
* and 70 c with Vres across it. A longer channel at the same on-resistance leaks less but needs more gate charge
* each flyback than it saves.
xlow1 lx lgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlb1 lgate_b ls_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlb2 lgate_b ls_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off between flybacks, l = 2 for leakage
xlb3 lgate lgate_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb4 lgate lgate_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* freewheel diode, n+ on the substrate inside a guard ring
* 10 um by 10 um carries the tail of up to 100 uA after the low-side window at about 0.7 v
xfree vss lx sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* lx level back in the vdd domain, high above about 1 v
* the pass nfet with its gate at vdd caps the sensed node, and the keeper restores it to vdd
xlxp lx vdd lxs vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlxk lxs lxs_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlxi1 lxs_b lxs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ strong nfet puts the trip near 1 v
xlxi2 lxs_b lxs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlxi3 lx_fb lxs_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlxi4 lx_fb lxs_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off between flybacks, l = 2 for leakage

* damping switch lx to vres, well at vs so that lx up to vs never forward-biases it
xdmp lx dgate vres vs sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* damping drive, the same shifter as the switch
xshd damp damp_b dmid vs vdd vss vs_shifter
xmg1 dgate dmid vs vs sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg2 dgate dmid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdms dgate dmp_fb vdd vss gate_sense

.ends
