SHIPRO stability bench, CTIA loop gain by the Tian probe

* supplies and reference, as in the harness
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
iref_bench refg 0 1u
xrefD refg refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1
xrefO ibias refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1

* controls at VDDA level, swapped between runs
vpd pd 0 0
vrst rst 0 {vdd}
vsh sh 0 0
vshb shb 0 {vdd}
vtst tst 0 0
vtstb tstb 0 {vdd}

xbias ibias pd vbp vbcp vbcn vbsf vref vth vtl vdda 0 bias
xdrive tst tstb vth vtl plA plB vdda 0 test_drive

* The loop of ctia_core, rebuilt with a probe between OTA A and its output node
xotaA vref inA oA vbp vbcp vbcn vdda 0 ota
vprobe oA outA dc 0 ac 0
iprobe 0 oA dc 0 ac 0
xotaB vref inB outB vbp vbcp vbcn vdda 0 ota
xcfA1 inA outA cap_cmim w=2.835u l=2.835u m=1
xcfA2 inA outA cap_cmim w=2.835u l=2.835u m=1
xcfA3 inA outA cap_cmim w=2.835u l=2.835u m=1
xcfA4 inA outA cap_cmim w=2.835u l=2.835u m=1
xcfA5 inA outA cap_cmim w=2.835u l=2.835u m=1
xcfA6 inA outA cap_cmim w=2.835u l=2.835u m=1
xcfA7 inA outA cap_cmim w=2.835u l=2.835u m=1
xcfA8 inA outA cap_cmim w=2.835u l=2.835u m=1
xcfB1 inB outB cap_cmim w=2.835u l=2.835u m=1
xcfB2 inB outB cap_cmim w=2.835u l=2.835u m=1
xcfB3 inB outB cap_cmim w=2.835u l=2.835u m=1
xcfB4 inB outB cap_cmim w=2.835u l=2.835u m=1
xcfB5 inB outB cap_cmim w=2.835u l=2.835u m=1
xcfB6 inB outB cap_cmim w=2.835u l=2.835u m=1
xcfB7 inB outB cap_cmim w=2.835u l=2.835u m=1
xcfB8 inB outB cap_cmim w=2.835u l=2.835u m=1
xctA1 plA inA cap_cmim w=2.835u l=2.835u m=1
xctA2 plA inA cap_cmim w=2.835u l=2.835u m=1
xctA3 plA inA cap_cmim w=2.835u l=2.835u m=1
xctA4 plA inA cap_cmim w=2.835u l=2.835u m=1
xctB1 plB inB cap_cmim w=2.835u l=2.835u m=1
xctB2 plB inB cap_cmim w=2.835u l=2.835u m=1
xctB3 plB inB cap_cmim w=2.835u l=2.835u m=1
xctB4 plB inB cap_cmim w=2.835u l=2.835u m=1
xswA inA rst outA 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xswB inB rst outB 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xwiA inA 0 cparasitic c=8f
xwiB inB 0 cparasitic c=8f
xwoA outA 0 cparasitic c=6f
xwoB outB 0 cparasitic c=6f

* detector
cdet inA inB 90f
rdet inA inB 180g

* next stage: the two CDS cells of each side, one of them tracking when sh is high
xcdsRA outA outRA sh shb vbsf vdda 0 cds_sample
xcdsSA outA outSA 0 vdda vbsf vdda 0 cds_sample
xcdsRB outB outRB sh shb vbsf vdda 0 cds_sample
xcdsSB outB outSB 0 vdda vbsf vdda 0 cds_sample
cloadRA outRA 0 5p
cloadSA outSA 0 5p
cloadRB outRB 0 5p
cloadSB outSB 0 5p

* Noiseless 1 pS conductances give the open integrators and the held nodes an operating point.
gfbA outA inA outA inA 1e-12
gfbB outB inB outB inB 1e-12
gholdRA xcdsra.hold outA xcdsra.hold outA 1e-12
gholdSA xcdssa.hold outA xcdssa.hold outA 1e-12
gholdRB xcdsrb.hold outB xcdsrb.hold outB 1e-12
gholdSB xcdssb.hold outB xcdssb.hold outB 1e-12

.control
set num_threads=1
op
let supply = v(vdda)
* Keep the supply as a string, since a vector is lost once the next analysis opens its plot.
set vsup = "$&supply"
* in reset
alter vrst dc = $vsup
alter vsh dc = 0
alter vshb dc = $vsup
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 10 1g
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let v1 = {$voltage_run}.v(oa)
let i1 = {$voltage_run}.i(vprobe)
let loop = -1/(1-1/(2*(i1*v(oa)-v1*i(vprobe))+v1+i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop0_db_reset find loop_db at=10
meas ac fu_reset when loop_db=0
meas ac ph_reset find loop_deg when loop_db=0
let pm = 180 + ph_reset
echo "pm_reset = $&pm"
* integrating while a hold capacitor tracks
alter vrst dc = 0
alter vsh dc = $vsup
alter vshb dc = 0
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 10 1g
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let v1 = {$voltage_run}.v(oa)
let i1 = {$voltage_run}.i(vprobe)
let loop = -1/(1-1/(2*(i1*v(oa)-v1*i(vprobe))+v1+i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop0_db_sample find loop_db at=10
meas ac fu_sample when loop_db=0
meas ac ph_sample find loop_deg when loop_db=0
let pm = 180 + ph_sample
echo "pm_sample = $&pm"
* integrating with both hold capacitors held
alter vrst dc = 0
alter vsh dc = 0
alter vshb dc = $vsup
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 10 1g
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let v1 = {$voltage_run}.v(oa)
let i1 = {$voltage_run}.i(vprobe)
let loop = -1/(1-1/(2*(i1*v(oa)-v1*i(vprobe))+v1+i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop0_db_hold find loop_db at=10
meas ac fu_hold when loop_db=0
meas ac ph_hold find loop_deg when loop_db=0
let pm = 180 + ph_hold
echo "pm_hold = $&pm"
.endc
.end
