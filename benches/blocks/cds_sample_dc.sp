cds_sample block bench: follower gain, input range, pedestal, settling and supply current
.include $ROOT/build/xschem/cds_sample.spice

.options reltol=1e-4 method=gear

* supplies
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}

* follower bias from a unit diode on its own supply
ibias vbsf 0 1u
xdiode vbsf vbsf vbias vbias sg13_hv_pmos w=4u l=4u ng=1 m=1

* Power-down pulls vbsf to VDDA from 40 us through the bias block's own pull-up size.
vpdb pdb 0 dc {vdd} pwl(0 {vdd} 40u {vdd} 40.01u 0)
xpullup vbsf pdb vbias vbias sg13_hv_pmos w=1u l=1u ng=1 m=1

* input source behind 50 kOhm (rhigh, 1 um x 35.2 um)
* The source lets go at power-down, as the CTIA output does in the channel.
vsrc src 0 dc 0.8 pwl(0 0.8 9u 0.8 9.01u 1.1 19u 1.1 19.01u 1.4 29u 1.4 29.01u 1.1)
xrsrc src src_out 0 rhigh w=1u l=35.2u m=1 b=0
.model source_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
vsource_on source_on 0 pwl(0 1 40u 1 40.01u 0)
ssource src_out in source_on 0 source_switch

* track while sh is high, hold from 8 us to 10.5 us of each period, open in power-down
vsh sh 0 dc {vdd} pwl(0 {vdd} 8u {vdd} 8.01u 0 10.5u 0 10.51u {vdd} 18u {vdd} 18.01u 0 20.5u 0 20.51u {vdd}
+ 28u {vdd} 28.01u 0 30.5u 0 30.51u {vdd} 38u {vdd} 38.01u 0)
vshb shb 0 dc 0 pwl(0 0 8u 0 8.01u {vdd} 10.5u {vdd} 10.51u 0 18u 0 18.01u {vdd} 20.5u {vdd} 20.51u 0
+ 28u 0 28.01u {vdd} 30.5u {vdd} 30.51u 0 38u 0 38.01u {vdd})

xdut in out sh shb vbsf pdb 0 vdda 0 cds_sample
cload out 0 5p

.control
set num_threads=1
save v(in) v(out) v(xdut.hold) v(vbsf) i(vdda)

* sweep the tracked input for the follower gain
echo "cds_sample_dc: dc sweep of the hold node"
dc vsrc 0 2.5 5m
let hold = v(xdut.hold)
let slope = deriv(v(out)) / deriv(hold)
meas dc gain find slope when v(xdut.hold)=1.1
let npoints = length(hold)
let mid = 0
let k = 0
while k < npoints
  if hold[k] < 1.1
    let mid = k
  end
  let k = k + 1
end
let low = mid
let k = mid
while k >= 0
  if slope[k] >= 0.999
    let low = k
  else
    break
  end
  let k = k - 1
end
let high = mid
let k = mid
while k < npoints - 2
  if slope[k] >= 0.999
    let high = k
  else
    break
  end
  let k = k + 1
end
let range_low_v = hold[low]
let range_high_v = hold[high]
echo "range_low_v = $&range_low_v"
echo "range_high_v = $&range_high_v"

* sample 0.8, 1.1, 1.4 and 1.1 V, then power down
echo "cds_sample_dc: transient of four samples and power-down"
tran 5n 100u
meas tran hold_08_before find v(xdut.hold) at=7.9u
meas tran hold_08_after find v(xdut.hold) at=8.5u
meas tran hold_11_before find v(xdut.hold) at=17.9u
meas tran hold_11_after find v(xdut.hold) at=18.5u
meas tran hold_14_before find v(xdut.hold) at=27.9u
meas tran hold_14_after find v(xdut.hold) at=28.5u
let pedestal_08_mv = 1000 * (hold_08_after - hold_08_before)
let pedestal_11_mv = 1000 * (hold_11_after - hold_11_before)
let pedestal_14_mv = 1000 * (hold_14_after - hold_14_before)
echo "pedestal_08_mv = $&pedestal_08_mv"
echo "pedestal_11_mv = $&pedestal_11_mv"
echo "pedestal_14_mv = $&pedestal_14_mv"

* settling of out after the 0.3 V steps at 10.5 us (up) and 30.5 us (down)
* Time is counted from the sh edge, so it includes the source and switch RC.
meas tran out_up_final find v(out) at=17.9u
meas tran out_down_final find v(out) at=37.9u
let up_band = out_up_final - 1m
let down_band = out_down_final + 1m
meas tran t_up when v(out)=up_band cross=last from=10.5u to=17.9u
meas tran t_down when v(out)=down_band cross=last from=30.5u to=37.9u
let settle_up_us = 1e6 * (t_up - 10.51u)
let settle_down_us = 1e6 * (t_down - 30.51u)
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"

* supply current while tracking
meas tran supply_avg avg i(vdda) from=37u to=37.9u
let supply_ua = -1e6 * supply_avg
echo "supply_ua = $&supply_ua"

* Power-down current is taken 50 us after the edge, with the hold and out pulled to VDDA.
meas tran pd_supply_avg avg i(vdda) from=90u to=100u
let pd_supply_na = abs(1e9 * pd_supply_avg)
echo "pd_supply_na = $&pd_supply_na"
.endc
.end
