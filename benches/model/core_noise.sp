SHIPRO model: OTA noise of the dual CTIA core in reset

* supplies and reference, as in the channel harness
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
iref_bench refg 0 1u
xrefD refg refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1
xrefO ibias refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1

* bias on, plates on vtl
vpd pd 0 0
xbias ibias pd 0 vdda vbp vbcp vbcn vbsf vref vth vtl vctr vdda 0 bias
eplA plA 0 vtl 0 1
eplB plB 0 vtl 0 1

* Close reset, so each OTA follows vref and its output carries its own input noise. Noise of
* the shared bias reaches both outputs alike, so the difference holds only what is
* uncorrelated between the sides.
vrst rst 0 {vdd}
vhg hg 0 0
vhgb hgb 0 {vdd}
xcore inA inB outA outB vref rst plA plB vbp vbcp vbcn hg hgb vdda 0 ctia_core

* A reference input for .noise, which needs one with an AC value. Nothing else connects to it.
vnoiseRef noiseref 0 dc 0 ac 1
rnoiseRef noiseref 0 1k

* ngspice runs .noise only on its Sparse solver, so this deck leaves the configuration's KLU.
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(outA, outB) vnoiseref dec 20 1 10meg
wrdata noise_ota.txt noise1.onoise_spectrum
.endc
.end
