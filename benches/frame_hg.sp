SHIPRO high-gain frame bench, 2 pA differential for 1.65 ms

* detector signal, out of inA and into inB
idet inA inB 2p

* Hold gain high from the start, so both frames latch high gain at their wake.
.param gain_level={vddl} short_level=0
.include benches/frames.spice
.end
