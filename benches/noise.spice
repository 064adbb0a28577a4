* Noise bench body

.include benches/supply.spice
.include benches/harness.spice
.param ctr_level={vddl} start_offset=-0.179
.include benches/direct_drive.spice

* controls in the signal sample: integrating, with the signal hold capacitors tracking
* The output noise is read on those hold capacitors, so the 1 pF load sets its bandwidth
* as it does at the sampling instant.
vpd pd_s 0 0
vrst rst_s 0 0
vsh1 sh1_s 0 0
vsh2 sh2_s 0 {vddl}
vtst tst_s 0 0
varm arm_s 0 0

* Give the open integrators and hold nodes an operating point through noiseless conductances,
* which pull each output toward the start from which a normal frame integrates (vref plus
* start_offset, as the linearity bench reads it at tt), with both plates on vctr. Leakage into the
* output through the 1 pS leaves it about 66 mV lower at tt and 70 C.
* At 1 pS the corner sits near 1.6 Hz, far below the 1/T of the CDS transfer. It works only
* because the configuration cuts gmin to 1 fS, so gmin cannot pull the nodes instead.
vstartA startA inA {start_offset}
vstartB startB inB {start_offset}
gfbA xchan.outa startA xchan.outa startA 1e-12
gfbB xchan.outb startB xchan.outb startB 1e-12
gholdRA xchan.xcdsra.hold xchan.outa xchan.xcdsra.hold xchan.outa 1e-12
gholdRB xchan.xcdsrb.hold xchan.outb xchan.xcdsrb.hold xchan.outb 1e-12

* A reference input for .noise, which needs one with an AC value. Nothing else connects to it.
vnoiseRef noiseref 0 dc 0 ac 1
rnoiseRef noiseref 0 1k

* ngspice runs .noise only on its Sparse solver, so this deck leaves the configuration's KLU.
.option sparse

.control
set num_threads=1
op
print v(xchan.outa) v(xchan.outb) v(inA) v(inB) v(outra)
noise v(xchan.xcdssa.hold, xchan.xcdssb.hold) vnoiseref dec 40 0.1 100meg
* Each run leaves its spectrum in one plot and its totals in the next.
wrdata noise_ctia.txt noise1.onoise_spectrum
noise v(outra) vnoiseref dec 40 1 100meg
wrdata noise_follower.txt noise3.onoise_spectrum
.endc
