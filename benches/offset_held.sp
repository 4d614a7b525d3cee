off detector offset, response and supply current, bias held at a tail current

.include board.spice
.param tail_hold=0.4u
xbias vdd vbp vbn ok 0 held_bias tail={tail_hold}

.include offset_drive.spice
.end
