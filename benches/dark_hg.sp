SHIPRO high-gain dark bench, no detector signal for 1.65 ms

.param gain_level={vddl} short_level=0
.include benches/frames.spice
.end
