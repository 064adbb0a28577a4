* Two frames from the leaked power-down state

.include benches/supply.spice
.include benches/harness.spice
.include benches/sequencer_bench.spice
.include benches/leak.spice
vleak leak 0 pwl(0 0 10u 0 10.01u 1 30u 1 30.01u 0)

* frame and test requests
* The first frame starts from the leaked state, the second after 70 us of power-down.
vframe frame_a 0 pwl(0 0 40u 0 40.01u {vddl} 60u {vddl} 60.01u 0 1.85m 0 1.85001m {vddl} 1.87m {vddl} 1.87001m 0)
vtest test_a 0 0

* mode pins, set by the deck
vgain gain_a 0 {gain_level}
vshort short_a 0 {short_level}

.control
set num_threads=1
save v(outra) v(outsa) v(outrb) v(outsb) v(rst_l) v(sh1_l) v(sh2_l) v(valid_l) v(ina) v(inb)
save v(xchan.outa) v(xchan.outb) v(xchan.vref) v(xchan.xcdsra.hold) v(xchan.xcdssa.hold) v(xchan.xcdsrb.hold) v(xchan.xcdssb.hold)
tran 0.5u 3.65m 0 0.5u

* Take each frame's samples at the last falls of sh1 and sh2 before its valid rises, because
* the bench's start and every wake add falls of their own.
meas tran t_valid when v(valid_l)=0.5 rise=1
meas tran t_sh1 when v(sh1_l)=0.5 fall=last from=0 to=$&t_valid
meas tran t_sh2 when v(sh2_l)=0.5 fall=last from=0 to=$&t_valid
meas tran held_ra find v(outra) at=$&t_valid
meas tran held_sa find v(outsa) at=$&t_valid
meas tran held_rb find v(outrb) at=$&t_valid
meas tran held_sb find v(outsb) at=$&t_valid
meas tran t_valid_2 when v(valid_l)=0.5 rise=2
meas tran t_sh1_2 when v(sh1_l)=0.5 fall=last from=0 to=$&t_valid_2
meas tran t_sh2_2 when v(sh2_l)=0.5 fall=last from=0 to=$&t_valid_2
meas tran held_ra_2 find v(outra) at=$&t_valid_2
meas tran held_sa_2 find v(outsa) at=$&t_valid_2
meas tran held_rb_2 find v(outrb) at=$&t_valid_2
meas tran held_sb_2 find v(outsb) at=$&t_valid_2

* Take how far each hold lags its CTIA output as it opens, and the inputs at the same instants
let lag_wave_ra = v(xchan.outa) - v(xchan.xcdsra.hold)
let lag_wave_sa = v(xchan.outa) - v(xchan.xcdssa.hold)
let lag_wave_rb = v(xchan.outb) - v(xchan.xcdsrb.hold)
let lag_wave_sb = v(xchan.outb) - v(xchan.xcdssb.hold)
meas tran lag_ra find lag_wave_ra at=$&t_sh1
meas tran lag_sa find lag_wave_sa at=$&t_sh2
meas tran lag_rb find lag_wave_rb at=$&t_sh1
meas tran lag_sb find lag_wave_sb at=$&t_sh2
meas tran hold_ra find v(xchan.xcdsra.hold) at=$&t_sh1
meas tran hold_sa find v(xchan.xcdssa.hold) at=$&t_sh2
meas tran hold_rb find v(xchan.xcdsrb.hold) at=$&t_sh1
meas tran hold_sb find v(xchan.xcdssb.hold) at=$&t_sh2
meas tran in_ra find v(ina) at=$&t_sh1
meas tran in_sa find v(ina) at=$&t_sh2
meas tran in_rb find v(inb) at=$&t_sh1
meas tran in_sb find v(inb) at=$&t_sh2
meas tran lag_ra_2 find lag_wave_ra at=$&t_sh1_2
meas tran lag_sa_2 find lag_wave_sa at=$&t_sh2_2
meas tran lag_rb_2 find lag_wave_rb at=$&t_sh1_2
meas tran lag_sb_2 find lag_wave_sb at=$&t_sh2_2
meas tran hold_ra_2 find v(xchan.xcdsra.hold) at=$&t_sh1_2
meas tran hold_sa_2 find v(xchan.xcdssa.hold) at=$&t_sh2_2
meas tran hold_rb_2 find v(xchan.xcdsrb.hold) at=$&t_sh1_2
meas tran hold_sb_2 find v(xchan.xcdssb.hold) at=$&t_sh2_2
meas tran in_ra_2 find v(ina) at=$&t_sh1_2
meas tran in_sa_2 find v(ina) at=$&t_sh2_2
meas tran in_rb_2 find v(inb) at=$&t_sh1_2
meas tran in_sb_2 find v(inb) at=$&t_sh2_2

* Take each output's start against vref at the second frame's reset sample, and the time from
* the opening of reset, from which the detector's current already integrates
meas tran t_open_2 when v(rst_l)=0.5 fall=last from=0 to=$&t_sh1_2
meas tran start_a find v(xchan.outa) at=$&t_sh1_2
meas tran start_b find v(xchan.outb) at=$&t_sh1_2
meas tran vref_start find v(xchan.vref) at=$&t_sh1_2
.endc
