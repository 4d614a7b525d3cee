* libflyback macro

.subckt harvester vdd vres vs lx cv1 cv2 vss

xpump vres vs cv1 cv2 vss pump
xswitch vs lx vres vdd vss sw_in sw_in_b damp damp_b ls_on sw_b sw_fb dmp_fb lx_fb flyback_switch
xoff lx vdd vss rst en vbn off off_detector
xon vs vdd vss sw_b conn_b rst_on clr vbp on on_detector
xrec vs vdd vss sw_b conn_b rst_on clr vbp high recovery
xiref vdd vss vbp vbn ok iref
xseq vdd vss on off ok high sw_fb dmp_fb lx_fb sw_in sw_in_b damp damp_b ls_on rst en rst_on clr conn_b vbn sequencer

* estimated wire loads
* about 0.1 ff/um of metal 1 to 2 and the route lengths of a 300 um by 300 um floorplan
cw_on on vss 10f
cw_high high vss 10f
cw_lx_fb lx_fb vss 10f
cw_off off vss 10f
cw_ok ok vss 15f
cw_vbp vbp vss 20f
cw_vbn vbn vss 25f
cw_sw_in sw_in vss 10f
cw_sw_in_b sw_in_b vss 10f
cw_damp damp vss 10f
cw_damp_b damp_b vss 10f
cw_ls_on ls_on vss 10f
cw_sw_b sw_b vss 15f
cw_sw_fb sw_fb vss 10f
cw_dmp_fb dmp_fb vss 10f
cw_rst rst vss 15f
cw_en en vss 15f
cw_rst_on rst_on vss 15f
cw_clr clr vss 15f
cw_conn_b conn_b vss 15f
cw_lx lx vss 30f
cw_vs vs vss 40f
cw_cv1 cv1 vss 20f
cw_cv2 cv2 vss 20f

.ends
