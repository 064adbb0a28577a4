SHIPRO wake bench, power-down release held in reset

.include benches/supply.spice
.include benches/harness.spice
.param gain_level=0 ctr_level=0
.include benches/direct_drive.spice

* The run starts biased and in reset, powers down at 5 us and releases at 50 us from the fully
* leaked state. A second release follows 100 us of power-down from the active state.
vpd pd_s 0 pwl(0 0 5u 0 5.01u {vddl} 50u {vddl} 50.01u 0 150u 0 150.01u {vddl} 250u {vddl} 250.01u 0)

.include benches/leak.spice
vleak leak 0 pwl(0 0 10u 0 10.01u 1 30u 1 30.01u 0)
vrst rst_s 0 {vddl}

* hold capacitors open in power-down and tracking when awake, as the sequencer drives them
vsh1 sh1_s 0 pwl(0 {vddl} 5u {vddl} 5.01u 0 50u 0 50.01u {vddl} 150u {vddl} 150.01u 0 250u 0 250.01u {vddl})
vsh2 sh2_s 0 pwl(0 {vddl} 5u {vddl} 5.01u 0 50u 0 50.01u {vddl} 150u {vddl} 150.01u 0 250u 0 250.01u {vddl})
vtst tst_s 0 0
varm arm_s 0 0

* Gear integration here: with the trapezoidal rule Newton fails on the pd edge of the
* second release (a failure note in doc/failures.md). At a reltol of 1e-4 the bench
* reference's gate (refg) stopped the third release at ff_70C.
.option method=gear reltol=3e-5

.control
set num_threads=1
save v(xchan.outa) v(xchan.outb)
* bias and follower nodes, for their excursions beyond the rails
set rail_nodes = ( v(vdda) v(xchan.xbias.pdb) v(xchan.xbias.ref_drain) v(xchan.xbias.sink_p) v(xchan.xbias.gate_p) v(xchan.xbias.hold_p) v(xchan.xbias.sink_s) v(xchan.xbias.gate_s) v(xchan.xbias.hold_s) v(xchan.xbias.ref_top) v(xchan.xbias.ref_tap) v(xchan.xbias.cascode_tap) v(xchan.xbias.ref_inject) v(xchan.xbias.test_top) v(xchan.xbias.high_tap) v(xchan.xbias.mid_tap) v(xchan.xbias.low_tap) v(xchan.xbias.selected_tap) v(xchan.xbias.test_inject) v(xchan.vbp) v(xchan.vbcp) v(xchan.vbcn) v(xchan.vbsf) v(xchan.vref) v(vth) v(vtl) v(ina) v(inb) v(xchan.xcdsra.cas) v(xchan.xcdsra.hold) v(xchan.xcdsra.mid) v(outra) v(xchan.xcdssa.cas) v(xchan.xcdssa.hold) v(xchan.xcdssa.mid) v(outsa) v(xchan.xcdsrb.cas) v(xchan.xcdsrb.hold) v(xchan.xcdsrb.mid) v(outrb) v(xchan.xcdssb.cas) v(xchan.xcdssb.hold) v(xchan.xcdssb.mid) v(outsb) )
save $rail_nodes
tran 0.1u 400u 0 0.2u
wrdata wake.txt v(xchan.outa) v(xchan.outb)
set wr_vecnames
set wr_singlescale
wrdata rails.txt $rail_nodes
.endc
.end
