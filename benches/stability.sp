SHIPRO stability bench, CTIA loop gain from port-level AC at vref

* supplies and reference, as in the harness
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
iref_bench refg 0 1u
xrefD refg refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1
xrefO ibias refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1

* controls at VDDA level, swapped between runs
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 {vdd}
vsh sh 0 {vdd}
vshb shb 0 0
vtst tst 0 0
vtstb tstb 0 {vdd}

xbias ibias pd 0 vdda vbp vbcp vbcn vbsf vref_bias vth vtl vctr vdda 0 bias
xdrive tst tstb tst tstb vth vtl plA plB 0 vdda vctr vdda 0 test_drive

* Drive both non-inverting inputs from a source in series with vref. Since both OTAs
* follow in common, the detector carries no current and the loop is the common-mode one,
* whose feedback factor is the larger, so its margin is the smaller.
vstim vref_bias vref dc 0 ac 1
.include spice/ctia_core.spice
vhg hg 0 0
vhgb hgb 0 {vdd}
xcore inA inB outA outB vref rst plA plB vbp vbcp vbcn hg hgb vdda 0 ctia_core

* detector
cdet inA inB 90f
rdet inA inB 180g

* next stage: the two CDS cells of each side, one of them tracking when sh is high
xcdsRA outA outRA sh shb vbsf pdb rst vdda 0 cds_sample
xcdsSA outA outSA 0 vdda vbsf pdb rst vdda 0 cds_sample
xcdsRB outB outRB sh shb vbsf pdb rst vdda 0 cds_sample
xcdsSB outB outSB 0 vdda vbsf pdb rst vdda 0 cds_sample
cloadRA outRA 0 5p
cloadSA outSA 0 5p
cloadRB outRB 0 5p
cloadSB outSB 0 5p

* Noiseless 1 pS conductances give the open integrators and the held nodes an operating point,
* which pull each integrating output toward the centred start of a normal frame (vref plus
* start_offset, as the linearity bench reads it at tt). Leakage into the output through the 1 pS
* leaves it about 27 mV lower at tt. In reset the closed switch holds the output at vref.
.param start_offset=-0.179
vstartA startA inA {start_offset}
vstartB startB inB {start_offset}
gfbA outA startA outA startA 1e-12
gfbB outB startB outB startB 1e-12
gholdRA xcdsra.hold outA xcdsra.hold outA 1e-12
gholdSA xcdssa.hold outA xcdssa.hold outA 1e-12
gholdRB xcdsrb.hold outB xcdsrb.hold outB 1e-12
gholdSB xcdssb.hold outB xcdssb.hold outB 1e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdda)
* Keep the supply as a string, since a vector is lost once the next analysis opens its plot.
set vsup = "$&supply"

* The input node follows G = L/(1 + L) of the source at the core's vref port, whatever the
* feedback network is, so L = G/(1 - G). In reset G is the follower's own transfer.
* Set each state's controls, then run it
foreach state 1 2 3
  if $state = 1
    set name = reset
    alter vrst dc = $vsup
    alter vsh dc = $vsup
    alter vshb dc = 0
  end
  if $state = 2
    set name = sample
    alter vrst dc = 0
    alter vsh dc = $vsup
    alter vshb dc = 0
  end
  if $state = 3
    set name = hold
    alter vrst dc = 0
    alter vsh dc = 0
    alter vshb dc = $vsup
  end
  echo "stability: loop of the $name state"
  ac dec 40 10 1g
  let follow = v(inA)/v(vref)
  let loop = follow/(1 - follow)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac loop0_db find loop_db at=10
  meas ac fu when loop_db=0
  meas ac phase find loop_deg when loop_db=0
  set loopfile = loop_$name
  wrdata $loopfile loop_db loop_deg
  let pm = 180 + phase
  let fu_mhz = fu/1e6
  echo "loop0_db_$name = $&loop0_db"
  echo "fu_mhz_$name = $&fu_mhz"
  echo "pm_$name = $&pm"
end
.endc
.end
