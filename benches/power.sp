SHIPRO power bench, power-down then one frame

.include benches/supply.spice
.include benches/harness.spice
.include benches/sequencer_bench.spice
.include benches/leak.spice

* Power down from 7 us, leak the held nodes from 160 us to 180 us, then run a frame.
vleak leak 0 pwl(0 0 160u 0 160.01u 1 180u 1 180.01u 0)

* frame and test requests
vframe frame_a 0 pwl(0 0 250u 0 250.01u {vddl} 270u {vddl} 270.01u 0)
vtest test_a 0 0

* mode pins at unit gain and the full integration
vgain gain_a 0 0
vshort short_a 0 0

.control
set num_threads=1
save i(vdda) i(vddl) i(vibias) v(vdda) v(vddl)
tran 0.5u 1.6m 0 0.5u
* Count VDDA, VDDL and whatever still flows into ibias.
let isum = -i(vdda) - i(vddl) + i(vibias)
let psum = -i(vdda)*v(vdda) - i(vddl)*v(vddl) + i(vibias)*v(vdda)
* Take power-down current soon after entry and again in the leaked state.
meas tran ipd_early avg isum from=100u to=150u
meas tran ipd_leaked avg isum from=200u to=250u
meas tran pact avg psum from=500u to=1.5m
let pd_early_na = ipd_early*1e9
let pd_leaked_na = ipd_leaked*1e9
let pd_na = max(pd_early_na, pd_leaked_na)
let active_uw = pact*1e6
print pd_early_na pd_leaked_na pd_na active_uw
.endc
.end
