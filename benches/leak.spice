* Leaked power-down state for channel benches

* Emulate seconds of power-down: while the bench's node leak is high, switches pull each held
* node to the rail that its junctions leak to. They are open otherwise.
.model leak_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
sleakP xchan.xbias.hold_p vdda leak 0 leak_switch
sleakS xchan.xbias.hold_s vdda leak 0 leak_switch
* The injection drains float between their off mirror and their open pass switch, and leak to
* VDDA through the mirror's drain. Left alone, the bench's own pull-up of hold_p kicks them above VDDA.
sleakRI xchan.xbias.ref_inject vdda leak 0 leak_switch
sleakTI xchan.xbias.test_inject vdda leak 0 leak_switch
sleakR xchan.vref 0 leak 0 leak_switch
sleakC xchan.vbcp 0 leak 0 leak_switch
sleakN xchan.vbcn 0 leak 0 leak_switch
sleakH vth 0 leak 0 leak_switch
sleakL vtl 0 leak 0 leak_switch
sleakA xchan.outa 0 leak 0 leak_switch
sleakB xchan.outb 0 leak 0 leak_switch
