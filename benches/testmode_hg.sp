SHIPRO high-gain test-mode bench, one test frame and one frame with no step

.param gain_level={vddl}
.include benches/testmode.spice
.end
