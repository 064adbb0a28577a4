* SHIPRO channel

.subckt channel inA inB ibias pd_l rst_l sh1_l sh2_l tst_l arm_l hg_l ctr_l outRA outSA outRB outSB vth vtl vdda vddl vssa

* control level shifters
xlsPd pd_l pd pdb vddl vdda vssa lvl_shift
xlsRst rst_l rst rstb vddl vdda vssa lvl_shift
xlsSh1 sh1_l sh1 sh1b vddl vdda vssa lvl_shift
xlsSh2 sh2_l sh2 sh2b vddl vdda vssa lvl_shift
xlsTst tst_l tst tstb vddl vdda vssa lvl_shift
xlsArm arm_l arm armb vddl vdda vssa lvl_shift
xlsHg hg_l hg hgb vddl vdda vssa lvl_shift
xlsCtr ctr_l ctr ctrb vddl vdda vssa lvl_shift

* bias network, on the full test step
xbias ibias pd hg hgb vbp vbcp vbcn vbsf vref vth vtl vctr vdda vssa bias

* test charge drive
xdrive arm armb tst tstb vth vtl plA plB ctr ctrb vctr vdda vssa test_drive

* dual CTIA core
xcore inA inB outA outB vref rst plA plB vbp vbcp vbcn hg hgb vdda vssa ctia_core

* correlated double sampling
xcdsRA outA outRA sh1 sh1b vbsf pdb rst vdda vssa cds_sample
xcdsSA outA outSA sh2 sh2b vbsf pdb rst vdda vssa cds_sample
xcdsRB outB outRB sh1 sh1b vbsf pdb rst vdda vssa cds_sample
xcdsSB outB outSB sh2 sh2b vbsf pdb rst vdda vssa cds_sample

.ends channel
