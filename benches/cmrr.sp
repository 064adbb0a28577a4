SHIPRO common-mode bench, dark, differential, common-mode and opposite common-mode frames

.param gain_level=0
.param opposite_frame=1
.include benches/cmrr.spice
.end
