SHIPRO noise bench, .noise while integrating

.param gain_level=0 ctr_level={vddl} start_offset=-0.179
.include benches/noise.spice
.end
