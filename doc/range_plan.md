# Output range of the CTIAs

Each CTIA starts a normal frame near the centre of its OTA's window, and the window is wider at the bottom than before. Two changes give this.

1. The OTA's mirror (M7, M8) is twice as wide and the bias's vbcn diode and its sinks are shorter, so vbcn sits 80 to 85 mV lower and the bottom of the window comes down by 55 to 61 mV.
2. After reset opens, the test sequencer steps both idle test plates together from vtl to a new line, vctr, which the bias takes from a tap of the test step resistor. Each output falls by Ctest/Cf times the step, which puts it at the centre of the ff_70C window. The step comes before the reset sample, so CDS removes it, and it is common to both sides, so it also cancels in the difference.

The core keeps its ports and its switches, and the scheme needs no new node on inA or inB. The OTA in the drawn core, the bias and the test drive are redrawn and pass DRC and LVS, and the channel's rows, full scale among them, are read on their extractions (`signoff run signoff/shipro.toml`, datasheet). The design tables below come from the schematics, as each says.

## Full scale

Full scale is Cf times the smaller room that a CTIA output has, from its start level to the nearer edge of the OTA's window. The window is the output range over which the open-loop DC gain stays within 6 dB of its peak. A positive input raises side A and lowers side B, and a negative input does the reverse, so the full scale of each sign is set by the rising side's room above and the falling side's room below.

The testbench `benches/blocks/ctia_range.sp` runs the bias, test drive, core and four CDS cells on their schematics through one normal frame for each sign, in both gains, and runs a second OTA on a bias of its own open-loop for the window. It reads the start level just before the reset sample, Cf from the move between a quarter and a half of a 45 fC ramp (22.5 fC in high gain), and the loop gain of each side at 35 fC (17.5 fC in high gain). You run it with `make block BENCH=ctia_range CORNER=X`.

The table gives the default gain, from `make block BENCH=ctia_range CORNER=X` at each corner. The two sides start within 1 uV of each other, so both signs give the same figures. The extracted Cf is that of the present drawn core, whose feedback array this scheme does not change.

