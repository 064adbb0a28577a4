SHIPRO core test-gain bench in high gain, half the plate step into Cf1 alone

.param high_gain=1
.include benches/core_gain.spice
.end
