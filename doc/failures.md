# Design failures

Each entry gives what failed, its cause and the fix. They are in the order in which they were met.

## OTA

**Input pair lost 0.4 V of headroom.** With the input pair's bulk on VDDA, the source sat 1.05 V below the bulk and the threshold rose, so the tail node reached 2.25 V and the pair left saturation. The pair and its cascodes now share one well tied to the tail.

**Mirror load in triode.** A 2u/8u mirror device needed 0.35 V of drain voltage, while the NMOS cascode left it 0.28 V. The mirror is now 4u/6u, with a saturation voltage under 0.25 V.

**Open-loop gain 79 dB.** The NMOS cascodes at L = 1 um limited the output resistance. They are now 20u/2u, which keeps the bias network's W/L of 10 and gives 85 dB.

## Bias

**A mirrored 1 uA through a resistor string cannot hold vref.** rhigh moves by a factor of 1.33 at ss_0C and 0.68 at ff_70C, and rppd by 9.5%, so I times R leaves the 1.0 to 1.2 V window. Each string is now a divider from VDDA with 0.25 uA injected at its top tap, so the supply share and the resistor share cancel across corners.

**One PMOS diode for vbp and vbsf coupled the two lines.** Through 160 kOhm to each line the isolation was only 7 dB at low frequency. Two diodes at 0.5 uA each give more than 100 dB.

## CDS sample

**The follower offset missed 0.35 mV at 165 um2.** The kit's threshold mismatch for sg13_hv_pmos is 4.5 mV um, so the follower alone reached the limit. The follower is now 56u/4u (224 um2) and the load is 25 units of 4u/4u, for 0.33 mV in 1000 samples.

**Mismatch runs did not repeat.** `set rndseed` did not make the kit's agauss repeatable, and 300 samples spread from 0.31 to 0.37 mV. The block estimate uses 1000 samples, and the rows use the seeds of signoff.

**A slower vbsf pull-up left the load stack 0.22 V above VDDA.** The first repair of the stack nodes that rose above VDDA at power-down entry slowed the pull-up of vbsf (0.3u/20u), so that the channel charge could drain while the loads turned off. The nodes still rose, because the last few hundred millivolts of the gate edge couple into floating nodes once the current has stopped. The load is now one 20u/20u PMOS, and a 0.5u/0.5u PMOS on pdb holds its drain at VDDA in power-down.

**The hold resistor lengthened the wake-up by 1.9 us.** With 0.8 MOhm between the sampling switch and the hold, the follower's rising output (1 uA into 5 pF) kicks the tracking hold through its gate-source capacitance, and that charge returned to the CTIA output with a 1 us tail. The wake-up at tt went from 15.4 us to 17.3 us. An NMOS on rst now shorts the resistor while Cf is shorted, and the wake-up at ss_0C is 16.5 us.

## Sequencer and its wrapper

**The sequencer never started.** When the bench released rst_n before the first clock edge, d_cosim had not yet passed Icarus's reset values, and every output stayed at zero for good. The benches release rst_n at 7 us, after the clock edge at 5 us.

**The operating point started outside power-down.** d_cosim sets its outputs to zero before Icarus runs. Digital gates in the wrapper force the controls while rst_n is low (see the next entries for the state they force).

**A 2 ms demo took 52 CPU seconds.** ngspice's default maximum step was 10 ns. A 1 us step gives 2,600 points, and the bridges still set breakpoints at every edge.

## Channel

**Netlists had no devices.** The machine sets PDK to another kit, and xschem's start-up file then found no sg13g2 symbols, wrote `IS MISSING` lines and still produced a file. The Makefile now sets PDK itself, and the netlist rule fails on any missing symbol.

**Sampling the reset level kicked 0.4 V onto Cf.** sh1 rose on the same clock edge as rst fell, so a discharged 1 pF hold capacitor pulled the CTIA output while the reset switch was still opening, and the charge stayed on Cf. Both hold capacitors now track the CTIA output through idle, wake and reset, so the hold capacitors are already at the reset level when reset opens.

**Both outputs drifted up by 11 pA of common leakage.** The operating point in power-down failed, ngspice fell back to a transient operating point, and that left a gmin conductance of 1 pS on every node for the rest of the run. At 1.1 V this drew about 1 pA from each device terminal on the inputs. The configuration sets gmin to 1 fS, and the benches start in a state whose operating point converges (next entry).

