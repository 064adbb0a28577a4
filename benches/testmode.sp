SHIPRO test-mode bench, one test frame and one frame with no step

.param zero_frame=1 gain_level=0
.include benches/testmode.spice
.end
