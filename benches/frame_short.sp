SHIPRO short frame bench, 2 pA differential for 0.82 ms

* detector signal, out of inA and into inB
idet inA inB 2p

* Hold short high from the start, so both frames latch the short integration at their wake.
.param gain_level=0 short_level={vddl}
.include benches/frames.spice
.end