**The operating point of a power-down does not converge.** The bias network's held nodes have no DC path in power-down, by design. The wrapper holds pd low and rst, sh1 and sh2 high while the bench holds rst_n low, so the solver starts from a biased channel in reset. pd rises when rst_n is released, 7 us into the run.

**Icarus reported a time reversal.** ngspice rejected an analog step that ended on a clock edge after Icarus had already advanced to it. The benches limit the analog step to 0.5 us.

**Timestep too small on level-shifter edges.** Newton failed on some control edges: the pd edge that ends the test hold at tt, and sh and rst edges at ff_70C in a few mismatch samples, each with the trouble on a level-shifter node. Gear integration was the common factor. The configuration now uses the default trapezoidal rule with a relative tolerance of 3e-4 and an absolute current tolerance of 100 pA, and the latch nodes carry their estimated 5 fF of wiring. The typical frame output moved by 0.02%.

**A measure hid its own node.** A measure named `outra` made a vector that `v(outra)` then found in place of the node, so the later frame's reads failed. The measures are now named `held_ra` and so on.

**A noise estimate of 503 e.** .noise at the CTIA outputs with the hold capacitors switched off integrated the OTA's white noise up to about 10 MHz. The estimate is now read on the signal hold capacitors while they track, where the 1 pF load sets the bandwidth, as it does at the sampling instant, giving 160 e at tt and 70 C.

**Test gain 2.4% low at ss_0C.** A tester's meter (10 MOhm and 20 pF) on the vth and vtl pads drained them in power-down, and they recharged through about 1 MOhm of bias string while the test frame ran, so the plates kept moving between the two samples. A test frame now wakes for 15 periods, and the 3 sigma error at ss_0C went from -2.4% to -0.7%.

**Newton failed on the wake bench's pd edge with the trapezoidal rule.** The bias network's pd inverter and the bench reference node were reported, and neither more Newton iterations, a bench capacitance on the reference nor a looser tolerance helped. The wake deck sets Gear integration for itself, which passes at every corner, while the other benches keep the trapezoidal rule.

## Drawn core

**The core's test gain read 1.7% high at ff_70C.** The first core_gain bench read the outputs 5 us after the signal holds began to track, while their charge was still returning through the hold resistor, and it started those holds from a floating level. The bench now lets both holds track in reset, as the sequencer does, and reads the outputs just before each hold opens. The error at ff_70C is −0.52% in the first sample.

**A common-mode frame read exactly the dark output.** In one mismatch sample at tt the common-mode and dark frames agreed to the 7 digits that meas prints, so the rejection ratio was undefined. The cmrr bench now measures each side's signal sample less its reset sample in one measure, which keeps nanovolts, and prints the held levels to 12 digits.

**Mismatch samples stopped on the control edges.** After the hold resistor went in (between the switch and the hold at first), a few of the 24 cmrr and 30 testmode runs stopped on a control edge with "timestep too small", or ngspice rejected a step across a clock edge that Icarus had already passed, and the Icarus shim reported a time reversal. Both void a run. These fixes were tried in turn:

| Change | Effect |
|---|---|
| resistor moved ahead of the sampling switch, so no femtofarad node floats between them when it opens | kept: the switch now opens onto the 1 pF hold |
| 2 pF of pad and board capacitance on the ibias pin of the harness | removed: charged to VDDA in power-down, the pad dumped its charge into the bias at wake, and a bias node spiked above VDDA |
| Gear integration in every channel bench with the sequencer | kept |
| 5 ns edges from the wrapper's bridges into the kit buffers | kept |
| abstol lowered from 100 pA to 1 pA | removed: more runs stopped, on the bench mirror and on the sh2 edge |
| every sequencer output delayed 100 ns past its clock edge | removed: no time reversal, but runs stopped on the delayed edges |

With the kept changes every run of `signoff run signoff/shipro.toml` completes at every corner and sample. No single cause was isolated, so a new stop on an edge should be read against this table first.

## Model bench

**The hold read 160 uV of noise, most of it 1/f.** The CDS deck drove the sampler from a source that followed vref, so the noise of the bias network's resistor string reached the hold node. The source is now a fixed level set to vref once the operating point has settled, and the hold reads 73 uV rms at tt, nearly all of it white.

**The OTA's static error changed sign near the rails.** The input offset is read from the output current at two input levels with the output held, and once the output stage has collapsed that linear reading means nothing. The table now keeps only the span around the reset level where the OTA still has 20 dB of gain (about −0.9 V to +0.64 V at tt), and the model refuses an output outside it.

