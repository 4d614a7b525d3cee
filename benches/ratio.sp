on-event ratio after a flyback clear, vs ramped at 100 V/s

* bias from the reference
xref vdd 0 vbp vbn ok iref

.include ratio_drive.spice
.end
