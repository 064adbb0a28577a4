SHIPRO high-gain test-mode bench, one test frame

.param zero_frame=0 gain_level={vddl}
.include benches/testmode.spice
.end