**Every port admittance read zero.** `alter @$port[acmag] = 1` inside a `foreach` set nothing, so each AC run had no drive. The deck now uses `alter $port acmag = 1`.

## Flow

**Detailed routing needed 19 iterations.** With the routing tracks on the cells' grid, the Metal3 pin of `test` sat beside the power ring's via stacks on the left edge, and the spacing violation held until iteration 19. The pins are now kept off the left and right edges, and routing converges by its third iteration.

## Stability bench

**The loop tables for the plots were not written.** `wrdata loop_$name.txt` read `name.txt` as the variable's name, so every state stopped with an ngspice error and the row gave no value. The file name is now set in a variable of its own first (`set loopfile = loop_$name`).

## First-frame accuracy and wake-up

**The first frame after an idle read up to 1.4% more than the second.** The signal hold kept its power-down level until the signal sample and its follower had to rise 1.34 V within that period, which pulled the CTIA's input off vref. Both holds now track together from the wake, and the two frames agree within 0.002% at every corner.

**Frame benches read the bench's start as a sample.** With the holds open in power-down, sh1 and sh2 fall when the bench releases rst_n, and sh2 now also falls with sh1, so a measure that counted falls took the wrong edges (the testmode bench read its reset sample at 15 us). Each frame's samples are now the last falls of sh1 and sh2 before its valid rises.

**Two runs of one bench overwrote each other.** `signoff sim` writes each bench into one folder, so runs of the same bench at two corners must follow each other.

**The settling figure counted the first frame's reset drift.** At ff_70C the reset level still moved about 0.2 mV, alike on both sides, when the first frame's reset hold opened, and a figure that took each frame's own reset lag as the ramp's lag read 0.095% where the signal sample had left 0.001%. The ramp's lag now comes from the second frame's reset hold in both frames.

**A smaller follower load used up the offset budget.** 10 um by 10 um woke in 4.8 to 5.7 us, but the follower runs in moderate inversion, so the load's share of the offset is 0.4 of its threshold sigma and the follower reached 0.35 mV. The load is 14 um by 14 um (0.33 mV, 5.8 to 6.6 us).

**The CTIA outputs leaked up in power-down.** With the holds at VDDA the open sampling switches leak 42 pA into each CTIA output at ff_70C, and from that end the outputs' fall at wake kicked vbcp to 0.52 V below ground at ss_0C. A PMOS on pdb in each sample cell now pulls the CTIA output down in power-down.

**Wake runs stopped on the bench reference.** A third release from the leaked state with the CTIA outputs at ground stopped at ss_0C with "timestep too small" on the bench mirror's gate 3 us after release, and so did the tt run of a 1 uA vbsf branch. A 1 pF on that gate or a 0.1 us step let the first pass, and Gear with maxord=2 did not. Both cases were dropped, the first because the pull-down above fixes the leaked state, the second because it gained only 1.5 us.

**The dark output at ff_70C rose from 0.05 mV to 0.54 mV.** The CTIA output of side B drifts about 0.5 mV more than side A over 1.65 ms at ff_70C and 70 C, alike in both frames and with no mismatch. The sample-cell and sequencer changes on the old core give 0.28 mV, the resized core 0.54 mV, and removing the new pull-down changes nothing. The inputs' extracted couplings are the same on both sides, and the reset switches are drawn in mirror orientation (drain on outA, on inB). The cause is not isolated, and the figure stands against the 40 mV limit.


## Drawn blocks

**Small switches with their own ring broke the Metal1 rules.** On the 0.3u/0.45u switches of the sample cell the generator put the source and drain via pads 0.168 um from the gate pad (M1.b needs 0.18), and the pads were under the Metal1 and Metal2 minimum areas. Those switches are drawn without rings or generator vias, with pads of their own. The longer pull-ups keep their rings.

**Via strips of four-finger devices came too near the gate strap (M2.b).** The follower and the cascode of the sample cell use 80% via coverage on their strips.

**Resistor pads and idle gate pads were under the Metal2 minimum area (M2.d).** The hold resistor is drawn with `vias 0` and vias of its own at its two ends, the unused gate pads of the test drive are stretched over their rings, and the unused gate strip of the bias block's short inverter is widened.

**LVS found no resistors in the bias.** Magic writes rhigh without EXTBlock (111/0) and nSD (7/0), and pSD only as slivers. The bias and sample-cell scripts add those layers over their resistors with a KLayout step after `gds write`.

