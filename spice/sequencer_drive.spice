* Sequencer drive

.subckt sequencer_drive frame_a test_a rstn_a gain_a short_a pd_l rst_l sh1_l sh2_l tst_l arm_l busy_l valid_l
+ hg_l ctr_l vddl vssa

* Generate the bench clock
* The control input of d_osc is grounded, which fixes it at 100 kHz. The
* clock has no analog node.
aclock 0 clk sequencer_clock
.model sequencer_clock d_osc cntl_array=[-1 1] freq_array=[100k 100k] duty_cycle=0.5 init_phase=0

* Sense the bench pins
* One threshold at half of VDDL, so a slow bench edge never reads as unknown
abridge [frame_a test_a rstn_a gain_a short_a] [frame test rst_n gain short] sequencer_sense
.model sequencer_sense adc_bridge in_low={vddl/2} in_high={vddl/2}

* Run the RTL in Icarus
* The model sequencer_rtl is written by the build into build/rtl/sequencer_cosim.spice
aseq [clk rst_n frame test gain short] [pd rst sh1 sh2 tst arm busy valid hg ctr] sequencer_rtl

* Start the bench in reset
* d_cosim starts every output at zero before Icarus has run. While the bench
* holds rst_n low, rst, sh1 and sh2 are forced high and pd is forced low, so
* the operating point is solved with the channel biased, in reset and with the
* hold capacitors tracking. The held nodes of a power-down have no DC path,
* and the solver fails on them. pd rises as the bench releases rst_n.
aforce_pd [pd rst_n] pd_held sequencer_keep
aforce_rst [rst ~rst_n] rst_held sequencer_force
aforce_sh1 [sh1 ~rst_n] sh1_held sequencer_force
aforce_sh2 [sh2 ~rst_n] sh2_held sequencer_force
.model sequencer_keep d_and rise_delay=1e-12 fall_delay=1e-12
.model sequencer_force d_or rise_delay=1e-12 fall_delay=1e-12

* Drive to the logic level
adrive [pd_held rst_held sh1_held sh2_held tst arm busy valid ctr] [pd_d rst_d sh1_d sh2_d tst_d arm_d busy_d valid_d ctr_d] sequencer_level
.model sequencer_level dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=5n t_fall=5n

* Buffer every output through a kit cell
xbuf_pd pd_l pd_d vddl vssa sg13g2_buf_1
xbuf_rst rst_l rst_d vddl vssa sg13g2_buf_1
xbuf_sh1 sh1_l sh1_d vddl vssa sg13g2_buf_1
xbuf_sh2 sh2_l sh2_d vddl vssa sg13g2_buf_1
xbuf_tst tst_l tst_d vddl vssa sg13g2_buf_1
xbuf_arm arm_l arm_d vddl vssa sg13g2_buf_1
xbuf_busy busy_l busy_d vddl vssa sg13g2_buf_1
xbuf_valid valid_l valid_d vddl vssa sg13g2_buf_1
xbuf_ctr ctr_l ctr_d vddl vssa sg13g2_buf_1

* Bring hg out without a kit buffer
* hg drives nothing until its level shifter is added, and a buffer here would
* add its leakage to the VDDL current of every bench.
ahg [hg] [hg_l] sequencer_level

.ends sequencer_drive
