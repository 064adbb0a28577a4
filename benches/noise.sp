SHIPRO noise bench, .noise while integrating

.include benches/harness.spice
.include benches/direct_drive.spice

* controls held in the integrate phase
vpd pd_s 0 0
vrst rst_s 0 0
vsh1 sh1_s 0 0
vsh2 sh2_s 0 0
vtst tst_s 0 0

* Give the open integrators and hold nodes an operating point through noiseless conductances.
* At 1 pS the corner sits near 1.6 Hz, far below the 1/T of the CDS transfer, and gmin is cut
* to 1 fS so it cannot pull the nodes instead.
.option gmin=1e-15
gfbA xchan.xcore.outa inA xchan.xcore.outa inA 1e-12
gfbB xchan.xcore.outb inB xchan.xcore.outb inB 1e-12
gholdRA xchan.xcdsra.hold xchan.xcore.outa xchan.xcdsra.hold xchan.xcore.outa 1e-12
gholdSA xchan.xcdssa.hold xchan.xcore.outa xchan.xcdssa.hold xchan.xcore.outa 1e-12
gholdRB xchan.xcdsrb.hold xchan.xcore.outb xchan.xcdsrb.hold xchan.xcore.outb 1e-12
gholdSB xchan.xcdssb.hold xchan.xcore.outb xchan.xcdssb.hold xchan.xcore.outb 1e-12

.control
set num_threads=1
op
print v(xchan.xcore.outa) v(xchan.xcore.outb) v(inA) v(inB) v(outsa)
noise v(xchan.xcore.outa, xchan.xcore.outb) vdda dec 40 0.1 100meg
wrdata noise_ctia.txt onoise_spectrum
noise v(outsa) vdda dec 40 1 100meg
wrdata noise_follower.txt onoise_spectrum
.endc
.end
