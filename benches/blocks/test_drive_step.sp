SHIPRO test drive plate step

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/lvl_shift.spice
.include $ROOT/build/xschem/test_drive.spice

.options reltol=1e-4

* supplies, the drive on its own source
vdda vdda 0 {vdd}
vdrive drive_supply 0 {vdd}
vddl vddl 0 {vddl}
vpd pd 0 0

* 1 uA reference as a PMOS mirror on its own bench supply
vbench bench_supply 0 {vdd}
iref ref_gate 0 1u
xrefDiode ref_gate ref_gate bench_supply bench_supply sg13_hv_pmos w=4u l=4u ng=1 m=1
xrefOut ibias ref_gate bench_supply bench_supply sg13_hv_pmos w=4u l=4u ng=1 m=1

xbias ibias pd 0 vdda vbp vbcp vbcn vbsf vref vth vtl vctr vdda 0 bias

* Drop arm and raise tst at 20 us on the same edge, as the sequencer does in a test frame.
varm arm_src 0 pwl(0 {vddl} 20u {vddl} 20.001u 0)
vtst tst_src 0 pwl(0 0 20u 0 20.001u {vddl})
xbufArm arm_l arm_src vddl 0 sg13g2_buf_1
xbufTst tst_l tst_src vddl 0 sg13g2_buf_1
xshiftArm arm_l arm armb vddl vdda 0 lvl_shift
xshiftTst tst_l tst tstb vddl vdda 0 lvl_shift

xdut arm armb tst tstb vth vtl plA plB 0 drive_supply vctr drive_supply 0 test_drive

* four test units to the held inverting input, and the plate route
vinput input 0 1.1
xctA1 plA input cap_cmim w=2.835u l=2.835u m=1
xctA2 plA input cap_cmim w=2.835u l=2.835u m=1
xctA3 plA input cap_cmim w=2.835u l=2.835u m=1
xctA4 plA input cap_cmim w=2.835u l=2.835u m=1
xctB1 plB input cap_cmim w=2.835u l=2.835u m=1
xctB2 plB input cap_cmim w=2.835u l=2.835u m=1
xctB3 plB input cap_cmim w=2.835u l=2.835u m=1
xctB4 plB input cap_cmim w=2.835u l=2.835u m=1
crouteA plA 0 5f
crouteB plB 0 5f

.control
set num_threads=1
echo "test_drive_step: transient of one plate step"
tran 2n 50u

* settled levels before the step and 30 us after it
meas tran plate_a_before avg v(plA) from=18u to=20u
meas tran plate_b_before avg v(plB) from=18u to=20u
meas tran plate_a_final avg v(plA) from=49u to=50u
meas tran plate_b_final avg v(plB) from=49u to=50u
meas tran vth_final avg v(vth) from=49u to=50u
meas tran vtl_final avg v(vtl) from=49u to=50u
let plate_a_step_v = plate_a_final - plate_a_before
let plate_b_step_v = plate_b_final - plate_b_before
let pad_step_v = vth_final - vtl_final
echo "plate_a_step_v = $&plate_a_step_v"
echo "plate_b_step_v = $&plate_b_step_v"
echo "pad_step_v = $&pad_step_v"

* larger departure of a plate step from the pad step
* Each level is measured against the rounded pad levels, because meas keeps only seven digits.
let high_a = v(plA) - vth_final
let low_a = v(plA) - vtl_final
let high_b = v(plB) - vth_final
let low_b = v(plB) - vtl_final
let high_pad = v(vth) - vth_final
let low_pad = v(vtl) - vtl_final
meas tran high_a_before avg high_a from=18u to=20u
meas tran low_a_final avg low_a from=49u to=50u
meas tran low_b_before avg low_b from=18u to=20u
meas tran high_b_final avg high_b from=49u to=50u
meas tran high_pad_final avg high_pad from=49u to=50u
meas tran low_pad_final avg low_pad from=49u to=50u
let pad_error = high_pad_final - low_pad_final
let error_a = abs(high_a_before - low_a_final - pad_error)
let error_b = abs(high_b_final - low_b_before - pad_error)
let step_error_pct = 100*max(error_a, error_b)/abs(pad_step_v)
echo "step_error_pct = $&step_error_pct"

* last exit from a 0.1% band around each final level
let after = time gt 20u
let band = 1e-3*abs(pad_step_v)
let outside_a = (abs(v(plA) - plate_a_final) gt band)*after
let outside_b = (abs(v(plB) - plate_b_final) gt band)*after
let settle_a_us = (vecmax(time*outside_a) - 20u)*1e6
let settle_b_us = (vecmax(time*outside_b) - 20u)*1e6
echo "settle_a_us = $&settle_a_us"
echo "settle_b_us = $&settle_b_us"

* static current of the drive, before and after the step
meas tran before_current avg i(vdrive) from=15u to=20u
meas tran after_current avg i(vdrive) from=45u to=50u
let static_pa = max(abs(before_current), abs(after_current))*1e12
echo "static_pa = $&static_pa"
.endc
.end
