SHIPRO noise bench, .noise while integrating

.param gain_level=0
.include benches/noise.spice
.end
