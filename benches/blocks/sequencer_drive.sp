Sequencer drive demo

* Include the kit header, cells, sequencer model and wrapper
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/rtl/sequencer_cosim.spice
.include $ROOT/spice/sequencer_drive.spice

* Feed the supplies
vl vddl 0 {vddl}
vs vssa 0 0

* Release reset, request one frame, then pulse test for 200 ns inside it
vrstn rstn_a 0 pwl(0 0 5u 0 5.001u {vddl})
vframe frame_a 0 pwl(0 0 20u 0 20.001u {vddl} 50u {vddl} 50.001u 0)
vtest test_a 0 pwl(0 0 500u 0 500.001u {vddl} 500.2u {vddl} 500.201u 0)

* mode pins at unit gain and the full integration
vgain gain_a 0 0
vshort short_a 0 0

xseq frame_a test_a rstn_a gain_a short_a pd_l rst_l sh1_l sh2_l tst_l arm_l busy_l valid_l hg_l ctr_l vddl vssa
+ sequencer_drive

* Load each output like a level shifter input
cpd pd_l 0 20f
crst rst_l 0 20f
csh1 sh1_l 0 20f
csh2 sh2_l 0 20f
ctst tst_l 0 20f
carm arm_l 0 20f
cbusy busy_l 0 20f
cvalid valid_l 0 20f
chg hg_l 0 20f
cctr ctr_l 0 20f

.control
set num_threads=1
echo running one frame and one test frame for 2.1 ms
save v(vddl) v(pd_l) v(rst_l) v(sh1_l) v(sh2_l) v(tst_l) v(valid_l) v(ctr_l) vl#branch
tran 1u 2.1m

* Find the edges at half of VDDL
* Each frame's samples are the last falls of sh1 and sh2 before its valid rises, because sh2
* also falls with sh1 and the bench's reset adds falls of its own. The test frame follows the
* normal one with no idle period between.
let half = 0.5 * v(vddl)[0]
meas tran valid_rise when v(valid_l)=$&half rise=1
meas tran test_valid_rise when v(valid_l)=$&half rise=2
meas tran sh1_fall when v(sh1_l)=$&half fall=last from=0 to=$&valid_rise
meas tran sh2_fall when v(sh2_l)=$&half fall=last from=0 to=$&valid_rise
meas tran test_sh1_fall when v(sh1_l)=$&half fall=last from=0 to=$&test_valid_rise
meas tran tst_rise when v(tst_l)=$&half rise=1
meas tran test_sh2_fall when v(sh2_l)=$&half fall=last from=0 to=$&test_valid_rise
meas tran idle_start when v(pd_l)=$&half rise=last

* Time ctr from the edges of rst around it
* ctr must rise after reset opens and fall after it closes again, in the normal frame's plate
* return. The test frame starts straight from the plate return, so pd stays low across the fall.
meas tran ctr_rise when v(ctr_l)=$&half rise=1
meas tran ctr_fall when v(ctr_l)=$&half fall=1
meas tran ctr_rst_fall when v(rst_l)=$&half fall=last from=0 to=$&ctr_rise
meas tran ctr_rst_rise when v(rst_l)=$&half rise=last from=0 to=$&ctr_fall
meas tran ctr_pd_max max v(pd_l) from=$&ctr_rise to=$&ctr_fall

* Average the supply current once idle
* The test frame reads out until 2.035 ms, so the idle window starts after it.
meas tran idle_current avg vl#branch from=2.05m to=2.1m

* Print the figures
let sh1_fall_us = sh1_fall * 1e6
let sh2_fall_us = sh2_fall * 1e6
let integration_us = (sh2_fall - sh1_fall) * 1e6
let tst_rise_us = tst_rise * 1e6
let test_sh2_fall_us = test_sh2_fall * 1e6
let test_step_us = (test_sh2_fall - tst_rise) * 1e6
let test_integration_us = (test_sh2_fall - test_sh1_fall) * 1e6
let idle_start_us = idle_start * 1e6
let idle_vddl_na = -idle_current * 1e9
let ctr_rise_us = ctr_rise * 1e6
let ctr_fall_us = ctr_fall * 1e6
let ctr_rise_after_rst_us = (ctr_rise - ctr_rst_fall) * 1e6
let ctr_fall_after_rst_us = (ctr_fall - ctr_rst_rise) * 1e6
let ctr_pd_max_v = ctr_pd_max
print sh1_fall_us sh2_fall_us integration_us
print tst_rise_us test_sh2_fall_us test_step_us test_integration_us
print idle_start_us idle_vddl_na
print ctr_rise_us ctr_fall_us ctr_rise_after_rst_us ctr_fall_after_rst_us ctr_pd_max_v
.endc

.end