**`conn_gates 1` on a single finger left Metal2 0.15 um from the drain via (M2.b).** The bias block's mirror units use the generator's default.

**Every port of the bias shorted once its mirror stack grew.** The routing channel had a fixed bottom and overlapped the new top unit. The channel is now placed from the stack's top.

**The pull-downs of the level shifter extracted as 8 um.** The generator's `w` is per finger, so `w 4 nf 2` draws twice the schematic's width. They are drawn as `w 2 nf 2`.

**Contact bars formed on a ring line shared by two devices.** The level shifter's MON and MN rows of ring contacts were 0.01 um out of step and merged into bars (CntB). MON sits 0.17 um above MN's centre, so the rows line up.

**The test drive's step error read exactly zero.** `meas` keeps seven digits, about 1 uV at 1.1 V, so plate and pad levels agreed as stored. The testbench measures each level against the rounded pad levels and combines the differences, which keeps nanovolts.

**The bias woke in 8.5 us with the channel's real loads.** The bias testbench had four 4 um by 4 um follower loads, and the channel has 14u/14u loads with their cascodes. The vbsf diode at 0.5 uA could not slew and settle about 2 pF of follower gates. A second sink unit (M2b) and a second 2u/4u diode half (Mp1b) run the vbsf diode at 1 uA while each unit still copies the same current, Cn is 0.25 pF and Ct and Cl are 0.125 pF. Three attempts at the block's 6 us row were recorded, on the schematic with the leaked copy (tt and ss_0C):

| Attempt | tt | ss_0C |
|---|---|---|
| 1 uA vbsf diode (M2b, Mp1b) | 6.53 us | 8.54 us |
| also no vref capacitor | 5.17 us | 6.56 us |
| also half of Cn, Ct and Cl (extracted: 5.12, 6.44 and 4.69 us at the three corners) | 4.91 us | 6.14 us |

**The bias without its vref capacitor kicked vref below ground.** In the channel's wake bench at ss_0C the third attempt above gave vref and vbcp 0.26 V below ground at power-down entry, and the bias mirror nodes 0.24 V below ground at wake (rail_excursion 257 mV against 100 mV). This is the fault that Cr was added for. Cr (0.25 pF) is back, which brings the excursion to 19.6 mV and the channel's wake to 5.2 us at ss_0C, and the bias alone to 6.54, 8.64 and 4.70 us. The block's own 6 us row is therefore listed as pending. Going further needs about twice the ladder current or a timed wake boost.

**The bias wake bench loaded the lines with hand-copied devices.** Its loads were copies of the OTAs' tails, input pairs and cascodes and of the sample cells' follower loads, with the pairs' and PMOS cascodes' drains, sources and bulks tied to a fixed 2.2 V and the NMOS cascodes fed from an ideal 2 uA sink, so they did not follow a change to the blocks. The testbench now instances the two OTAs as followers on vref, the four sample cells tracking their outputs and the test drive with four Ctest units on each plate. With these loads the extracted bias wakes in 4.64, 5.38 and 4.66 us at tt, ss_0C and ff_70C (`signoff run signoff/bias.toml`), against 6.55, 8.64 and 4.69 us with the copies, so the block's 6 us row is met. The difference was not taken apart. It lies in the leaked wake, where every line starts from 0 V, and the channel's own wake of 5.2 us at ss_0C agrees with the new figure better than with the old one.

**The wake bench stopped on the bench reference without Cr.** With the third attempt's bias, `timestep too small` on the bench mirror's gate (refg) stopped the wake bench at the power-down edge at ss_0C. Either 1 pF on refg or a reltol of 1e-4 let it run. Neither was kept, because with Cr back the bench runs as it was.

**A fault drawn in the layout alone stops at LVS.** The follower well tied to VDDA and the test ladder left on in power-down were first planted in the layout scripts only. The channel then had no extraction to simulate, so no row could catch them. Each is now planted in the schematic and the layout alike, as a slip that was drawn as designed, and the rows `model_test_gain` and `pd_current` catch them.

**The wake bench stopped on the bench reference at tt with all five blocks extracted.** In the clean-clone run, `timestep too small` on refg stopped the wake bench at the second power-down release at tt. The wake deck now sets a reltol of 1e-4 with its Gear integration. Its decks from that run, rerun with that tolerance, gave 5.29, 5.21 and 4.63 us of wake and 16.3, 19.9 and 13.5 mV of rail excursion at tt, ss_0C and ff_70C.

