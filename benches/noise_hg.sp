SHIPRO high-gain noise bench, .noise while integrating

.param gain_level={vddl}
.include benches/noise.spice
.end
