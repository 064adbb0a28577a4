SHIPRO dark bench, no detector signal for 1.65 ms

.include benches/harness.spice
.include benches/sequencer_bench.spice

* frame and test requests
vframe frame_a 0 pwl(0 0 20u 0 20.01u {vddl} 40u {vddl} 40.01u 0)
vtest test_a 0 0

.control
set num_threads=1
* sh2 also falls as each frame wakes, so its signal sample is every second fall.
save v(outra) v(outsa) v(outrb) v(outsb) v(sh1_l) v(sh2_l) v(valid_l)
tran 0.5u 1.8m 0 0.5u
meas tran t_sh1 when v(sh1_l)=0.5 fall=1
meas tran t_sh2 when v(sh2_l)=0.5 fall=2
meas tran t_valid when v(valid_l)=0.5 rise=1
meas tran held_ra find v(outra) at=$&t_valid
meas tran held_sa find v(outsa) at=$&t_valid
meas tran held_rb find v(outrb) at=$&t_valid
meas tran held_sb find v(outsb) at=$&t_valid
.endc
.end
