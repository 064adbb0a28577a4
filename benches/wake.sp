SHIPRO wake bench, power-down release held in reset

.include benches/harness.spice
.include benches/direct_drive.spice

* The run starts biased and in reset, powers down at 5 us and releases at 50 us from the fully
* leaked state. A second release follows 100 us of power-down from the active state.
vpd pd_s 0 pwl(0 0 5u 0 5.01u {vddl} 50u {vddl} 50.01u 0 150u 0 150.01u {vddl} 250u {vddl} 250.01u 0)

* Emulate seconds of power-down: bench switches pull each held node to the rail that its
* junctions leak to, from 10 us to 30 us, and are open otherwise.
vleak leak 0 pwl(0 0 10u 0 10.01u 1 30u 1 30.01u 0)
.model leak_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
sleakP xchan.xbias.hold_p vdda leak 0 leak_switch
sleakS xchan.xbias.hold_s vdda leak 0 leak_switch
sleakR xchan.vref 0 leak 0 leak_switch
sleakC xchan.vbcp 0 leak 0 leak_switch
sleakN xchan.vbcn 0 leak 0 leak_switch
sleakH vth 0 leak 0 leak_switch
sleakL vtl 0 leak 0 leak_switch
sleakA xchan.outa 0 leak 0 leak_switch
sleakB xchan.outb 0 leak 0 leak_switch
vrst rst_s 0 {vddl}
* hold capacitors tracking, as the sequencer keeps them while Cf is shorted
vsh1 sh1_s 0 {vddl}
vsh2 sh2_s 0 {vddl}
vtst tst_s 0 0

* Gear integration here: with the trapezoidal rule Newton fails on the pd edge of the
* second release (a failure note in doc/failures.md).
.option method=gear

.control
set num_threads=1
save v(xchan.outa) v(xchan.outb)
tran 0.1u 400u 0 0.2u
wrdata wake.txt v(xchan.outa) v(xchan.outb)
.endc
.end
