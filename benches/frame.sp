SHIPRO frame bench, 2 pA differential for 1.65 ms

.include benches/harness.spice
* sequencer
vrstn rstn_a 0 pwl(0 0 2u 0 2.01u {vddl})
vframe frame_a 0 pwl(0 0 5u 0 5.01u {vddl} 25u {vddl} 25.01u 0)
vtest test_a 0 0
xseq frame_a test_a rstn_a pd_l rst_l sh1_l sh2_l tst_l busy_l valid_l vddl 0 sequencer_drive
.include spice/sequencer_drive.spice
.include build/rtl/sequencer_cosim.spice

* detector signal, out of inA and into inB
idet inA inB 2p

.control
set num_threads=1
save v(outra) v(outsa) v(outrb) v(outsb) v(sh1_l) v(sh2_l) v(valid_l)
tran 0.5u 1.8m 0 2u
meas tran t_sh1 when v(sh1_l)=0.5 fall=1
meas tran t_sh2 when v(sh2_l)=0.5 fall=1
meas tran outra find v(outra) when v(valid_l)=0.5 rise=1
meas tran outsa find v(outsa) when v(valid_l)=0.5 rise=1
meas tran outrb find v(outrb) when v(valid_l)=0.5 rise=1
meas tran outsb find v(outsb) when v(valid_l)=0.5 rise=1
.endc
.end
