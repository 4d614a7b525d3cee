sequencer timing, loaded by the flyback switch and the inductor, one flyback ended by off and one by the timeout

.include board.spice
.param v_start={vdd}

* supply, reservoir and storage
vsupply supply 0 {vdd}
rsupply supply cres 1
ccres cres 0 10n
ccs vs 0 110p
xl lx cres 0 inductor

* detector outputs and ok, as inverter edges of about 10 ns behind 10 kilohm
von on_source 0 pwl(0 0 20u 0 20.01u {vdd} 21u {vdd} 21.01u 0 60u 0 60.01u {vdd} 61u {vdd} 61.01u 0)
ron on_source on 10k
con on 0 10f
* off near the current peak of the first flyback, held until the sequencer has seen the switch open. The second
* flyback starts with Vs near Vres and only times out.
voff off_source 0 pwl(0 0 21.78u 0 21.79u {vdd} 22.1u {vdd} 22.11u 0)
roff off_source off 10k
coff off 0 10f
vok ok_source 0 pwl(0 0 5u 0 5.01u {vdd})
rok ok_source ok 10k
cok ok 0 15f
vhigh high_source 0 0
rhigh high_source high 10k
chigh high 0 10f

xseq cres 0 on off ok high sw_fb dmp_fb lx_fb sw_in sw_in_b damp damp_b ls_on rst en rst_on clr conn_b vbn sequencer

* the reference that sets the timeout's current, at its operating point, with the wires of its two bias lines
xref cres 0 vbp vbn ref_ok iref
cw_vbp vbp 0 20f
cw_vbn vbn 0 25f

xsw vs lx cres cres 0 sw_in sw_in_b damp damp_b ls_on sw_b sw_fb dmp_fb lx_fb flyback_switch

* gates of the off_detector, the on_detector and the recovery comparator, with their wires
crst rst 0 45f
cen en 0 30f
crst_on rst_on 0 40f
cclr clr 0 30f
cconn_b conn_b 0 20f
csw_b sw_b 0 25f

* the run starts from the operating point with these held, so the reference starts at its working point
.ic v(cres)={vdd} v(lx)={vdd} v(vs)={1.6*vdd}

* step held near 2 ns through each flyback and its low-side window by a 25 MHz sine gated by a window, as in the
* reference bench, and capped at 50 ns between them, where no figure is read
vwave wave 0 sin(0 1 25meg)
vwindow window 0 pwl(0 0 19.5u 0 19.51u 1 25u 1 25.01u 0 59.5u 0 59.51u 1 66u 1 66.01u 0)
bgrid grid 0 v = v(wave)*v(window)
cgrid grid 0 1p

.control
save v(cres) v(lx) i(v.xl.vsense) v(sw_fb) v(xseq.tmo) v(ls_on) v(en) v(rst_on)
tran 2n 80u 0 50n
wrdata sequencer.txt v(cres) v(lx) i(v.xl.vsense) v(sw_fb) v(xseq.tmo) v(ls_on) v(en) v(rst_on)
.endc
.end
