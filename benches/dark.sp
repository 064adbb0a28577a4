SHIPRO dark bench, no detector signal for 1.65 ms

.param gain_level=0 short_level=0
.include benches/frames.spice
.end
