SHIPRO CTIA start level, window and full scale with the centring step
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/test_drive.spice
.include $ROOT/build/xschem/cds_sample.spice
.include $ROOT/build/core/ctia_core.spice

.options reltol=1e-5 abstol=1e-13 vntol=1e-7 method=gear
.param sign=1 charge=45e-15 hg_level=0 tint=200e-6 istart=50e-6

* supplies and 1 uA references
vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vbench bench_supply 0 {vdd}
iref ref_gate 0 1u
xrefDiode ref_gate ref_gate bench_supply bench_supply sg13_hv_pmos w=4u l=4u ng=1 m=1
xrefOut ibias ref_gate bench_supply bench_supply sg13_hv_pmos w=4u l=4u ng=1 m=1
xrefOutW ibiasW ref_gate bench_supply bench_supply sg13_hv_pmos w=4u l=4u ng=1 m=1

* gain mode
vhg hg 0 {hg_level*vdd}
vhgb hgb 0 {(1-hg_level)*vdd}

* channel bias, test drive and core
xbias ibias pd hg hgb vbp vbcp vbcn vbsf vref vth vtl vctr vdda 0 bias
xdrive 0 vdda 0 vdda vth vtl plA plB ctr ctrb vctr vdda 0 test_drive
xcore inA inB outA outB vref rst plA plB vbp vbcp vbcn hg hgb vdda 0 ctia_core

* normal frame: reset opens at 20 us, plates step at 25 us, reset sample held from 40 us
vrst rst 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
vctr ctr 0 pwl(0 0 25u 0 25.002u {vdd})
vctrb ctrb 0 pwl(0 {vdd} 25u {vdd} 25.002u 0)
vsh1 sh1 0 pwl(0 {vdd} 40u {vdd} 40.01u 0)
vsh1b sh1b 0 pwl(0 0 40u 0 40.01u {vdd})

* detector and a ramp of charge from 50 us
cdet inA inB 90f
rdet inA inB 180g
idet inA inB pwl(0 0 {istart} 0 {istart+10n} {sign*charge/tint})

* CDS cells, signal side tracking
xcdsRA outA outRA sh1 sh1b vbsf pdb rst vdda 0 cds_sample
xcdsSA outA outSA vdda 0 vbsf pdb rst vdda 0 cds_sample
xcdsRB outB outRB sh1 sh1b vbsf pdb rst vdda 0 cds_sample
xcdsSB outB outSB vdda 0 vbsf pdb rst vdda 0 cds_sample
cloadRA outRA 0 5p
cloadSA outSA 0 5p
cloadRB outRB 0 5p
cloadSB outSB 0 5p

* window OTA on a bias of its own, as in ota_dc
xbiasW ibiasW pd 0 vdda vbpW vbcpW vbcnW vbsfW vrefW vthW vtlW vctrW vdda 0 bias
vdiff innW vrefW dc 0
xamp vrefW innW outW vbpW vbcpW vbcnW vdda 0 ota
xloadW outW 0 cap_cmim w=25.77u l=25.77u m=1
cwireW outW 0 20f

.control
set num_threads=1
save v(outA) v(outB) v(inA) v(inB) v(vref) v(vctr) v(vtl) v(outW) v(vrefW) v(outRA) v(outSA) v(outRB) v(outSB)
let tint = 200e-6

* window: the output range with the open-loop gain within 6 dB of its peak
echo "ctia_range: window of the OTA"
op
let vref_w = v(vrefW)
set vref_level = "$&vref_w"
dc vdiff -20m 20m 10u
meas dc coarse_offset when v(outW)=$vref_level
let start = coarse_offset - 1.5m
let stop = coarse_offset + 1.5m
dc vdiff $&start $&stop 0.25u
let gain = -deriv(v(outW))
let peak = vecmax(gain)
let inside = gain ge peak/2
let low_edge = vecmin(v(outW)*inside + 10*(1 - inside))
let high_edge = vecmax(v(outW)*inside - 10*(1 - inside))
let peak_db = db(peak)
set swing_low = "$&low_edge"
set swing_high = "$&high_edge"
set peak_gain = "$&peak_db"
echo "swing_low_v = $swing_low"
echo "swing_high_v = $swing_high"
echo "peak_gain_db = $peak_gain"

* one frame per mode and sign
foreach mode 0 1
foreach sign 1 -1
alterparam hg_level=$mode
alterparam sign=$sign
if $mode > 0
  alterparam charge=22.5e-15
  set target_level = 17.5e-15
  set gain_name = high
else
  alterparam charge=45e-15
  set target_level = 35e-15
  set gain_name = default
end
if $sign > 0
  set side = pos
else
  set side = neg
end
if $mode > 0
  set tag = high_$side
else
  set tag = default_$side
end
reset
echo "ctia_range: frame in $gain_name gain, $tag input"
tran 20n 255u 0 50n

