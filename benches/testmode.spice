* Test-mode bench body

.include benches/supply.spice
.include benches/harness.spice
.include benches/sequencer_bench.spice

* frame and test requests
vframe frame_a 0 pwl(0 0 550u 0 550.01u {vddl} 570u {vddl} 570.01u 0)
vtest test_a 0 pwl(0 0 20u 0 20.01u {vddl} 500u {vddl} 500.01u 0)

* mode pins, gain set by the deck
vgain gain_a 0 {gain_level}
vshort short_a 0 0

* tester inputs on the test-level pads
rmeterH vth 0 10meg
cmeterH vth 0 20p
rmeterL vtl 0 10meg
cmeterL vtl 0 20p

* The zero-step frame after the hold runs only where the deck sets zero_frame, because it is three
* quarters of the run and the high-gain deck reads the test frame alone.
.csparam zero_frame={zero_frame}

.control
set num_threads=1
save v(outra) v(outsa) v(outrb) v(outsb) v(sh1_l) v(sh2_l) v(valid_l) v(vth) v(vtl) v(xchan.hg) v(xchan.hgb)
if zero_frame > 0
  tran 0.5u 2.4m 0 0.5u
else
  tran 0.5u 0.52m 0 0.5u
end

* Take each frame's samples at the last falls of sh1 and sh2 before its valid rises.
meas tran t_valid when v(valid_l)=0.5 rise=1
meas tran t_sh1 when v(sh1_l)=0.5 fall=last from=0 to=$&t_valid
meas tran t_sh2 when v(sh2_l)=0.5 fall=last from=0 to=$&t_valid
meas tran held_ra find v(outra) at=$&t_valid
meas tran held_sa find v(outsa) at=$&t_valid
meas tran held_rb find v(outrb) at=$&t_valid
meas tran held_sb find v(outsb) at=$&t_valid
* Read the pads at DC while the test pin holds the bias on after its frame.
meas tran vth_pad avg v(vth) from=400u to=490u
meas tran vtl_pad avg v(vtl) from=400u to=490u
* Read the gain pins of the core, which pick the ideal gain.
meas tran hg_level avg v(xchan.hg) from=400u to=490u
meas tran hgb_level avg v(xchan.hgb) from=400u to=490u
if zero_frame > 0
  meas tran t_valid_zero when v(valid_l)=0.5 rise=2
  meas tran t_sh1_zero when v(sh1_l)=0.5 fall=last from=0 to=$&t_valid_zero
  meas tran t_sh2_zero when v(sh2_l)=0.5 fall=last from=0 to=$&t_valid_zero
  meas tran held_ra_zero find v(outra) at=$&t_valid_zero
  meas tran held_sa_zero find v(outsa) at=$&t_valid_zero
  meas tran held_rb_zero find v(outrb) at=$&t_valid_zero
  meas tran held_sb_zero find v(outsb) at=$&t_valid_zero
end
.endc