| Corner | vref (V) | Window (V) | Start level (V) | Room above (mV) | Room below (mV) | Cf, schematic (fF) | Full scale, schematic Cf, each sign (fC) | Cf, extracted (fF) | Full scale, extracted Cf, each sign (fC) | Before (fC) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0942 | 0.4853 to 1.4784 | 0.9199 | 558.5 | 434.5 | 97.00 | 42.1 | 100.14 | 43.5 | 38.1 |
| ss_0C | 1.0935 | 0.4823 to 1.5756 | 0.9176 | 658.0 | 435.4 | 106.33 | 46.3 | 109.47 | 47.7 | 51.5 |
| ff_70C | 1.0961 | 0.4969 to 1.3488 | 0.9235 | 425.3 | 426.6 | 87.67 | 37.3 | 90.82 | 38.6 | 22.7 |
| ff_70C_lo | 0.9394 | 0.4785 to 1.1972 | 0.7910 | 406.2 | 312.5 | 87.69 | 27.4 | 90.82 (ff_70C's) | 28.4 | 23.3 |

The "Before" column is the linearity bench's full scale in the last clean-clone run on the extraction, where the rising side sets it for either sign. At ff_70C_lo it is the room above vref on the old window (256 mV, `make block BENCH=ota_dc CORNER=ff_70C_lo` on main) times 90.82 fF.

At tt and ss_0C the falling side sets full scale. At ff_70C the start sits 0.6 mV above the centre, so the rising side sets it by 1.3 mV. At 35 fC on the schematic Cf, the limiting side's loop gain is 5.1 dB below the peak at tt and 4.9 dB at ff_70C, and the rising side's is 3.3 dB below it at ss_0C, so every signoff corner holds 35 fC inside the window.

In high gain (hg high, Cf1 alone) the same bench gives the start levels 0.9204, 0.9164 and 0.9262 V and full scale 21.1, 23.1 and 18.5 fC on the schematic Cf at tt, ss_0C and ff_70C. The high-gain start lies within 3 mV of the default's. Its reset offset is twice as large, because the reset switch's released charge lands on half the Cf, and half_centre_tap sits half a unit above half of centre_tap to take that up.

The scheme misses at the crossing ff_70C_lo. vref there is 0.939 V, and the step follows vref, so the start falls to 0.791 V while the bottom of the window stays near 0.48 V. Centring alone cannot fix it, because the window there is only 719 mV wide and 35 fC needs 770 to 800 mV. A start exactly at the centre would give 31.5 fC on the schematic Cf. Full scale at this crossing needs a vref that follows neither VDDA nor the resistor corner, which was not studied.

### Margin at ff_70C

35 fC needs 385.4 mV of room on the extracted Cf (90.82 fF) and 399.2 mV on the schematic Cf. The detector's current already integrates from the opening of reset, 20 us before the reset sample, so each output moves 167/165 of the charge that CDS reads, 4.7 mV more at 35 fC. The budget below is for the smaller room at ff_70C, from the schematic design runs.

| Term | mV | Source |
|---|---|---|
| room, smaller side | 425.3 | `make block BENCH=ctia_range CORNER=ff_70C` |
| 35 fC on the extracted Cf, read by CDS | −385.4 | |
| charge before the reset sample, 2/165 of it | −4.7 | two periods of reset sample |
| dark drift over 1.65 ms | −2.3 | side B in the datasheet's dark section, ff_70C |
| mismatch of the two window edges, 3 sigma | −5 | estimate from the sizes of M4 and M6, not simulated |
| spread of the start offset | −3.7 | estimate, 30% of the 8.5 mV reset offset and 0.64% (3 sigma of Ctest/Cf on 4 and 8 units) of the 181 mV step |
| left on the extracted Cf | 24.2 | 2.2 fC, 6.3% of 35 fC |
| left on the schematic Cf | 10.2 | 0.9 fC |

35 fC still fits with the budget spent if the extracted Cf at ff_70C stays at 85.5 fF or more. The linearity bench reads the first term and the second from its own frames (each output's start at the reset sample and the share of the charge that CDS reads), on the extracted blocks, and gives 37.9 fC at ff_70C (`signoff sim signoff/shipro.toml linearity --corner ff_70C --samples 0`). The mismatch terms are not yet read from mismatch runs.

## Circuit

### OTA and vbcn

The bottom of the window is the output level where the NMOS cascode M6 leaves saturation, which is about vbcn less the threshold of M6. Every other size of M5 and M6 raises it, because a narrower cascode's saturation voltage grows as fast as its gate-source voltage and a wider one lifts its own source. The narrow cascodes widen the window only at the top, by losing peak gain. Only a lower vbcn lowers it. vbcn in turn is limited by the mirror M8, whose drain sits at vbcn less the gate-source voltage of M6. A mirror twice as wide has a saturation voltage 49 mV lower, which lets vbcn come down 80 to 85 mV with 0.11 V still left over it at every corner.

| Device | Before | Now | Reason |
|---|---|---|---|
| M7, M8 (OTA mirror, both OTAs) | 4u/6u | 8u/6u | Vdsat 0.250 to 0.202 V at ff_70C, so the mirror drain can sit 67 mV lower and still keep 0.11 V over it |
| M5, M6 (OTA cascodes) | 20u/2u, ng=2 | unchanged | every other size tried raises the bottom of the window (table below) |
| M0a, M0b (vbcn diode) | 1u/20u | 1u/14u | vbcn 1.080 to 0.998 V at tt, 1.013 to 0.928 V at ff_70C |
| M1, M2, M2b (vbcn sinks) | 1u/20u | 1u/14u | same length as the diode, so each sink still copies half the reference |

The lever was chosen from these runs of `make block BENCH=ota_dc CORNER=ff_70C` on modified copies of the OTA and bias netlists. The vbcn shifts are ideal sources in series with the cascode gates. "Margin" is the mirror drain less the Vdsat of M8.

| Variant at ff_70C | Window (V) | Width (mV) | Peak gain (dB) | Margin of M8 (V) |
|---|---|---|---|---|
| before | 0.557 to 1.346 | 788 | 86.3 | 0.128 |
| M5, M6 10u/2u | 0.562 to 1.364 | 802 | 84.3 | 0.094 |
| M5, M6 5u/2u | 0.586 to 1.390 | 803 | 80.9 | 0.052 |
| M5, M6 20u/4u | 0.560 to 1.339 | 779 | 87.4 | 0.105 |
| M5, M6 10u/4u | 0.573 to 1.363 | 790 | 84.7 | 0.061 |
| M5, M6 40u/2u | 0.563 to 1.332 | 769 | 87.7 | 0.157 |
| vbcn 40 mV lower | 0.536 to 1.356 | 820 | 85.3 | 0.097 |
| vbcn 100 mV lower | 0.511 to 1.377 | 866 | 82.4 | 0.050 |
| diode and sinks 1u/14u | 0.516 to 1.372 | 856 | 83.3 | 0.061 |
| M7, M8 8u/6u | 0.549 to 1.336 | 787 | 87.3 | 0.178 |
| M7, M8 8u/6u, diode and sinks 1u/16u | 0.515 to 1.343 | 828 | 86.7 | 0.134 |
| M7, M8 8u/6u, diode and sinks 1u/14u (chosen) | 0.497 to 1.349 | 852 | 86.0 | 0.111 |

Note that a lower vbcn on the old mirror also raises the top of the window, but only because the peak gain falls and the 6 dB limit falls with it. With the wider mirror the peak gain stays within 0.6 dB of before, and the top moves by 3.4 mV or less.

### Centring step

The test step resistor Rt2 (0.6 MOhm between high_tap and low_tap) is drawn as 40 units of 4.6 um and carries two new taps. centre_tap sits 29 units above vtl and half_centre_tap 15 units above it. A select pair like the one for vth puts centre_tap on vctr in the default gain and half_centre_tap in high gain, where Ctest/Cf is 1 in place of 0.5. Mhv opens vctr from the string in power-down. vctr has no hold capacitor, because the plates leave it with reset closed before power-down and join it 25 us after wake, and a 0.125 pF capacitor there slowed the string's wake at ss_0C by 0.70 us.

In the test drive the idle level of both plates is now a node of its own (low), which a transmission gate puts on vtl while ctr is low and on vctr while ctr is high. The plates of a test frame still go between vth and vtl, through one more gate in series.

| Device | Block | Size (W/L) | Reason |
|---|---|---|---|
| Rt2a, Rt2c, Rt2b, Rt2d | bias | 0.5u/50.6u, 41.4u, 23u, 69u | 11, 9, 5 and 15 units of 4.6 um, mid_tap stays at 20 of 40, so vth in high gain is unchanged |
| Mgc, Mgk | bias | 1u/1u NMOS | centre select on hgb and hg, as Mgh and Mgm |
| Mpc, Mpk | bias | 1u/1u PMOS | PMOS halves, as Mph and Mpm |
| Mhv | bias | 1u/1u NMOS | opens vctr from the string in power-down, as Mhl does vtl |
| MLN, MLP | test drive | 1u/0.45u NMOS, 2u/0.45u PMOS | low level on vtl while ctr is low, the size of the plate gates |
| MCN, MCP | test drive | 1u/0.45u NMOS, 2u/0.45u PMOS | low level on vctr while ctr is high |
| xlsCtr | channel | lvl_shift | ctr from the sequencer's VDDL level |

The tap was set for the exact centre of the ff_70C window, where the room is smallest. The start level there is vref + 8.5 mV − (Ctest/Cf) × (vctr − vtl), where 8.5 mV is the reset switch's released charge over Cf. A tap at 29/40 of the step gives a shift of 172.7 mV, which leaves the start 0.6 mV above the centre.

### Sequencer

The sequencer has a new output, ctr. It is registered on the falling clock edge, so it rises half a period after rst falls. A normal frame now samples its reset level for two periods in place of one, so sh1 falls 15 us after the step. A test frame keeps one period and never raises ctr. A normal frame then ends with one period of plate return, in which rst is high and pd still low, and ctr falls in its middle. The plates' 35 fC goes into the driven vtl line and the CTIA inputs in reset, not into the held vtl line and the floating inputs of a power-down.

| Phase | Periods, normal frame | Periods, test frame | ctr |
|---|---|---|---|
| power-down | until a request | until a request | 0 |
| wake and reset | 3 | 15 | 0 |
| sample reset level | 2 | 1 | 1 from 5 us after rst falls, normal frames only |
| integrate, sample signal, read out | 164 + 1 + 4 | 1 + 2 + 1 + 4 | 1 in normal frames |
| plate return | 1 | none | 0 from 5 us after rst rises, 5 us before pd rises |

A test request seen during a normal frame starts its test frame straight from the plate return, and ctr is then low before the test wake begins. The extra period of the reset sample is needed because the outputs settle slowly after the step. At ss_0C in high gain, an output that steps 5 us before the reset sample still moves 1.8 mV afterwards, and one that steps 9.5 us before still moves 71 uV (modified copy of the ctia_range deck at ss_0C, step moved, no input). With 15 us the move after the reset sample is at most 7.9 uV (`make block BENCH=ctia_range CORNER=X`, all four corners, both gains), and it is common to both sides.

### Levels by phase

From `make block BENCH=ctia_range CORNER=ff_70C`, default gain.

| Node | Reset | After the step | Integrating |
|---|---|---|---|
| plates (plA, plB) | vtl, 0.599 V | vctr, 0.961 V | vctr |
| vctr | 0.961 V | dips 134 mV as the plates join it, then recovers | 0.961 V |
| outA, outB | vref, 1.096 V, then vref + 8.5 mV as reset opens | 0.9235 V | 0.9235 V ± signal |
| inA, inB | vref, 1.096 V | vref | vref |

## Costs

Both columns come from the schematics, in this tree and in a copy of main, with the same command.

| Figure | Before | Now | Run |
|---|---|---|---|
| OTA peak DC gain, tt / ss_0C / ff_70C (dB) | 88.3 / 89.4 / 86.3 | 87.8 / 88.8 / 86.0 | `make block BENCH=ota_dc CORNER=X` |
| OTA DC gain at vref, ff_70C (dB) | 85.9 | 85.6 | same, ff_70C |
| OTA phase margin as a follower, tt / ss_0C / ff_70C (deg) | 84.2 / 84.7 / 83.6 | 82.6 / 83.3 / 82.0 | same |
| CTIA phase margin, tt / ss_0C / ff_70C (deg) | 90.70 / 92.93 / 89.37 | 89.44 / 91.75 / 88.05 | `signoff sim signoff/shipro.toml stability --corner X --samples 0 --schematic` |
| CTIA loop gain at low frequency in reset, tt / ss_0C / ff_70C (dB) | 83.5 / 90.5 / 76.6 | 80.2 / 85.4 / 74.3 | same |
| input-referred noise, tt (e) | 122.94 | 124.18 | `signoff sim signoff/shipro.toml noise --corner tt --samples 0 --schematic` |
| normal frame, pd low | 1.73 ms | 1.75 ms | frame table |
| charge into vctr per normal frame | none | 35 fC at the step, 5 us after reset opens | 2 × 48.5 fF × 0.36 V |
| charge into vtl per normal frame | none | 35 fC in the plate return, 5 us before pd rises, into the driven line | same |
| charge into vbcp, vref or vbcn | none | each input jumps about 67 mV at the step before the loop answers, and the outputs' fall reaches the cascode lines, 15 us before the reset sample | 18.1 fC on about 270 fF a side |
| static current | | unchanged | no new static path |

The noise rises by 1.0% because the wider mirror has more transconductance against the input pair. The lower loop gain in the stability bench is larger than the OTA's own change of peak gain (0.3 to 0.6 dB), and its cause is not isolated. The test frames keep their start at vref and their timing, but their plates now pass one more gate. The noise and stability benches pull each integrating output toward the centred start (vref − 0.179 V, as the linearity bench reads it at tt) with the plates on vctr, and leakage through their 1 pS leaves it 27 mV lower at tt and 66 mV lower at 70 C, and the wake bench holds ctr low, as the sequencer does in wake. The plates sit on vctr while integrating, in place of vtl. vctr has no hold capacitance and a somewhat higher source resistance than vtl (about 0.9 MOhm against 0.6 MOhm, from the ladder's lengths), so its noise and its share of a supply step are common to both sides as before.

The plates return to vtl in the plate return, while the ladder still drives vtl, so the line settles for 5 us before its hold switch opens. Returned inside power-down, the same charge would leave the held vtl line up to about 0.16 V away from its level (estimate, from the plates and Cl alone) and kick each floating CTIA input by about 18 fC. In a copy of the frame deck at tt on the schematics with vtl and the inputs saved, vtl is back within 0.03 mV of its awake level when pd rises. At 20 us into power-down it sits 107 mV below that level, 81 mV of it within 0.2 us of pd rising, which is the power-down entry itself, and inA and inB are 0.1 mV apart. With ctr falling 5 us into power-down, the same deck left vtl 124 mV above its level and the inputs 37 mV apart.

As drawn, the core keeps its 79.6 × 74.1 um outline, because the wider mirrors and the NMOS cascodes above them moved into free room under the OTA rings. The bias grows from 12,786 to 13,362 um² and the test drive from 73 to 103 um², and the channel gains one level shifter.

## What was redrawn

- OTA in the drawn core: M7 and M8 at 8u/6u in both OTAs. The feedback array, the test capacitors and the switches of the core stay as drawn.
- Bias: the vbcn diode and its three sinks at 1u/14u, Rt2 as 40 units of 4.6 um with the two taps, the four select devices, Mhv and the vctr output.
- Test drive: the four low-level devices and the ports ctr, ctrb and vctr.
- Channel: the ctr level shifter and its input, ctr_l.
- Sequencer: the output ctr, the two-period reset sample and the plate return, through the flow again (datasheet, Sequencer).

## Other levers

| Scheme | Start level | Rooms at ff_70C | Full scale, ff_70C and ff_70C_lo (schematic Cf) | Charge on a bias line | Cost |
|---|---|---|---|---|---|
| start at vref (before) | vref | 248 above, 538 below (old window) | 21.8 and 22.5 fC | none | |
| far plates parked on vbcp through reset (branch block/range_study), on the new window | vbcp + 2.1 to 3.0 mV, 0.949 V at ff_70C, 0.813 V at ff_70C_lo | 400 above, 452 below | 35.0 and 29.4 fC | about 200 fC into vbcp at wake and up to about 40 fC a side at each reset entry (estimate) | split Cf, 12 switches and a skewed inverter in the core, R48 to R53 |
| far plates parked on their own centre line during the reset period only | the same as the step for a line at the same ratio | the same as the step | the same as the step | up to about 40 fC a side into that line at each park (estimate) | a new core port, park and series switches on every far plate, a new sequencer control |
| centring step on the test plates (chosen) | vref + 8.5 mV − 0.5 × (vctr − vtl) | 425 above, 427 below | 37.3 and 27.4 fC | 35 fC into vctr at the step, 35 fC into vtl in the plate return | one tap line, four drive switches, two periods per frame |

The vbcp figures are computed from the vbcp of `make block BENCH=ota_dc CORNER=X` and the window of this scheme, and are not simulated. Parking on vbcp leaves the start 26 mV above the ff_70C centre on the new window, because the bottom moved down and vbcp did not. Every start level that a resistor ladder sets follows vref, so none of these does better at ff_70C_lo than its own window allows. A start line that follows both window edges, for example a midpoint of replicas of the two cascodes, was not studied.

## What was run and what was not

The redrawn core, bias and test drive pass DRC and LVS, and every channel bench was run on their extractions at the three corners in a clean-clone `.ci/run` of 2026-12-24, whose figures are in the README and the datasheet (full scale 37.90, 42.75 and 45.59 fC at ff_70C, tt and ss_0C). The bias_wake bench loads vctr with the test drive, and test_drive_step holds ctr low, so the vctr path of the test drive is checked by LVS and by the channel's frames. These were not run:

- Mismatch runs of the window edges and the start offset, so those terms of the budget are estimates. The channel's mismatch benches (test mode, common mode) do run on the centred start.
- The crossings other than ff_70C_lo, and the ctia_range bench at them.
- The stability bench at the window's edges. It reads the integrating output near the centred start only (about 27 mV below it at tt).
- The tables of this section above the margin budget, which stay from the schematic design runs.
