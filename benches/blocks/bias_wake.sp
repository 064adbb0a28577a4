bias block wake and power-down bench
.include $ROOT/build/xschem/bias.spice

.include $ROOT/build/xschem/ota.spice
.include $ROOT/build/xschem/cds_sample.spice
.include $ROOT/build/xschem/test_drive.spice

* load the bias lines with the channel's own blocks, and feed the reference
.subckt bias_loads ibias vbp vbcp vbcn vbsf vref vth vtl vctr arm armb tst tstb pd pdb bench_supply load_supply
Iref ref_gate 0 1u
XMref ref_gate ref_gate bench_supply bench_supply sg13_hv_pmos w=4u l=4u ng=1 m=1
XMout ibias ref_gate bench_supply bench_supply sg13_hv_pmos w=4u l=4u ng=1 m=1

* hold both OTAs as followers on vref, as the CTIAs sit in reset
Vota_a load_supply ota_supply_a 0
xotaA vref outA outA vbp vbcp vbcn ota_supply_a 0 ota
xotaB vref outB outB vbp vbcp vbcn load_supply 0 ota

* track the outputs with the four sample cells, whose loads hang on vbsf
Vsample_a load_supply sample_supply_a 0
xcdsRA outA heldRA pdb pd vbsf pdb load_supply sample_supply_a 0 cds_sample
xcdsSA outA heldSA pdb pd vbsf pdb load_supply load_supply 0 cds_sample
xcdsRB outB heldRB pdb pd vbsf pdb load_supply load_supply 0 cds_sample
xcdsSB outB heldSB pdb pd vbsf pdb load_supply load_supply 0 cds_sample

* switch the test plates between vth and vtl onto four Ctest units each
Vinput input 0 1.1
xdrive arm armb tst tstb vth vtl plate_a plate_b 0 load_supply vctr load_supply 0 test_drive
XCa1 plate_a input cap_cmim w=2.79u l=2.79u m=1
XCa2 plate_a input cap_cmim w=2.79u l=2.79u m=1
XCa3 plate_a input cap_cmim w=2.79u l=2.79u m=1
XCa4 plate_a input cap_cmim w=2.79u l=2.79u m=1
XCb1 plate_b input cap_cmim w=2.79u l=2.79u m=1
XCb2 plate_b input cap_cmim w=2.79u l=2.79u m=1
XCb3 plate_b input cap_cmim w=2.79u l=2.79u m=1
XCb4 plate_b input cap_cmim w=2.79u l=2.79u m=1
.ends

* set supplies and controls
Vbench bench_supply 0 {vdd}
Vload load_supply 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
Vtst tst 0 pwl(0 0 220u 0 220.01u {vdd})
Vtstb tstb 0 pwl(0 {vdd} 220u {vdd} 220.01u 0)

* wake copy a at 220 us after 210 us of power-down
Vdda adda 0 {vdd}
Vpda apd 0 pwl(0 0 10u 0 10.01u {vdd} 220u {vdd} 220.01u 0)
Vpdba apdb 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 220u 0 220.01u {vdd})
Vina aref aibias 0
Xa aibias apd 0 adda avbp avbcp avbcn avbsf avref avth avtl avctr adda 0 bias
Xla aref avbp avbcp avbcn avbsf avref avth avtl avctr high low low high apd apdb bench_supply load_supply bias_loads

* wake copy b at 10 us from the power-down operating point, held nodes at 0 V
Vddb bdda 0 {vdd}
Vpdb bpd 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
Vpdbb bpdb 0 pwl(0 0 10u 0 10.01u {vdd})
Vinb bref bibias 0
Xb bibias bpd 0 bdda bvbp bvbcp bvbcn bvbsf bvref bvth bvtl bvctr bdda 0 bias
Xlb bref bvbp bvbcp bvbcn bvbsf bvref bvth bvtl bvctr tstb tst tst tstb bpd bpdb bench_supply load_supply bias_loads

* wake copy c at 10 us with held nodes at the rail their junctions leak to
Vddc cdda 0 {vdd}
Vinc cref cibias 0
Xc cibias bpd 0 cdda cvbp cvbcp cvbcn cvbsf cvref cvth cvtl cvctr cdda 0 bias
Xlc cref cvbp cvbcp cvbcn cvbsf cvref cvth cvtl cvctr high low low high bpd bpdb bench_supply load_supply bias_loads
.ic v(cvref)=0 v(cvbcp)=0 v(cvth)=0 v(cvtl)=0 v(cvctr)=0 v(cvbcn)=0 v(xc.hold_p)={vdd} v(xc.hold_s)={vdd}

