SHIPRO common-mode bench, dark, differential and common-mode frames

.param gain_level=0
.include benches/cmrr.spice
.end
