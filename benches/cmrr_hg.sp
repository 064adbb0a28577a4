SHIPRO high-gain common-mode bench, dark, differential and common-mode frames

.param gain_level={vddl}
.include benches/cmrr.spice
.end