**The linearity bench passed its time-out.** With all five blocks extracted, a frame takes minutes, and the bench's five frame pairs in turn ran past 20 minutes at ss_0C and ff_70C. The frames now run side by side, one ngspice process each, and the bench's time-out is 60 minutes. The other channel benches got longer time-outs too.

**The channel was four times slower on the extracted bias.** With all five blocks extracted a 2 pA frame at tt took 137 CPU seconds against 39 with the bias schematic, and the clean-clone CI 76 minutes against 9. The transient iterations were the same (24,154 against 24,021); the matrix factorisation was not (92 s against 9 s, 22,994 fill-ins against 4,591). Magic extracts each rhigh body as a node of its own, which the netlist keeps as a floating node (1e15 ohm to ground) with capacitors to its neighbours, 85 of them in the ladders, and the ladders' interleaved links couple nodes across the array; Sparse 1.3's ordering fills in around them. Dropping the bias extraction's capacitors under 1 fF brought the frame to 40 s, which showed the cause, but that would change the extraction. Every configuration now runs ngspice's KLU solver (`klu` in each `[spice]` options): the same frame takes 33 s with 4,685 fill-ins, 41 s through `signoff sim`. ngspice runs `.noise` only on Sparse, so the noise bench and the model's two noise decks set `.option sparse`.

**The common-mode rejection at ff_70C moved by 10 dB with the linear solver.** On KLU the cmrr bench at ff_70C gave 45.3 to 78.2 dB over its 8 samples, 5 below the project's 55 dB, where Sparse had given 55.23 to 79.23 dB. In sample 2 the common-mode residue is 0.13 mV on Sparse and 0.40 mV on KLU, and most of the difference is in the dark frame (0.764 against 0.571 mV). Rerun on that sample's deck:

| Solver and change | dark_mv | cm_mv | cmrr_db |
|---|---|---|---|
| Sparse | 0.7640 | 0.8899 | 55.23 |
| Sparse, reltol 3e-5 | 0.7618 | 0.8879 | 55.21 |
| Sparse, abstol 1e-12 | 0.7623 | 0.8893 | 55.15 |
| Sparse, pivrel 0.5 | 0.8362 | 0.9631 | 55.16 |
| KLU | 0.5708 | 0.9656 | 45.33 |
| KLU, reltol 3e-5 | 0.5625 | 0.9628 | 45.21 |
| KLU, abstol 1e-12 / 1e-14 | 0.5707 / 0.5698 | 0.9638 / 0.9656 | 45.37 / 45.31 |
| KLU, gmin 1e-13 | 0.5713 | 0.9665 | 45.32 |
| KLU, pivrel 0.5 | 0.5735 | 0.9681 | 45.33 |

KLU's frames hold to about 0.01 mV under every change; Sparse's dark frame moves 0.07 mV with its pivot tolerance alone. The earlier pass of `cmrr_55db` at ff_70C therefore rested on a Sparse solve, and the row is listed in `signoff/pending`. On the bias schematic the two solvers also differ (61.3 against 68.8 dB in the same sample), so the difference is not the floating rhigh bodies alone. The 2 pA frame at tt reads 65.816 mV on KLU and 65.900 mV on Sparse.

**The dark output at ff_70C is one-sided, and the cause is not a drawn leak (R39).** On KLU, side B's signal sample falls 2.31 mV over the integration and side A's 1.03 mV, so the dark output is 1.27 mV. The exchange runs were made on the dark bench's deck at ff_70C:

| Change to the deck | dark_mv |
|---|---|
| none | 1.272 |
| core schematic in place of its extraction | 0.000 |
| both test capacitors of the core on plate A | 1.321 |
| core's sides exchanged at its ports | 1.274, and the larger drift moves to the channel's side A |
| element order of the extracted core reversed | 1.344 |
| side B's devices replaced by a mirror of side A's | 1.260 |
| side B's wiring capacitors replaced by a mirror of side A's | 0.075 |
| only inB's capacitance to ground raised by 6.5 aF to side A's 17.76 fF | 0.814 |
| chgtol 1e-18 | 1.276 |

The drift follows the drawn core's side B and its wiring capacitance. The two sides' extracted devices and capacitors agree except for source and drain naming and a few capacitors that differ by at most 7 aF, and a change of 6.5 aF (0.04%) on a virtual-ground node moves the figure by 0.46 mV, which no physical current of that capacitor explains. The one-sided dark output is therefore the simulation's sensitivity at the 0.5 to 1 mV level to the extraction's small differences, not a leak drawn into side B. The same sensitivity limits how far the cmrr bench can resolve a common-mode residue of 0.13 mV (55 dB). Not mended.

