* Common-mode bench body

.include benches/supply.spice
.include benches/harness.spice
.include benches/sequencer_bench.spice

* frame and test requests
* A first frame settles the bench, so the dark, differential, common-mode and opposite
* common-mode frames each follow one frame and the same power-down. The last frame runs only
* where the deck sets opposite_frame, and its requests lie beyond the shorter run's end.
vframe frame_a 0 pwl(0 0 20u 0 20.01u {vddl} 40u {vddl} 40.01u 0
+ 1.9m 0 1.90001m {vddl} 1.92m {vddl} 1.92001m 0
+ 3.8m 0 3.80001m {vddl} 3.82m {vddl} 3.82001m 0
+ 5.7m 0 5.70001m {vddl} 5.72m {vddl} 5.72001m 0
+ 7.6m 0 7.60001m {vddl} 7.62m {vddl} 7.62001m 0)
vtest test_a 0 0

* mode pins, gain set by the deck
vgain gain_a 0 {gain_level}
vshort short_a 0 0

* 2 pA differential in the third frame, 2 pA into both inputs in the fourth, 2 pA out of both in the fifth
idet inA inB pwl(0 0 3.75m 0 3.7501m 2p 5.65m 2p 5.6501m 0)
icmA 0 inA pwl(0 0 5.65m 0 5.6501m 2p 7.55m 2p 7.5501m -2p)
icmB 0 inB pwl(0 0 5.65m 0 5.6501m 2p 7.55m 2p 7.5501m -2p)

.csparam opposite_frame={opposite_frame}

.control
set num_threads=1
save v(outra) v(outsa) v(outrb) v(outsb) v(sh1_l) v(sh2_l) v(valid_l)
if opposite_frame > 0
  tran 0.5u 9.45m 0 0.5u
else
  tran 0.5u 7.55m 0 0.5u
end

* Take each frame's samples at the last falls of sh1 and sh2 before its valid rises.
meas tran t_valid_dark when v(valid_l)=0.5 rise=2
meas tran t_sh1_dark when v(sh1_l)=0.5 fall=last from=0 to=$&t_valid_dark
meas tran t_sh2_dark when v(sh2_l)=0.5 fall=last from=0 to=$&t_valid_dark
meas tran held_ra_dark find v(outra) at=$&t_valid_dark
meas tran held_sa_dark find v(outsa) at=$&t_valid_dark
meas tran held_rb_dark find v(outrb) at=$&t_valid_dark
meas tran held_sb_dark find v(outsb) at=$&t_valid_dark
meas tran t_valid_diff when v(valid_l)=0.5 rise=3
meas tran t_sh1_diff when v(sh1_l)=0.5 fall=last from=0 to=$&t_valid_diff
meas tran t_sh2_diff when v(sh2_l)=0.5 fall=last from=0 to=$&t_valid_diff
meas tran held_ra_diff find v(outra) at=$&t_valid_diff
meas tran held_sa_diff find v(outsa) at=$&t_valid_diff
meas tran held_rb_diff find v(outrb) at=$&t_valid_diff
meas tran held_sb_diff find v(outsb) at=$&t_valid_diff
meas tran t_valid_cm when v(valid_l)=0.5 rise=4
meas tran t_sh1_cm when v(sh1_l)=0.5 fall=last from=0 to=$&t_valid_cm
meas tran t_sh2_cm when v(sh2_l)=0.5 fall=last from=0 to=$&t_valid_cm
meas tran held_ra_cm find v(outra) at=$&t_valid_cm
meas tran held_sa_cm find v(outsa) at=$&t_valid_cm
meas tran held_rb_cm find v(outrb) at=$&t_valid_cm
meas tran held_sb_cm find v(outsb) at=$&t_valid_cm

* Take each side's signal sample less its reset sample in one measure, and print the
* held levels again to 12 digits. meas rounds to 7 digits, which on a 1.7 V level can
* hide a common-mode residue under a microvolt.
let side_a = v(outsa) - v(outra)
let side_b = v(outsb) - v(outrb)
meas tran side_a_dark find side_a at=$&t_valid_dark
meas tran side_b_dark find side_b at=$&t_valid_dark
let held_sa_dark = held_ra_dark + side_a_dark
let held_sb_dark = held_rb_dark + side_b_dark
meas tran side_a_diff find side_a at=$&t_valid_diff
meas tran side_b_diff find side_b at=$&t_valid_diff
let held_sa_diff = held_ra_diff + side_a_diff
let held_sb_diff = held_rb_diff + side_b_diff
meas tran side_a_cm find side_a at=$&t_valid_cm
meas tran side_b_cm find side_b at=$&t_valid_cm
let held_sa_cm = held_ra_cm + side_a_cm
let held_sb_cm = held_rb_cm + side_b_cm
set numdgt=12
print held_ra_dark held_sa_dark held_rb_dark held_sb_dark
print held_ra_diff held_sa_diff held_rb_diff held_sb_diff
print held_ra_cm held_sa_cm held_rb_cm held_sb_cm

* measure the opposite common-mode frame
if opposite_frame > 0
  meas tran t_valid_ocm when v(valid_l)=0.5 rise=5
  meas tran t_sh1_ocm when v(sh1_l)=0.5 fall=last from=0 to=$&t_valid_ocm
  meas tran t_sh2_ocm when v(sh2_l)=0.5 fall=last from=0 to=$&t_valid_ocm
  meas tran held_ra_ocm find v(outra) at=$&t_valid_ocm
  meas tran held_sa_ocm find v(outsa) at=$&t_valid_ocm
  meas tran held_rb_ocm find v(outrb) at=$&t_valid_ocm
  meas tran held_sb_ocm find v(outsb) at=$&t_valid_ocm
  meas tran side_a_ocm find side_a at=$&t_valid_ocm
  meas tran side_b_ocm find side_b at=$&t_valid_ocm
  let held_sa_ocm = held_ra_ocm + side_a_ocm
  let held_sb_ocm = held_rb_ocm + side_b_ocm
  print held_ra_ocm held_sa_ocm held_rb_ocm held_sb_ocm
end
.endc
