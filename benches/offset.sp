off detector offset, response and supply current, biased from the reference

.include ../circuits/iref.spice

* bias from the reference, ok loaded as the sequencer loads it
xref vdd 0 vbp vbn ok iref
xokp okb ok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokn okb ok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.include offset_drive.spice
.end
