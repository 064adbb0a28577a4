SHIPRO high-gain common-mode bench, dark, differential and common-mode frames

.param gain_level={vddl}
.param opposite_frame=0
.include benches/cmrr.spice
.end
