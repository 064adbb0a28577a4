SHIPRO common-mode bench, dark, differential and common-mode frames

.include benches/harness.spice
* sequencer
vrstn rstn_a 0 pwl(0 0 2u 0 2.01u {vddl})
vframe frame_a 0 pwl(0 0 5u 0 5.01u {vddl} 25u {vddl} 25.01u 0
+ 1.9m 0 1.90001m {vddl} 1.92m {vddl} 1.92001m 0
+ 3.8m 0 3.80001m {vddl} 3.82m {vddl} 3.82001m 0)
vtest test_a 0 0
xseq frame_a test_a rstn_a pd_l rst_l sh1_l sh2_l tst_l busy_l valid_l vddl 0 sequencer_drive
.include spice/sequencer_drive.spice
.include build/rtl/sequencer_cosim.spice

* 2 pA differential in the second frame, 2 pA into both inputs in the third
idet inA inB pwl(0 0 1.85m 0 1.8501m 2p 3.75m 2p 3.7501m 0)
icmA 0 inA pwl(0 0 3.75m 0 3.7501m 2p)
icmB 0 inB pwl(0 0 3.75m 0 3.7501m 2p)

.control
set num_threads=1
save v(outra) v(outsa) v(outrb) v(outsb) v(sh1_l) v(sh2_l) v(valid_l)
tran 0.5u 5.65m 0 2u
meas tran t_sh1_dark when v(sh1_l)=0.5 fall=1
meas tran t_sh2_dark when v(sh2_l)=0.5 fall=1
meas tran outra_dark find v(outra) when v(valid_l)=0.5 rise=1
meas tran outsa_dark find v(outsa) when v(valid_l)=0.5 rise=1
meas tran outrb_dark find v(outrb) when v(valid_l)=0.5 rise=1
meas tran outsb_dark find v(outsb) when v(valid_l)=0.5 rise=1
meas tran t_sh1_diff when v(sh1_l)=0.5 fall=2
meas tran t_sh2_diff when v(sh2_l)=0.5 fall=2
meas tran outra_diff find v(outra) when v(valid_l)=0.5 rise=2
meas tran outsa_diff find v(outsa) when v(valid_l)=0.5 rise=2
meas tran outrb_diff find v(outrb) when v(valid_l)=0.5 rise=2
meas tran outsb_diff find v(outsb) when v(valid_l)=0.5 rise=2
meas tran t_sh1_cm when v(sh1_l)=0.5 fall=3
meas tran t_sh2_cm when v(sh2_l)=0.5 fall=3
meas tran outra_cm find v(outra) when v(valid_l)=0.5 rise=3
meas tran outsa_cm find v(outsa) when v(valid_l)=0.5 rise=3
meas tran outrb_cm find v(outrb) when v(valid_l)=0.5 rise=3
meas tran outsb_cm find v(outsb) when v(valid_l)=0.5 rise=3
.endc
.end
