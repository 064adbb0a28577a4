SHIPRO high-gain noise bench, .noise while integrating

.param gain_level={vddl} ctr_level={vddl} start_offset=-0.179
.include benches/noise.spice
.end