* Add a 1 TOhm shunt on every node so that the operating point with floating held nodes converges.
* Without it ngspice falls back to a transient operating point and drops the .ic of copy c.
* At ff with wcs passives the default 100 Newton iterations fall back the same way, so allow 500.
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
.control
set num_threads=1
save v(avref) v(avbcp) v(avbcn) v(avth) v(avtl) v(avctr) v(avbp) v(avbsf)
save v(bvref) v(bvbcp) v(bvbcn) v(bvth) v(bvtl) v(bvctr) v(bvbp) v(bvbsf)
save v(cvref) v(cvbcp) v(cvbcn) v(cvth) v(cvtl) v(cvctr) v(cvbp) v(cvbsf)
save i(vdda) i(vina) i(v.xla.vota_a) i(v.xla.vsample_a) v(xla.xotaa.m2)
echo running the power-down and wake transient
tran 20n 280u 0 50n

* measure settled levels of copy a
echo settled levels after the short power-down
meas tran vref avg v(avref) from=270u to=280u
meas tran vbcp avg v(avbcp) from=270u to=280u
meas tran vbcn avg v(avbcn) from=270u to=280u
meas tran vth avg v(avth) from=270u to=280u
meas tran vtl avg v(avtl) from=270u to=280u
meas tran vctr avg v(avctr) from=270u to=280u
meas tran vbp avg v(avbp) from=270u to=280u
meas tran vcasn_source avg v(xla.xotaa.m2) from=270u to=280u
meas tran unit_p avg i(v.xla.vota_a) from=270u to=280u
meas tran unit_s avg i(v.xla.vsample_a) from=270u to=280u
let vref_minus_vbcp = vref - vbcp
let step = vth - vtl
let unit_vbp_ua = abs(unit_p)*1e6/4
let unit_vbsf_ua = abs(unit_s)*1e6
print vref vbcp vref_minus_vbcp vbcn vcasn_source vth vtl vctr step vbp unit_vbp_ua unit_vbsf_ua

* measure block current, active and in power-down
meas tran active_dda avg i(vdda) from=2u to=10u
meas tran active_in avg i(vina) from=2u to=10u
meas tran pd_dda avg i(vdda) from=212u to=220u
meas tran pd_in avg i(vina) from=212u to=220u
let iblock_ua = (active_in - active_dda)*1e6
let pd_na = (pd_in - pd_dda)*1e9
print iblock_ua pd_na

* find the last exit from a 1 mV band around each settled level
echo finding the wake time of each copy
let late_a = (time ge 270u)*(time le 280u)
let late_bc = (time ge 200u)*(time le 210u)
let awake_a = time gt 220.01u
let awake_bc = (time gt 10.01u)*(time lt 220u)
let wake_short_us = 0
let wake_leak_us = 0
foreach line vref vbcp vbcn vth vtl vctr vbp vbsf
  let final = mean(v(a$line)*late_a)/mean(late_a)
  let outside = (abs(v(a$line) - final) gt 1e-3)*awake_a
  let wake_short_us = max(wake_short_us, (maximum(time*outside) - 220u)*1e6)
  foreach copy b c
    let final = mean(v($copy$line)*late_bc)/mean(late_bc)
    let outside = (abs(v($copy$line) - final) gt 1e-3)*awake_bc
    let wake_leak_us = max(wake_leak_us, (maximum(time*outside) - 10u)*1e6)
  end
end
let wake_us = max(wake_short_us, wake_leak_us)
print wake_short_us wake_leak_us wake_us

* step the test plates of copy b and check vth and vtl 10 us later
meas tran vth_settled avg v(bvth) from=200u to=210u
meas tran vtl_settled avg v(bvtl) from=200u to=210u
meas tran vth_low min v(bvth) from=220u to=230u
meas tran vth_late find v(bvth) at=230u
meas tran vtl_late find v(bvtl) at=230u
let step_kick_mv = (vth_settled - vth_low)*1e3
let step_error_mv = max(abs(vth_late - vth_settled), abs(vtl_late - vtl_settled))*1e3
print step_kick_mv step_error_mv
.endc
.end
