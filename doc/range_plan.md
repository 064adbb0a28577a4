# Centring the CTIA outputs in the OTA's window

This is a proposal. Its prototype exists on the schematic only (branch block/range_study) and is not built into the channel, and the review rows R46 to R53 of `doc/design_review.rst` hold what a reading of it found open, the falling side's room at the low-vref crossing first.

In this proposal each CTIA starts its integration at vbcp, not at vref. During reset the far plates of Cf are parked on vbcp while the reset switch holds the OTA as a follower on vref, so Cf charges to vref − vbcp. When reset opens, the park switches open and series switches join the far plates to the output again. The OTA then holds its input at vref, and the output settles to vbcp plus the reset switch's own charge over Cf. vbcp is 0.864 of vref, about 0.95 V at every signoff corner, and it lies about 5 mV below the centre of the OTA's 6 dB window at ff_70C, where the window is narrowest. The top of the window is set by the PMOS cascode and moves with vbcp, so a start level tied to vbcp keeps its room above it whatever vref does.

The higher input-pair threshold and the cascodes of lower overdrive were not taken. At ff_70C the input pair already sits at a drain-source voltage of 0.19 V against a saturation voltage of 0.17 V, so the window cannot grow without a new ladder ratio for vbcp, and a lower cascode overdrive lowers the top of the window rather than raising it.

## Circuit

Cf of each side is split into two groups of 4 units (Cf1 and Cf2), and each group has its own far plate (farA1, farA2, farB1, farB2). Every far plate has a park switch to vbcp, gated by rst, and a series switch to its output, gated by integrate. A skewed inverter inside the core makes integrate from rst, so the core keeps its ports. For the later high-gain mode, the park switch of Cf2 can be steered to vref and its series switch held open, with no new node. No switch junction touches inA or inB beyond the reset switch that is there today.

| Device | Connection | Size (W/L) | Reason |
|---|---|---|---|
| xparkA1 to xparkB2 | far plate to vbcp, gate rst | 0.3u/0.45u | minimum size, since its released charge lands on the far plate, which the loop sets again |
| xseriesA1 to xseriesB2 | output to far plate, gate integrate | 1u/0.45u | keeps its resistance with Cf far above the 2 MHz loop, with about 0.5 V of overdrive at 1.36 V and VDDA = 3.0 V |
| xdelayP | integrate to VDDA, gate rst | 0.3u/10u | weak pull-up, closes the series switches 5.5 to 7.6 ns after the park switches open (2.0 V on both gates, 2 ns fall of rst) |
| xdelayN | integrate to ground, gate rst | 1u/0.45u | strong pull-down, opens the series switches before rst can close the park switches |

The park switches sit on a source about 0.15 V below that of the reset switches, so on a falling rst they open after the reset switch has fixed the charge on inA. The order of the three switches is therefore reset, park, series, and it needs no new control from the sequencer.

The new port levels are these:

| Node | Reset | Integrate | Level |
|---|---|---|---|
| integrate | 0 | VDDA | inverse of rst |
| far plates | vbcp | output | 0.944 to 0.946 V in reset |
| outA, outB | vref | from vbcp + 2.5 to 3.4 mV | see the table below |

## Full scale

The window is the OTA's output range with its DC gain within 6 dB of its peak, from `make block BENCH=ota_dc CORNER=X`. The start level is read 9 us after reset opens, from the new testbench `make block BENCH=ctia_range CORNER=X`, which runs the bias, the core and four CDS cells on their schematics and ramps 40 fC into the detector, once for each sign. Full scale is the extracted Cf of the present drawn core times the smaller of the two rooms, because with a positive input side A rises and side B falls, and with a negative input the other way round.

| Corner | vref (V) | Window (V) | Start level (V) | Room above (mV) | Room below (mV) | Extracted Cf (fF) | Full scale, positive input (fC) | Full scale, negative input (fC) | Today (fC) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0936 | 0.542 to 1.475 | 0.9476 | 527 | 406 | 100.14 | 40.6 (side B) | 40.6 (side A) | 37.1 |
| ss_0C | 1.0929 | 0.537 to 1.573 | 0.9473 | 626 | 410 | 109.47 | 44.9 (side B) | 44.9 (side A) | 51.5 |
| ff_70C | 1.0956 | 0.557 to 1.346 | 0.9487 | 397 | 391 | 90.82 | 35.5 (side B) | 35.5 (side A) | 22.7 |

The two signs agree to 0.1 mV at every corner, because the two sides are alike and start at the same level. The side named in brackets is the one that falls and sets full scale. Today's figure is the linearity bench's in the clean-clone run, where the rising side sets full scale for either sign.

