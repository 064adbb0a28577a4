* SHIPRO bench harness

* logic supply; each bench brings VDDA
vddl vddl 0 {vddl}

* 1 uA reference, a PMOS mirror on its own bench supply equal to VDDA
vbench vbench 0 {vdd}
iref_bench refg 0 1u
xrefD refg refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1
xrefO ibias_src refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1
vibias ibias_src ibias 0

* PVDF detector between the inverting inputs
cdet inA inB 90f
rdet inA inB 180g

* channel under test
.include spice/ctia_core.spice
.include spice/channel.spice
xchan inA inB ibias pd_l rst_l sh1_l sh2_l tst_l arm_l hg_l ctr_l outRA outSA outRB outSB vth vtl vdda vddl 0 channel

* next stage: 5 pF on each follower output
cloadRA outRA 0 5p
cloadSA outSA 0 5p
cloadRB outRB 0 5p
cloadSB outSB 0 5p
