SHIPRO wake bench, power-down release held in reset

.include benches/harness.spice
.include benches/direct_drive.spice

* The run starts from the operating point in power-down, which is the fully leaked state.
* A second release follows 100 us of power-down from the active state.
vpd pd_s 0 pwl(0 {vddl} 20u {vddl} 20.01u 0 150u 0 150.01u {vddl} 250u {vddl} 250.01u 0)
vrst rst_s 0 {vddl}
* hold capacitors tracking, as the sequencer keeps them while Cf is shorted
vsh1 sh1_s 0 {vddl}
vsh2 sh2_s 0 {vddl}
vtst tst_s 0 0

.control
set num_threads=1
save v(xchan.outa) v(xchan.outb)
tran 0.1u 400u 0 0.2u
wrdata wake.txt v(xchan.outa) v(xchan.outb)
.endc
.end