Note that the full-scale charges are estimates. The window and the start level are simulated on the schematics, but the Cf is that of the drawn array before the split, whose wiring adds 3.47 fF per side. On the schematic Cf alone (97.2, 106.5 and 87.8 fF, read from the 35 fC output move) full scale is 39.4, 43.7 and 34.4 fC, so ff_70C then misses 35 fC. The testbench shows the same thing: at 35 fC on the schematic the falling side reaches 0.550 V at ff_70C and its incremental gain is 79.2 dB, 7.1 dB below the peak. The margin at ff_70C is 0.5 fC on the drawn Cf, and you should treat the target as met only once the redrawn core's extracted Cf is at least 89.5 fF at ff_70C. The window at ff_70C is 788 mV, and 35 fC on both sides of a centred start needs 771 mV at 90.82 fF, so centring alone leaves about 2%. Moving the start 2.8 mV up to the exact centre would gain 0.25 fC.

The CDS path does not limit full scale. The follower keeps a gain of at least 0.999 from 0 V to 2.33 V of hold level at tt, 1.965 V at ss_0C and 2.49 V at ff_70C (`make block BENCH=cds_sample_dc CORNER=X`), and the hold levels at 40 fC span 0.49 to 1.41 V.

## Costs

| Figure | Before (schematic) | With the parked far plates (schematic) | Run |
|---|---|---|---|
| wake to 1 mV of the reset level, tt | 4.93 us | 6.59 us | `signoff sim signoff/shipro.toml wake --corner tt --samples 0 --schematic` |
| wake, ss_0C | 5.31 us | 7.50 us | same, `--corner ss_0C` |
| wake, ff_70C | 4.38 us | 5.55 us | same, `--corner ff_70C` |
| power-down current, tt | 1.011 nA | 1.016 nA | `signoff sim signoff/shipro.toml power --corner tt --samples 0 --schematic` |
| power-down current, ff_70C | 38.390 nA | 38.391 nA | same, `--corner ff_70C` |
| active power, tt | 52.04 uW | 52.04 uW | power, as above |
| input-referred noise, tt at 70 C | 122.9 e (extraction) | 122.94 e | `signoff sim signoff/shipro.toml noise --corner tt --samples 0 --schematic` |
| CTIA phase margin, tt | 89.0 deg (extraction) | 90.68 deg | `signoff sim signoff/shipro.toml stability --corner tt --samples 0 --schematic` |
| CDS output, 2 pA for 1.65 ms, tt | 65.815 mV (extraction) | 68.059 mV | `signoff sim signoff/shipro.toml frame --corner tt --samples 0 --schematic` |

The wake is the main cost. In power-down the outputs and inputs are pulled below a threshold while the far plates stay parked, so at wake both inputs rise to vref and kick about 200 fC into vbcp through Cf. The cascodes then recover with the ladder's time constant. The wake still meets its 20 us row everywhere, and the 8 us stretch by 0.5 us at ss_0C on the schematic. The extraction moved the present wake by −0.1 to +0.36 us against the schematic, so the stretch may be lost on the drawn core. If it must be kept, give vrst its own line with its own hold switch and a decoupling capacitor of about 0.25 pF, tapped 1.5 um up into Rr2, which also puts the start at the centre of the ff_70C window. The two taps would be only a few kOhm apart, so the capacitor must take most of the kick. That line is not simulated.

The noise does not move, because the park switches are open while integrating and the kT/C that they leave on the far plates is frozen in the reset sample and removed by CDS. The series switches' thermal noise, estimated at 13 nV/√Hz for 10 kOhm behind the 0.2 MHz hold filter, is about 6 e rms over the two samples and adds 0.15 e in power to 122.9 e. The settling onto the start level takes 2.0 us at ff_70C, 2.9 us at tt and 3.8 us at ss_0C to 1 mV, ahead of the reset sample 10 us after reset opens. The start offset of 2.5 to 3.4 mV above vbcp is the reset switch's released charge, as today, and CDS removes it with the reset level. The new devices draw no static current. Their active area is under 10 um², and in the core the split far plates need a second TopMetal1 plate per side and the switch row. The added area is estimated at about 150 um² of the core's 5,896 um², which has not been drawn.

## What was not run

The linearity bench was not run, because it reads full scale around vref from the held-port core model and would need the start level added to `shipro/linearity.py` first. The layout script of the core is unchanged, so the drawn core no longer matches this schematic and LVS of ctia_core fails on this branch, and every channel figure above comes from the schematics. The crossings, mismatch samples and the test-mode, dark, supply step and common-mode benches were not run with the prototype.
