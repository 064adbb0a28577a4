SHIPRO level shifter at its crossing, ss 0 C, VDDA 3.6 V, VDDL 1.08 V

* Run with make block BENCH=lvl_shift_cross CORNER=ss_0C, which sets the slow models and 0 C.
* The supplies below are the crossing's own, not the corner's.
.include corner.spice
.include $ROOT/build/xschem/lvl_shift.spice

vdda vdda 0 3.6
vddl vddl 0 1.08
vin in_l 0 pulse(0 1.08 1u 1n 1n 4u 10u)
xdut in_l out outb vddl vdda 0 lvl_shift
cout out 0 20f
coutb outb 0 20f

* one pull-down against one fully-on latch device, each with half of VDDA on its drain
vpullDrain pulld 0 1.8
xpull pulld vddl 0 0 sg13_hv_nmos w=4u l=0.45u ng=2 m=1
vlatchDrain latchd 0 1.8
vprobeSupply vprobe 0 3.6
xlatch latchd 0 vprobe vprobe sg13_hv_pmos w=0.3u l=2u ng=1 m=1

.control
set num_threads=1
op
let strength_ratio = -i(vpulldrain) / i(vlatchdrain)
print strength_ratio
tran 1n 20u
meas tran t_rise when v(out)=1.8 rise=1
meas tran t_fall when v(out)=1.8 fall=1
meas tran i_static avg i(vdda) from=12u to=14u
let rise_ns = (t_rise - 1u)*1e9
let fall_ns = (t_fall - 5u)*1e9
let static_pa = -i_static*1e12
print rise_ns fall_ns static_pa
.endc
.end
