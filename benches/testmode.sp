SHIPRO test-mode bench, one test frame and one frame with no step

.include benches/harness.spice
* sequencer
vrstn rstn_a 0 pwl(0 0 2u 0 2.01u {vddl})
vframe frame_a 0 pwl(0 0 450u 0 450.01u {vddl} 470u {vddl} 470.01u 0)
vtest test_a 0 pwl(0 0 5u 0 5.01u {vddl} 400u {vddl} 400.01u 0)
xseq frame_a test_a rstn_a pd_l rst_l sh1_l sh2_l tst_l busy_l valid_l vddl 0 sequencer_drive
.include spice/sequencer_drive.spice
.include build/rtl/sequencer_cosim.spice

* tester inputs on the test-level pads
rmeterH vth 0 10meg
cmeterH vth 0 20p
rmeterL vtl 0 10meg
cmeterL vtl 0 20p

.control
set num_threads=1
save v(outra) v(outsa) v(outrb) v(outsb) v(sh1_l) v(sh2_l) v(valid_l) v(vth) v(vtl)
tran 0.5u 2.3m 0 2u
meas tran t_sh1 when v(sh1_l)=0.5 fall=1
meas tran t_sh2 when v(sh2_l)=0.5 fall=1
meas tran outra find v(outra) when v(valid_l)=0.5 rise=1
meas tran outsa find v(outsa) when v(valid_l)=0.5 rise=1
meas tran outrb find v(outrb) when v(valid_l)=0.5 rise=1
meas tran outsb find v(outsb) when v(valid_l)=0.5 rise=1
* Read the pads at DC while the test pin holds the bias on after its frame.
meas tran vth_pad avg v(vth) from=300u to=390u
meas tran vtl_pad avg v(vtl) from=300u to=390u
meas tran t_sh1_zero when v(sh1_l)=0.5 fall=2
meas tran t_sh2_zero when v(sh2_l)=0.5 fall=2
meas tran outra_zero find v(outra) when v(valid_l)=0.5 rise=2
meas tran outsa_zero find v(outsa) when v(valid_l)=0.5 rise=2
meas tran outrb_zero find v(outrb) when v(valid_l)=0.5 rise=2
meas tran outsb_zero find v(outsb) when v(valid_l)=0.5 rise=2
.endc
.end
