SHIPRO OTA around its operating point

.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/ota.spice

.options reltol=1e-4

* supplies, the OTA on its own source
vdda vdda 0 {vdd}
vamp amp_supply 0 {vdd}
vpd pd 0 0

* 1 uA reference as a PMOS mirror on its own bench supply
vbench bench_supply 0 {vdd}
iref ref_gate 0 1u
xrefDiode ref_gate ref_gate bench_supply bench_supply sg13_hv_pmos w=4u l=4u ng=1 m=1
xrefOut ibias ref_gate bench_supply bench_supply sg13_hv_pmos w=4u l=4u ng=1 m=1

xbias ibias pd 0 vdda vbp vbcp vbcn vbsf vref vth vtl vctr vdda 0 bias

* OTA in open loop, its inverting input offset from vref
vdiff inn vref dc 0 ac 0
xamp vref inn out vbp vbcp vbcn amp_supply 0 ota

* load of one tracking hold capacitor and wiring
xload out 0 cap_cmim w=25.77u l=25.77u m=1
cwire out 0 20f

.control
set num_threads=1
op
let vref_v = v(vref)
set vref_level = "$&vref_v"
echo "vref_v = $&vref_v"

* find the input offset that puts the output at vref
echo "ota_dc: coarse open-loop sweep"
dc vdiff -20m 20m 10u
meas dc coarse_offset when v(out)=$vref_level
let start = coarse_offset - 1m
let stop = coarse_offset + 1m

* sweep 1 mV either side for the gain curve and the swing
echo "ota_dc: fine open-loop sweep"
dc vdiff $&start $&stop 0.25u
meas dc input_offset when v(out)=$vref_level
let gain = -deriv(v(out))
let peak_gain_db = db(vecmax(gain))
let inside = gain ge vecmax(gain)/2
let swing_low_v = vecmin(v(out)*inside + 10*(1 - inside))
let swing_high_v = vecmax(v(out)*inside - 10*(1 - inside))
let offset_mv = input_offset*1e3
echo "offset_mv = $&offset_mv"
echo "peak_gain_db = $&peak_gain_db"
echo "swing_low_v = $&swing_low_v"
echo "swing_high_v = $&swing_high_v"
* gain at the top of a test frame, 0.3 V above vref
let top_level = $vref_level + 0.3
let gain_db_curve = db(gain)
meas dc gain_top_db find gain_db_curve when v(out)=$&top_level
echo "gain_top_db = $&gain_top_db"

* hold the output at vref and take the supply current
echo "ota_dc: operating point with the output at vref"
alter vdiff dc = $&input_offset
op
let out_v = v(out)
let supply_ua = -i(vamp)*1e6
echo "out_v = $&out_v"
echo "supply_ua = $&supply_ua"

* A wire into a gate closes the follower, so its loop gain is this open-loop gain with the same load.
echo "ota_dc: open-loop ac"
alter vdiff ac = 1
ac dec 40 1 1g
let loop_db = db(-v(out))
let loop_deg = 180/pi*cph(-v(out))
meas ac gain_db find loop_db at=1
meas ac unity when loop_db=0
meas ac phase find loop_deg when loop_db=0
let unity_mhz = unity/1e6
let pm_deg = 180 + phase
echo "gain_db = $&gain_db"
echo "unity_mhz = $&unity_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