* levels in reset, after the step and at the reset sample
meas tran vref_v find v(vref) at=19u
meas tran vtl_v find v(vtl) at=24u
meas tran vctr_v find v(vctr) at=24u
meas tran reset_a find v(outA) at=19u
meas tran start_a find v(outA) at=39.9u
meas tran start_b find v(outB) at=39.9u
meas tran in_a0 find v(inA) at=49.9u
meas tran in_b0 find v(inB) at=49.9u
let shift_mv = (reset_a - start_a)*1e3
let step_mv = (vctr_v - vtl_v)*1e3
echo "vref_v_$tag = $&vref_v"
echo "vctr_v_$tag = $&vctr_v"
echo "step_mv_$tag = $&step_mv"
echo "start_a_v_$tag = $&start_a"
echo "start_b_v_$tag = $&start_b"
echo "shift_mv_$tag = $&shift_mv"

* vctr dip as the plates join it
meas tran vctr_low min v(vctr) from=25u to=39u
let dip_mv = (vctr_v - vctr_low)*1e3
echo "vctr_dip_mv_$tag = $&dip_mv"

* drift after the reset sample, before the input starts
meas tran late_a find v(outA) at=49.9u
meas tran late_b find v(outB) at=49.9u
meas tran held_a find v(outA) at=40u
meas tran held_b find v(outB) at=40u
let drift_a_uv = (late_a - held_a)*1e6
let drift_b_uv = (late_b - held_b)*1e6
echo "drift_a_uv_$tag = $&drift_a_uv"
echo "drift_b_uv_$tag = $&drift_b_uv"

* Cf from the move between a quarter and a half of the charge
let t1 = 50e-6 + 10n + 0.25*tint
let t2 = 50e-6 + 10n + 0.5*tint
meas tran a1 find v(outA) at=$&t1
meas tran a2 find v(outA) at=$&t2
meas tran b1 find v(outB) at=$&t1
meas tran b2 find v(outB) at=$&t2
let quarter_move = (abs(a2 - a1) + abs(b2 - b1))/2
if $mode > 0
  let cf_ff = 22.5e-15*0.25/quarter_move*1e15
else
  let cf_ff = 45e-15*0.25/quarter_move*1e15
end
echo "cf_ff_$tag = $&cf_ff"

* rooms from the start to the window edges, and full scale on the schematic Cf
let above_a = $swing_high - start_a
let below_a = start_a - $swing_low
let above_b = $swing_high - start_b
let below_b = start_b - $swing_low
if $sign > 0
  let room = min(above_a, below_b)
else
  let room = min(below_a, above_b)
end
let room_above_mv = 1e3*min(above_a, above_b)
let room_below_mv = 1e3*min(below_a, below_b)
let room_mv = 1e3*room
let full_scale_fc = room*cf_ff
echo "room_above_mv_$tag = $&room_above_mv"
echo "room_below_mv_$tag = $&room_below_mv"
echo "room_mv_$tag = $&room_mv"
echo "full_scale_fc_$tag = $&full_scale_fc"

* outputs and gain of each side at the target charge
if $mode > 0
  let tq = 50e-6 + 10n + $target_level*tint/22.5e-15
  let tq0 = tq - 1e-15*tint/22.5e-15
  let tq1 = tq + 1e-15*tint/22.5e-15
else
  let tq = 50e-6 + 10n + $target_level*tint/45e-15
  let tq0 = tq - 2e-15*tint/45e-15
  let tq1 = tq + 2e-15*tint/45e-15
end
meas tran out_a_t find v(outA) at=$&tq
meas tran out_b_t find v(outB) at=$&tq
meas tran oa0 find v(outA) at=$&tq0
meas tran oa1 find v(outA) at=$&tq1
meas tran ia0 find v(inA) at=$&tq0
meas tran ia1 find v(inA) at=$&tq1
meas tran ob0 find v(outB) at=$&tq0
meas tran ob1 find v(outB) at=$&tq1
meas tran ib0 find v(inB) at=$&tq0
meas tran ib1 find v(inB) at=$&tq1
let gain_a_db = db(abs((oa1 - oa0)/(ia1 - ia0)))
let gain_b_db = db(abs((ob1 - ob0)/(ib1 - ib0)))
let below_peak_a_db = $peak_gain - gain_a_db
let below_peak_b_db = $peak_gain - gain_b_db
echo "out_a_target_v_$tag = $&out_a_t"
echo "out_b_target_v_$tag = $&out_b_t"
echo "gain_a_target_db_$tag = $&gain_a_db"
echo "gain_b_target_db_$tag = $&gain_b_db"
echo "below_peak_a_db_$tag = $&below_peak_a_db"
echo "below_peak_b_db_$tag = $&below_peak_b_db"

* CDS difference at the end of the ramp
meas tran sa find v(outSA) at=254u
meas tran ra find v(outRA) at=254u
meas tran sb find v(outSB) at=254u
meas tran rb find v(outRB) at=254u
let cds_mv = ((sa - ra) - (sb - rb))*1e3
echo "cds_mv_$tag = $&cds_mv"
destroy
end
end
.endc
.end
