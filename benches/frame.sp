SHIPRO frame bench, 2 pA differential for 1.65 ms

* detector signal, out of inA and into inB
idet inA inB 2p

.param gain_level=0 short_level=0
.include benches/frames.spice
.end
