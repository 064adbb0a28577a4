SHIPRO power bench, power-down then one frame

.include benches/harness.spice
.include benches/sequencer_bench.spice

* frame and test requests
vframe frame_a 0 pwl(0 0 250u 0 250.01u {vddl} 270u {vddl} 270.01u 0)
vtest test_a 0 0

.control
set num_threads=1
save i(vdda) i(vddl) i(vibias) v(vdda) v(vddl)
tran 0.5u 1.6m 0 0.5u
* Count VDDA, VDDL and whatever still flows into ibias.
let isum = -i(vdda) - i(vddl) + i(vibias)
let psum = -i(vdda)*v(vdda) - i(vddl)*v(vddl) + i(vibias)*v(vdda)
meas tran ipd avg isum from=200u to=250u
meas tran pact avg psum from=500u to=1.5m
let pd_na = ipd*1e9
let active_uw = pact*1e6
print pd_na active_uw
.endc
.end
