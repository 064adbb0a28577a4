* Sequencer in a channel bench

* Release reset after the first clock edge at 5 us: d_cosim holds its outputs at zero until
* Icarus has seen an event, and an earlier release left the sequencer idle for good.
vrstn rstn_a 0 pwl(0 0 7u 0 7.01u {vddl})
xseq frame_a test_a rstn_a gain_a short_a pd_l rst_l sh1_l sh2_l tst_l arm_l busy_l valid_l hg_l ctr_l vddl 0
+ sequencer_drive
.include spice/sequencer_drive.spice
.include build/rtl/sequencer_cosim.spice

* Integrate with Gear: with the trapezoidal rule the sh2 level shifter's edge stopped
* mismatch samples with "timestep too small" (doc/failures.md).
.option method=gear
