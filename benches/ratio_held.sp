on-event ratio after a flyback clear, vs ramped at 100 V/s, bias held at a tail current

.include board.spice
.param tail_hold=0.4u
xbias vdd vbp vbn ok 0 held_bias tail={tail_hold}

.include ratio_drive.spice
.end
