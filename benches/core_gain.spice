* Core test-gain bench, opposite plate steps into the dual CTIA core alone

.include build/xschem/bias.spice
.include build/xschem/cds_sample.spice
.include build/core/ctia_core.spice

* supplies and the 1 uA reference, as in the channel harness
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
iref_bench refg 0 1u
xrefD refg refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1
xrefO ibias refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1

* bias on, its test levels unused
vpd pd 0 0
xbias ibias pd 0 vdda vbp vbcp vbcn vbsf vref vth vtl vctr vdda 0 bias

* Step the plates with opposite sign at 35 us, each source behind 10 kOhm of rhigh with 100 ns
* edges. The step is 0.5 V in the default gain and half that in high gain, as the bias block's
* vth tap gives it.
.param plate_step={0.5 / (1 + high_gain)}
vplA plA_src 0 pwl(0 {0.5 + plate_step} 35u {0.5 + plate_step} 35.1u 0.5)
vplB plB_src 0 pwl(0 0.5 35u 0.5 35.1u {0.5 + plate_step})
xrplA plA_src plA 0 rhigh w=1u l=7.4u m=1 b=0
xrplB plB_src plB 0 rhigh w=1u l=7.4u m=1 b=0

* Release reset at 20 us with a 20 ns edge.
vrst rst_src 0 pwl(0 {vdd} 20u {vdd} 20.02u 0)
xrrst rst_src rst 0 rhigh w=1u l=7.4u m=1 b=0

* gain set by the deck, held from the start
vhg hg 0 {high_gain * vdd}
vhgb hgb 0 {(1 - high_gain) * vdd}
xcore inA inB outA outB vref rst plA plB vbp vbcp vbcn hg hgb vdda 0 ctia_core

* detector
cdet inA inB 90f
rdet inA inB 180g

* next stage as in the channel: both holds track in reset, the reset holds until 30 us, and
* the signal holds again from 40 us to 50 us
vsh1 sh1 0 pwl(0 {vdd} 30u {vdd} 30.02u 0)
vsh1b sh1b 0 pwl(0 0 30u 0 30.02u {vdd})
vsh2 sh2 0 pwl(0 {vdd} 20u {vdd} 20.02u 0 40u 0 40.02u {vdd} 50u {vdd} 50.02u 0)
vsh2b sh2b 0 pwl(0 0 20u 0 20.02u {vdd} 40u {vdd} 40.02u 0 50u 0 50.02u {vdd})
vpdb pdb 0 {vdd}
xcdsRA outA outRA sh1 sh1b vbsf pdb rst vdda 0 cds_sample
xcdsSA outA outSA sh2 sh2b vbsf pdb rst vdda 0 cds_sample
xcdsRB outB outRB sh1 sh1b vbsf pdb rst vdda 0 cds_sample
xcdsSB outB outSB sh2 sh2b vbsf pdb rst vdda 0 cds_sample
cloadRA outRA 0 5p
cloadSA outSA 0 5p
cloadRB outRB 0 5p
cloadSB outSB 0 5p

.option method=gear

.control
set num_threads=1
save v(outA) v(outB) v(plA) v(plB) v(hg) v(hgb)
echo "core_gain: reset release and plate step"
* Read the outputs just before each hold opens, as the channel samples them.
tran 20n 52u 0 20n
meas tran out_a_before find v(outA) at=29.99u
meas tran out_b_before find v(outB) at=29.99u
meas tran plate_a_before find v(plA) at=29.99u
meas tran plate_b_before find v(plB) at=29.99u
meas tran out_a_after find v(outA) at=49.99u
meas tran out_b_after find v(outB) at=49.99u
meas tran plate_a_after find v(plA) at=49.99u
meas tran plate_b_after find v(plB) at=49.99u
meas tran hg_level find v(hg) at=49.99u
meas tran hgb_level find v(hgb) at=49.99u
.endc
