current drawn from Cres by each block, over one flyback period of the whole macro

.include board.spice
.param v_start={vdd}

ccres cres 0 10n
ccs vs 0 110p
xl lx cres 0 inductor
vam_vdd cres vdd 0
vam_vres cres vres 0
xt cv1 cv2 0 transducer
xhold xon.set_b on high dmp_fb 0 step_hold

* run end, 0.1 ms after the second closing
xend sw_fb timer 0 run_end closings=2 delay=0.1m

* the macro's top level with an ammeter in each block's vdd pin
* the instance lines must match circuits/harvester.spice apart from the vdd nets, which a unit test checks
vm_switch vdd vdd_switch 0
vm_off vdd vdd_off 0
vm_on vdd vdd_on 0
vm_rec vdd vdd_rec 0
vm_iref vdd vdd_iref 0
vm_seq vdd vdd_seq 0
xpump vres vs cv1 cv2 0 pump
xswitch vs lx vres vdd_switch 0 sw_in sw_in_b damp damp_b ls_on sw_b sw_fb dmp_fb lx_fb flyback_switch
xoff lx vdd_off 0 rst en vbn off off_detector
xon vs vdd_on 0 sw_b conn_b rst_on clr vbp on on_detector
xrec vs vdd_rec 0 sw_b conn_b rst_on clr vbp high recovery
xiref vdd_iref 0 vbp vbn ok iref
xseq vdd_seq 0 on off ok high sw_fb dmp_fb lx_fb sw_in sw_in_b damp damp_b ls_on rst en rst_on clr conn_b vbn sequencer

* estimated wire loads, as in the macro
cw_on on 0 10f
cw_high high 0 10f
cw_lx_fb lx_fb 0 10f
cw_off off 0 10f
cw_ok ok 0 15f
cw_vbp vbp 0 20f
cw_vbn vbn 0 25f
cw_sw_in sw_in 0 10f
cw_sw_in_b sw_in_b 0 10f
cw_damp damp 0 10f
cw_damp_b damp_b 0 10f
cw_ls_on ls_on 0 10f
cw_sw_b sw_b 0 15f
cw_sw_fb sw_fb 0 10f
cw_dmp_fb dmp_fb 0 10f
cw_rst rst 0 15f
cw_en en 0 15f
cw_rst_on rst_on 0 15f
cw_clr clr 0 15f
cw_conn_b conn_b 0 15f
cw_lx lx 0 30f
cw_vs vs 0 40f
cw_cv1 cv1 0 20f
cw_cv2 cv2 0 20f

.ic v(cres)={vdd} v(lx)={vdd} v(vs)={vdd} v(cv1)={vdd} v(cv2)={vdd}

* The run starts from the operating point with the supply up, so each block draws at the settled bias of the
* reference; the reference's settle node is held low through the operating point, so ok is low and the sequencer
* holds its power-up state there, and ok rises about 0.1 ms into the run. The divider top plates of the on_detector
* and the recovery start discharged, as at power-up, so that their mid nodes divide from 0 V.
.ic v(xiref.settle)=0 v(xon.vs_top)=0 v(xon.vdd_top)=0 v(xrec.vs_top)=0 v(xrec.vdd_top)=0

* gear integration, because the trapezoidal rule rang on the block ammeters after each flyback, and the split
* of that ringing between the flyback window and the rest of the period moved a block's share by up to 100 pA
.options method=gear
.control
save v(cres) v(sw_fb) v(rst) i(v.xl.vsense) i(vm_switch) i(vm_off) i(vm_on) i(vm_rec) i(vm_iref) i(vm_seq) v(timer)
stop when v(timer) > 1
tran 5u 45m
wrdata quiescent.txt v(cres) v(sw_fb) v(rst) i(v.xl.vsense) i(vm_switch) i(vm_off) i(vm_on) i(vm_rec)
+ i(vm_iref) i(vm_seq)
.endc
.end
