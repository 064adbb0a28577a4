SHIPRO frame bench, 2 pA differential for 1.65 ms

.include benches/supply.spice
.include benches/harness.spice
.include benches/sequencer_bench.spice
.include benches/leak.spice
vleak leak 0 pwl(0 0 10u 0 10.01u 1 30u 1 30.01u 0)

* frame and test requests
* The first frame starts from the leaked state, the second after 70 us of power-down.
vframe frame_a 0 pwl(0 0 40u 0 40.01u {vddl} 60u {vddl} 60.01u 0 1.85m 0 1.85001m {vddl} 1.87m {vddl} 1.87001m 0)
vtest test_a 0 0

* detector signal, out of inA and into inB
idet inA inB 2p

.control
set num_threads=1
* sh2 also falls as each frame wakes, so its signal sample is every second fall.
save v(outra) v(outsa) v(outrb) v(outsb) v(sh1_l) v(sh2_l) v(valid_l)
tran 0.5u 3.65m 0 0.5u
meas tran t_sh1 when v(sh1_l)=0.5 fall=1
meas tran t_sh2 when v(sh2_l)=0.5 fall=2
meas tran t_valid when v(valid_l)=0.5 rise=1
meas tran held_ra find v(outra) at=$&t_valid
meas tran held_sa find v(outsa) at=$&t_valid
meas tran held_rb find v(outrb) at=$&t_valid
meas tran held_sb find v(outsb) at=$&t_valid
meas tran t_sh1_2 when v(sh1_l)=0.5 fall=2
meas tran t_sh2_2 when v(sh2_l)=0.5 fall=4
meas tran t_valid_2 when v(valid_l)=0.5 rise=2
meas tran held_ra_2 find v(outra) at=$&t_valid_2
meas tran held_sa_2 find v(outsa) at=$&t_valid_2
meas tran held_rb_2 find v(outrb) at=$&t_valid_2
meas tran held_sb_2 find v(outsb) at=$&t_valid_2
.endc
.end
