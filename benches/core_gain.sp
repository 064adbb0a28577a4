SHIPRO core test-gain bench, opposite plate steps into the dual CTIA core alone

.param high_gain=0
.include benches/core_gain.spice
.end
