SHIPRO linearity frame, detector current iin set by the bench

* detector signal, out of inA and into inB
idet inA inB {iin}

.param gain_level=0 short_level=0
.include benches/frames.spice
.end
