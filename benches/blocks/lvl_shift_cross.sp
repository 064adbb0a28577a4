SHIPRO level shifter at a crossing of the supply ranges

* The latch fights hardest with slow models, cold, VDDA high and VDDL low (make block CORNER=ss_0C_hi).
.include $ROOT/build/xschem/lvl_shift.spice

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vin in_l 0 pulse(0 {vddl} 1u 1n 1n 4u 10u)
xdut in_l out outb vddl vdda 0 lvl_shift
cout out 0 20f
coutb outb 0 20f

* one pull-down against one fully-on latch device, each with half of VDDA on its drain
vpullDrain pulld 0 {vdd/2}
xpull pulld vddl 0 0 sg13_hv_nmos w=4u l=0.45u ng=2 m=1
vlatchDrain latchd 0 {vdd/2}
vprobeSupply vprobe 0 {vdd}
xlatch latchd 0 vprobe vprobe sg13_hv_pmos w=0.3u l=2u ng=1 m=1

.control
set num_threads=1
echo "lvl_shift_cross: operating point of the pull-down against the latch"
op
let strength_ratio = -i(vpulldrain) / i(vlatchdrain)
print strength_ratio
echo "lvl_shift_cross: transient of one input pulse"
tran 1n 20u
let half = v(vdda)[0]/2
meas tran t_rise when v(out)=$&half rise=1
meas tran t_fall when v(out)=$&half fall=1
meas tran i_static avg i(vdda) from=12u to=14u
let rise_ns = (t_rise - 1u)*1e9
let fall_ns = (t_fall - 5u)*1e9
let static_pa = -i_static*1e12
print rise_ns fall_ns static_pa
let delay_ns = max(rise_ns, fall_ns)
print delay_ns
.endc
.end
