SHIPRO supply-step bench, 50 mV on VDDA in mid-integration of a 2 pA frame

.include benches/harness.spice
.include benches/sequencer_bench.spice

* Step VDDA by 50 mV with a 1 us edge halfway through the third frame's integration.
vdda vdda 0 pwl(0 {vdd} 4.53m {vdd} 4.531m {vdd + 0.05})

* Request three frames: the first settles the bench, the second is the reference.
vframe frame_a 0 pwl(0 0 20u 0 20.01u {vddl} 40u {vddl} 40.01u 0
+ 1.83m 0 1.83001m {vddl} 1.85m {vddl} 1.85001m 0
+ 3.64m 0 3.64001m {vddl} 3.66m {vddl} 3.66001m 0)
vtest test_a 0 0

* mode pins at unit gain and the full integration
vgain gain_a 0 0
vshort short_a 0 0

* detector signal, out of inA and into inB
idet inA inB 2p

.control
set num_threads=1
save v(outra) v(outsa) v(outrb) v(outsb) v(sh1_l) v(sh2_l) v(valid_l)
tran 0.5u 5.45m 0 0.5u

* Take each frame's samples at the last falls of sh1 and sh2 before its valid rises.
meas tran t_valid_ref when v(valid_l)=0.5 rise=2
meas tran t_sh1_ref when v(sh1_l)=0.5 fall=last from=0 to=$&t_valid_ref
meas tran t_sh2_ref when v(sh2_l)=0.5 fall=last from=0 to=$&t_valid_ref
meas tran held_ra_ref find v(outra) at=$&t_valid_ref
meas tran held_sa_ref find v(outsa) at=$&t_valid_ref
meas tran held_rb_ref find v(outrb) at=$&t_valid_ref
meas tran held_sb_ref find v(outsb) at=$&t_valid_ref
meas tran t_valid_step when v(valid_l)=0.5 rise=3
meas tran t_sh1_step when v(sh1_l)=0.5 fall=last from=0 to=$&t_valid_step
meas tran t_sh2_step when v(sh2_l)=0.5 fall=last from=0 to=$&t_valid_step
meas tran held_ra_step find v(outra) at=$&t_valid_step
meas tran held_sa_step find v(outsa) at=$&t_valid_step
meas tran held_rb_step find v(outrb) at=$&t_valid_step
meas tran held_sb_step find v(outsb) at=$&t_valid_step
.endc
.end