## Modes

**Cf1 read 0.77% above Ctest in the first drawing of the split.** The take-off wiring of outA lies across Cf1 only, so the high-gain test gain read −0.80% at tt on the core alone. The plA strap over Ctest is drawn 3.56 um wide in place of 2.44 um, the widest that the TopMetal1 spacing to the dummy straps allows, which brings Cf1 to +0.26% of Ctest and the error to −0.30%.

**The bias bench read 33 pA more power-down current with the half-step tap.** The bench puts 1 TOhm from every node to ground for its operating point, and ten internal nodes of the new selector devices sit at VDDA, 3.3 pA each. One selector PMOS leaks about 0.36 pA on its own, and the channel's power bench, which has no such shunt, did not move.

**A test-mode bench could not read the gain pins.** The bench saves only the vectors that it names, so its measures of v(xchan.hg) and v(xchan.hgb), which pick the ideal gain, found no vector. Both are saved now.

**The supply step read 0.39 mV at tt on the redrawn core.** A 50 mV VDDA step in mid-integration moves each side's signal sample by about 18 mV, a common response that the sides cancel. With the core redrawn for the high gain, side B moves 18.60 mV and side A 18.20 mV in the frame without mismatch, so the row (0.3 mV) is missed at tt (0.185 mV at ff_70C, 0.005 mV at ss_0C). The same deck with the core's schematic gives 0.004 mV. The extracted wiring of the two sides to the inputs, outputs, far plates and gain-switch gates agrees to a few aF, so this looks like the sensitivity of the dark output above (R39), and it is listed in `signoff/pending`.

**The wake bench stopped on the bench reference at ff_70C.** With the high-gain core and its seventh level shifter, `timestep too small` on refg stopped the third release at ff_70C at a reltol of 1e-4. A 1 pF capacitor on refg did not help, and a reltol of 3e-5 did: 4.62 us of wake and 13.6 mV of rail excursion on that deck, and 5.16 and 5.53 us at tt and ss_0C.


## Output range

**The outputs started at vref, so full scale ended 250 mV above it at ff_70C.** The linearity bench gave 22.0 fC for either sign against 35 fC, because the top of the OTA's window follows vbcp and so vref. A first scheme parked the far plates of Cf on vbcp during reset. Its review (R46 to R53) showed that it left 6 mV of margin at ff_70C, kicked about 200 fC into vbcp at every wake and needed a redrawn feedback array, and it was set aside. The scheme that was built steps both test plates from vtl to vctr before the reset sample, so each output starts near the centre of the window, and widens the window at its bottom with a wider OTA mirror and a lower vbcn. The linearity bench now reads 37.9 fC at ff_70C on the extraction.

**The bias missed its 6 us wake with a hold capacitor on vctr.** The first drawing of the vctr line carried Cv (0.125 pF, as Cl) behind a hold switch. The leaked wake at ss_0C then read 6.49 us (vth, vctr and vtl of the test string recharging from 0 V), of which Cv cost 0.70 us on the schematic and the new wiring about 0.5 us more. vctr needs no hold, because the plates leave it with reset closed before power-down and join it 25 us after wake, so Cv was dropped. The extracted bias now wakes in 4.49, 5.54 and 4.51 us at tt, ss_0C and ff_70C.

**ctr first fell inside power-down.** In the prototype, ctr fell half a period after read-out with pd already high, so the plates put about 35 fC into the held vtl line (124 mV high on a frame deck) and 18 fC into each floating input. A plate-return period with reset closed and pd low now ends every normal frame, and ctr falls in its middle.

**The wake bench read a 172 mV excursion at ss_0C on the redrawn bias.** The injection drains of the reference and test strings (ref_inject, test_inject) float in power-down between their off mirror device and their open pass switch. The bench's leaked state pulls hold_p to VDDA through a 1 kOhm switch in a nanosecond, which kicked both drains 0.47 V above VDDA, and they sat 0.27 V above it until the release. On the old bias they fell back below VDDA within 10 ns of the release, and on the redrawn one, whose pdb edge is a little slower, 11 ns after it, so the row counted them. In seconds of power-down hold_p creeps up and the drains leak to VDDA with it, so the leaked state now puts them at VDDA as well. The excursion then reads 16.5, 20.1 and 13.6 mV at tt, ss_0C and ff_70C (`signoff sim signoff/shipro.toml wake --corner X --samples 0`).
