SHIPRO model: CDS hold and source follower

* supplies and reference, as in the channel harness
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
iref_bench refg 0 1u
xrefD refg refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1
xrefO ibias refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1

* bias on
vpd pd 0 0
xbias ibias pd 0 vdda vbp vbcp vbcn vbsf vref vth vtl vctr vdda 0 bias

* one sampler tracking a source at vref, reset open, followers on, 5 pF load
* The source is set to the bias block's vref once it has settled, and does not follow it,
* so the noise of vref stays out of the hold node.
vlevel in_level 0 dc 1.1
vin in in_level dc 0 ac 1
vsh sh 0 {vdd}
vshb shb 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
xcds in out sh shb vbsf pdb rst vdda 0 cds_sample
cload out 0 5p

* A noiseless 1 pS conductance gives the hold node its level once the switch opens.
ghold xcds.hold in xcds.hold in 1e-12

* ngspice runs .noise only on its Sparse solver, so this deck leaves the configuration's KLU.
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let level_ref = v(vref)
alter vlevel dc = $&level_ref
let supply = v(vdda)
* Keep the supply as a string, since a vector is lost once the next analysis opens its plot.
set vsup = "$&supply"
destroy

* Sweep the input across the output range, tracking
dc vin -1.3 1.6 0.01
wrdata follower.txt v(out)
destroy

* Track bandwidth of the hold node and the follower's gain
ac dec 20 1k 100meg
let hold_gain = mag(v(xcds.hold))
let out_gain = mag(v(out))
wrdata hold_ac.txt hold_gain out_gain
destroy

* Noise on the hold node while tracking, all of which the opening switch freezes
noise v(xcds.hold) vin dec 20 1 1g
echo "model hold_noise_v $&noise2.onoise_total"
wrdata hold_noise.txt noise1.onoise_spectrum
destroy all

* Open the switch and read the follower's own noise at its output
alter vsh dc = 0
alter vshb dc = $vsup
noise v(out) vin dec 20 1 100meg
echo "model follower_noise_v $&noise2.onoise_total"
wrdata follower_noise.txt noise1.onoise_spectrum
.endc
.end
