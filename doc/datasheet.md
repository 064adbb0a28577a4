# SHIPRO datasheet

SHIPRO reads one PVDF pyroelectric element placed between the inverting inputs of two CTIAs, so the detector current gives a differential CDS output of 2·I·T/Cf and leakage common to both inputs cancels. With Cf = 100 fF, 2 pA integrated for 1.65 ms gives 66 mV. The channel runs on a 3.0 to 3.6 V analog supply and a 1.08 to 1.32 V logic supply from 0 to 70 C.

Every analog block is drawn in Magic: the dual CTIA core (both OTAs, the 16 Cf and 8 Ctest MIM units with their dummy ring, and the reset switches), the bias network, the CDS sample cell, the test drive and the level shifter. The channel figures of the README's results table are simulated with Magic's extraction of all five. The rows of the electrical table marked extraction come from a clean-clone `.ci/run` of 2026-12-24 on the design with the centred start (OTA mirror 8u/6u, bias and test drive redrawn for vctr), on all five extractions and ngspice's KLU solver. The rows marked model come from `python3 -m shipro.model --corner X` on the same design and day, whose parameters are simulated at that corner from block decks on the same cells (`benches/model/`). The signal margins and the noise parts, and the later sections where they name no run, come from earlier runs on 2026-12-23, with the core before the redraw for the range and, where a section says so, with the blocks beyond the core on their schematics. The corners are tt (3.3 V, 27 C), ss_0C (3.0 V, 0 C) and ff_70C (3.6 V, 70 C).

## Electrical characteristics

| Parameter | Condition | Min | Typ | Max | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|
| CDS differential output | 2 pA differential, 1.65 ms, first frame from a leaked power-down and second after 70 us | 60.579 mV (ss_0C) | 66.084 mV (tt) | 73.000 mV (ff_70C) | 56.1 to 75.9 mV | frame | extraction |
| CDS differential output, short frame | 2 pA differential, 82 periods (0.82 ms), both frames | 30.109 mV (ss_0C) | 32.845 mV (tt) | 36.284 mV (ff_70C) | 27.9 to 37.7 mV (project) | frame_short | extraction |
| First frame against the second | 2 pA to full scale of both signs, largest difference | | 0.0031% (tt) | 0.0042% (ff_70C) | 0.1% of the reading (project) | linearity | extraction |
| Linearity up to full scale | both signs, largest departure of either frame from the least-squares line through the second frames | | 0.0042% (tt) | 0.0073% (ff_70C) | 0.1% of full scale (project) | linearity | extraction |
| Full-scale input charge | the smaller of both signs, both CTIA outputs within the OTA's linear swing from the centred start | 37.90 fC (ff_70C) | 42.75 fC (tt) | 45.59 fC (ss_0C) | at least 35 fC (project) | linearity | extraction |
| Signal sample left unsettled as its hold opens | full-scale step of either sign | | 0.0016% (tt) | 0.0196% (ss_0C) | 0.05% of the step (project) | linearity | extraction |
| Test-mode gain error against 2·Ctest/Cf | channel, mean ± 3 sigma of 10 mismatch samples | −0.43% (ss_0C) | | +0.46% (ff_70C) | ±2% | testmode | extraction |
| Test-mode gain error of the core alone | opposite 0.5 V plate steps, mean ± 3 sigma of 10 samples | −0.42% (ff_70C) | | +0.31% | ±2% | core_gain | extraction |
| Dark differential output | no signal, 70 C, no mismatch | | 0.10 mV (ss_0C) | 0.466 mV (tt) | 40 mV | dark | extraction |
| Common-mode rejection | 2 pA common against 2 pA differential, 8 mismatch samples | 46.2 dB (ss_0C) | | 76.0 dB | at least 30 dB, and 55 dB in every sample (project, missed) | cmrr | extraction |
| Rising against falling response of each side | 2 pA, dark frame subtracted, 8 mismatch samples | 0.06% (ff_70C) | 0.29% (tt, no mismatch) | 1.73% (ss_0C) | 0.1% (project, missed) | cmrr | extraction |
| Input-referred noise | tt, 70 C, estimate, outputs near the centred start | | 124.0 e rms | | 250 e | noise | extraction |
| Wake-up to 1 mV of the reset level | at the CTIA outputs, from a leaked power-down | 4.52 us (ff_70C) | 5.06 us (tt) | 5.35 us (ss_0C) | 20 us | wake | extraction |
| Active power | tt, 3.3 V | | 52.1 uW | | 150 uW | power | extraction |
| Power-down current | ff_70C, VDDA, VDDL and ibias, larger of early and leaked, outputs loaded by 5 pF alone | | | 41.7 nA | 200 nA | power | extraction |
| Smallest CTIA phase margin | common-mode loop, reset, sampling and holding, integrating output near the centred start | 86.6 deg (ff_70C) | 87.9 deg (tt) | 90.1 deg (ss_0C) | at least 60 deg | stability | extraction |
| Supply sensitivity | 50 mV, 1 us VDDA step in mid-integration | 0.002 mV (tt) | | 0.061 mV (ff_70C) | 0.3 mV (project) | supply_step | extraction |
| Bias and follower nodes beyond the rails | for over 10 ns, power-down entry and wake | | | 20.1 mV (ss_0C) | 100 mV (project) | wake | extraction |
| Test-mode gain error, no mismatch | from the block parameters alone | −0.056% (ff_70C) | | −0.039% (ss_0C) | ±2% (project) | model | model, on the extractions |
| Model against transistors on test-mode gain | magnitude of the difference, default and high gain | | 0.015% (tt) | 0.079% (ss_0C) | 1% | model | model and extraction |
| Full-scale input charge | outputs starting at vref, from the model's OTA transfer (the model does not hold the centring step) | 22.7 fC (ff_70C) | 38.1 fC (tt) | 52.6 fC (ss_0C) | | model | model |
| Linearity up to full scale | departure from the least-squares line | | 0.001% (tt) | 0.001% | | model | model |
| Input-referred noise | dual readout at 27 C (0 C at ss_0C, 70 C at ff_70C) | 112.6 e (ss_0C) | 119.9 e (tt) | 138.0 e (ff_70C) | | model | model |
| SNR gain over one CTIA | the same detector on one CTIA with its own CDS | 1.21 dB (ff_70C) | 1.24 dB (tt) | 1.36 dB (ss_0C) | | model | model |

The dark row has no mismatch samples. Without mismatch the two sides cancel to tens of microvolts at tt and ss_0C. At ff_70C, in the clean-clone run before the bias block's half-step tap, each side's signal sample fell below its reset sample over the integration, side A by 1.03 mV and side B by 2.31 mV, alike in both frames, so the dark output was 1.27 mV (1.26 mV with the tap); on the Sparse solver the two sides were 0.54 mV apart. The cause of the one-sided drift is not isolated (R39; the design failures record what was tried).

The side-symmetry row takes each side's response in a frame as its signal sample less its reset sample, less the same in the dark frame. Side A rises in the differential and opposite common-mode frames and falls in the common-mode frame, and side B rises in the opposite common-mode frame and falls in the other two. The figure is the largest difference of one side's rise and fall in magnitude, in percent of their mean. Without mismatch (`signoff sim signoff/shipro.toml cmrr --corner tt --samples 0`) both sides rise 32.84 mV and fall 32.93 mV, alike within 0.01 mV, so the row reads 0.29% before any mismatch. Over the 24 samples of `signoff sim signoff/shipro.toml cmrr --corner CORNER --samples 8` at the three corners it runs from 0.07% to 2.79%, and 23 samples exceed 0.1%. The worst (tt sample 1) is also the sample of lowest rejection at tt (42.3 dB), and there side A rises 33.36 mV and falls 32.44 mV. This row was not part of the clean-clone run.

Common-mode rejection was also run on 32 mismatch samples at every corner in both gains, with the commands of `make cmrr-tail` (`signoff sim signoff/shipro.toml cmrr --corner X --samples 32`, and the same for cmrr_hg), on 2026-12-24 with the blocks as drawn for the high gain, before the redraw for the output range. The redraw renumbered the mismatch draws, so the eight samples of the clean-clone run are not the first eight of these. The target itself stopped after its first bench, because signoff sim exits non-zero on the missed `cmrr_55db` row, and it now goes on through every run.

| 32 samples | Lowest | Median | Highest | Below 55 dB | Below the 3-sigma floor of Cf mismatch |
|---|---|---|---|---|---|
| default gain, tt | 42.3 dB | 54.5 dB | 80.5 dB | 17 | 8 below 51.4 dB |
| default gain, ss_0C | 46.3 dB | 53.0 dB | 79.0 dB | 17 | 11 below 51.4 dB |
| default gain, ff_70C | 41.6 dB | 54.3 dB | 95.5 dB | 18 | 10 below 51.4 dB |
| high gain, tt | 43.9 dB | 52.8 dB | 68.1 dB | 21 | 4 below 48 dB |
| high gain, ss_0C | 46.7 dB | 54.3 dB | 105.1 dB | 17 | 3 below 48 dB |
| high gain, ff_70C | 40.9 dB | 52.3 dB | 91.5 dB | 20 | 7 below 48 dB |

The 3-sigma floor is what the mismatch of Cf alone allows (0.163% rms between the sides' ratios in the default gain, about 0.18% for the 4 units of Cf1 in high gain). About a third of the samples lie below it where Cf mismatch alone would put 0.3%, so a further common-mode path of the same size remains, and the project row `cmrr_55db` stays missed with this analysis. Every sample holds the specification's 30 dB.

The margins of the signal rows are these, from the clean-clone run. At tt, 65.815 mV lies 3.12 mV above the typical row's 62.7 mV and 3.49 mV below its 69.3 mV, and 0.28% below 66 mV. At ss_0C, 60.199 mV lies 4.10 mV above 56.1 mV and 15.70 mV below 75.9 mV. At ff_70C, 73.847 mV lies 17.75 mV above 56.1 mV and 2.05 mV below 75.9 mV. The MIM capacitance moves about 9% either way with its corner, which sets the spread.

The extracted Cf is 100.14 fF at tt. The kit's cap_cmim model covers the MIM electrode's own area and edge, and leaves the plate wiring to extraction, so Magic's plate fringe is not counted twice. Each Cf of the drawn array carries 3.47 fF besides its units: the generator's 0.01 um grid (0.35 fF for 2.835 um units), TopMetal1 over bare Metal5 between units (1.13 fF), TopMetal1 edge fringe onto Metal5 (1.51 fF) and take-off and OTA wiring (0.49 fF). The units are therefore 2.79 um (12.12 fF), so that 8 of them with the wiring make 100 fF. The same units make Ctest, so the test gain, their ratio, is not moved.

Both stretch goals are met in the clean-clone run: noise at 124.0 e against 150 e, and wake-up at the CTIA outputs in 5.35 us (ss_0C) against 8 us. The 5 us aim of the wake-up is missed by 0.35 us at ss_0C.

## Modes

Two pins on VDDL set the mode of each frame, and the sequencer latches both at the wake of every frame. The specification's rows are judged in the default mode.

| Pin | Low | High |
|---|---|---|
| gain | Cf = 100 fF (Cf1 and Cf2), test step vth − vtl | Cf1 = 50 fF alone, test step halved on vth |
| short | integration of 165 periods (1.65 ms) | integration of 82 periods (0.82 ms) in normal frames |

| Figure in each mode | ss_0C | tt | ff_70C | Limit (project) | Bench |
|---|---|---|---|---|---|
| CDS output, 2 pA for 1.65 ms, high gain | 120.74 mV | 131.78 mV | 145.53 mV | 112.2 to 151.8 mV | frame_hg |
| CDS output, 2 pA for 0.82 ms, default gain | 30.11 mV | 32.85 mV | 36.28 mV | 27.9 to 37.7 mV | frame_short |
| test-gain error against 2.0 V/V, high gain, mean ± 3 sigma of 10 samples | −0.79% to +0.23% | −0.70% to +0.32% | −0.71% to +0.29% | ±2% | testmode_hg |
| dark output at 70 C, high gain | 0.03 mV | 0.99 mV | 1.22 mV | 40 mV | dark_hg |
| common-mode rejection, high gain, worst of 8 samples | 47.4 dB | 49.1 dB | 44.8 dB | at least 30 dB | cmrr_hg |
| input-referred noise at 70 C, high gain | | 101.2 e | | 115 e | noise_hg |
| model against transistors, high-gain test gain | 0.079% | 0.038% | 0.056% | 1% | model |

All come from the clean-clone run of 2026-12-24 on the extractions. The noise in high gain is referred to the input through Cf1, and comes out lower than the plan's estimate of 111 e. The full scale of both signs and the range in dB are in the section on full scale. In high gain full scale halves in charge, about 21 fC at tt on the schematic (`doc/range_plan.md`).

## Noise

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The noise bench holds the channel in the signal sample (integrating, with the signal hold capacitors tracking), gives the open integrators an operating point through 1 pS noiseless conductances, and runs .noise on the difference of the two signal hold nodes. `shipro/extract.py` applies the CDS transfer 4·sin²(π·f·T) with T = 1.65 ms, adds four follower outputs read once each and the kT/C of the four 1 pF hold capacitors, and refers the result to the input through Cf/2. The detector's 180 GOhm resistor is in the circuit, so its noise is inside the .noise figure. The hold resistor's noise is in the .noise figure too, so adding kT/C again counts part of it twice, which makes the estimate conservative.

A 0.8 MOhm rhigh resistor ahead of each sampling switch forms a 0.2 MHz pole with the 1 pF hold, well below the CTIA loop bandwidth, and cuts the wideband OTA noise that the hold samples. It settles within the 10 us sample period at every corner, and an NMOS on rst shorts it while Cf is shorted, so it does not slow the wake-up.

| Part at tt, 70 C (clean-clone run) | e rms |
|---|---|
| CTIA, detector resistor and hold resistors, through the CDS transfer | 106.0 |
| four source followers into 5 pF | 45.0 |
| kT/C of four 1 pF hold capacitors | 43.0 |
| total | 122.9 |

![Output noise](plots/noise.png)

The model takes the same noise apart term by term at the corner's own temperature. The OTA's input noise is read from .noise on the difference of the two outputs with both CTIAs in reset, so noise of the shared bias cancels, and is split into its white level and a flicker term. It reaches the holds through the noise gain (Cself + Cab + 2·Cdet)/Cf, which is 3.83 at tt, the loop's bandwidth and the hold's track pole, and then through the CDS transfer. Each hold's own noise is read from .noise of a tracking sampler (73 uV rms at tt, nearly all white) and counted once for each of the four holds, because the reset and signal samples are taken by different holds and do not cancel. The detector resistor's current noise, 4kT/R, integrates over T like the signal. The long-record column is the standard deviation over 10,000 seeded frames of each term drawn as a waveform or as independent samples.

| Term at tt, 27 C (model) | One CTIA, e rms | Dual readout, e rms | Dual, 10,000-frame record, e rms | SNR gain, dB |
|---|---|---|---|---|
| OTA white noise | 68.9 | 63.1 | 63.3 | 0.76 |
| OTA flicker noise | 67.9 | 62.8 | 62.8 | 0.68 |
| hold noise (four sampled holds) | 64.7 | 45.7 | 45.9 | 3.01 |
| source followers | 52.0 | 36.8 | 37.1 | 3.01 |
| detector resistor | 54.4 | 54.4 | 54.6 | 0.00 |
| total | 138.6 | 119.7 | | 1.27 |

The hold and follower terms gain 3 dB because the signal doubles while their noise adds in power. The OTA terms gain under 1 dB, because the detector's capacitance counts twice in the dual readout's noise gain (3.83 against 2.92 for one CTIA). The detector's own noise leaves one input and enters the other as the signal does, so it gains nothing. Leakage common to both inputs and a move of VDDA cancel in the difference (see Supply sensitivity). The bench estimate above passes the signal hold's noise through the CDS transfer and adds 4·kT/C, while the model counts each hold's noise once, so the two split the same total differently.

![Noise terms](plots/noise_terms.png)

## Full scale and linearity

Each output starts a normal frame near the centre of its OTA's window. After reset opens, both test plates step together from vtl to vctr, a tap of the test string at 29/40 of the step (15/40 in high gain), so each output falls by Ctest/Cf times that step, about 179 mV, before the reset sample. The step is common to both sides and lies before the reset sample, so CDS removes it. The plates return to vtl in a period with reset closed before power-down. The OTA's NMOS mirror is 8u/6u and the bias's vbcn diode and sinks are 1u/14u, which brings the bottom of the window about 60 mV lower than before. `doc/range_plan.md` gives the design, its margin budget and the schemes that were set aside.

Full scale is the largest input charge for which both CTIA outputs stay within the OTA's linear swing, the output range over which the OTA's open-loop DC gain stays within 6 dB of its peak. A positive input raises side A and lowers side B, and a negative input the reverse, so each sign is set by one side's room above its start and the other's room below. The linearity bench reads the swing from the drawn core with its ports held at the bias block's vref, reads each output's start against vref at the reset sample of its ±0.5 pA frames, and turns the smaller room of each sign into charge with the extracted Cf. The detector's current already integrates from the opening of reset, two periods before the reset sample, so CDS reads 165/167 of what the outputs carry (0.98802), and full scale is scaled by that. The bench then runs a first frame after a leaked idle and a second frame after 70 us of power-down at ±0.5, ±2, ±6 and ±20 pA and at each sign's full scale, and leaves out any point beyond full scale. The linearity is the largest departure of either frame from the least-squares line through all second frames of both signs, in percent of that line's output at the smaller full scale.

| Corner | Linear swing about reset | Start against vref | Extracted Cf | Full scale, positive | Full scale, negative | Output at full scale | Linearity | First against second frame |
|---|---|---|---|---|---|---|---|---|
| tt | −610 to +380 mV | −178.6 mV | 100.31 fF | 42.75 fC | 42.75 fC | 852 mV | 0.0045% | 0.0010% |
| ss_0C | −600 to +480 mV (side A), −610 mV (side B) | −179.2 mV | 109.64 fF | 46.67 fC | 45.59 fC | 831 mV | 0.0045% | 0.0017% |
| ff_70C | −600 to +250 mV | −178.4 mV | 90.99 fF | 37.90 fC | 37.90 fC | 833 mV | 0.0071% | 0.0014% |

The falling side sets full scale at tt and ss_0C, and the two rooms at ff_70C differ by 0.2 mV. At ss_0C side A's swing ends 10 mV higher than side B's on the transfer's 10 mV grid, so the negative sign, which side A's fall sets, is 1.1 fC the smaller. The 2 pA, 1.65 ms frame (3.3 fC) uses 8% of full scale at tt.

The full scale against input-referred noise gives the channel's range:

| Corner | Full scale | Noise | Range |
|---|---|---|---|
| tt | 42.75 fC (266,800 e) | 124.0 e at 70 C (noise bench, extraction) | 66.7 dB |
| ss_0C | 45.59 fC (284,500 e) | 112.6 e at 0 C (model, `python3 -m shipro.model --corner ss_0C`) | 68.1 dB |
| ff_70C | 37.90 fC (236,500 e) | 138.0 e at 70 C (model, `python3 -m shipro.model --corner ff_70C`) | 64.7 dB |

The model reads its full scale about vref from the OTA's static transfer, and does not hold the centring step, so its full scale (38.1 fC at tt) is that of an output starting at vref on the new window and does not match the bench's.

At the crossing ff_70C_lo (ff, 70 C, VDDA 3.0 V) the window is 0.48 to 1.20 V, 719 mV wide, and the start follows vref down to 0.79 V, so full scale there is 27.4 fC on the schematic (`make block BENCH=ctia_range CORNER=ff_70C_lo`). No start reaches 35 fC in that window. A vref that follows neither VDDA nor the resistor corner is needed, and the crossing is listed in `signoff/pending`.

Both holds track the CTIA output together from the wake through the reset sample, so the signal sample starts from the reset level and moves only by the integrated signal. The bench measures how much of that step is left as the hold opens, from the lag of the signal hold beyond the lag of a hold that has tracked the same ramp for a whole period: 0.0011% at tt, 0.019% at ss_0C, where the hold resistor is largest, and 0.0012% at ff_70C.

A finer sweep, `make linearity-sweep` with 12 currents spaced in logarithm from 0.5 pA below full scale and full scale itself, was run on 2026-12-23 on positive currents alone, before the centring step, and gave the same picture:

| Corner (13 points, extraction) | Linearity | First against second frame | Signal sample left unsettled |
|---|---|---|---|
| tt | 0.0053% | 0.0009% | 0.0011% |
| ss_0C | 0.0039% | 0.0012% | 0.019% |
| ff_70C | 0.0026% | 0.0008% | 0.0012% |

![Transfer to full scale](plots/linearity.png)

## Wake-up

In power-down the sampling switches are open, and each sample cell holds its hold node and its follower output at VDDA, so the follower has no gate-source voltage and draws nothing. A PMOS on pdb in each cell pulls the CTIA output below a threshold, against the leak of the open switches from the holds. At wake both holds connect to their CTIA output, which is in reset, and the OTA pulls the output and its two holds from where charge sharing leaves them down to vref. Each follower output comes down with its hold through the follower's own pull-down, so no output has to rise at the load's 1 uA into 5 pF.

The wake bench holds the channel in reset, powers it down, pulls every held bias node and both CTIA outputs to the rail that their junctions leak to (which stands for a power-down of seconds), and releases it. It then powers down for 100 us and releases again. The sampling controls follow the sequencer, open in power-down and closed while awake. The figure is the slower of the two releases and of the two CTIA outputs: 5.06 us at tt, 5.35 us at ss_0C and 4.52 us at ff_70C in the clean-clone run of the electrical table. At ss_0C the release after 100 us of power-down settles in 3.93 us, and the four follower outputs, the only ones a user can probe, settle to 1 mV later: 5.95 us from the leaked power-down and 4.73 us after 100 us (`make wake CORNER=ss_0C`, 2026-12-24, on all five extractions, the followers read from its rails table with the same settling measure). The same bench prints the largest excursion of 41 bias and follower nodes beyond VDDA or ground that lasts over 10 ns, outside the 10 us to 50 us in which its own leak switches act.

![Wake-up](plots/wake.png)

## Loop stability

The stability bench instances the core and drives its vref port through a series AC source, so it reads the drawn core. Both OTAs follow in common, so the loop measured is the common-mode one, and the input node follows G = L/(1 + L) whatever the feedback network is. The bench prints the loop gain's crossover and phase margin for reset (sh1 tracking), sampling and holding.

| State | Crossover | Phase margin, tt | Phase margin, ss_0C | Phase margin, ff_70C |
|---|---|---|---|---|
| reset | 1.4 MHz | 89.0 deg | 91.2 deg | 87.7 deg |
| sampling | 3.0 MHz | 97.1 deg | 95.2 deg | 101.0 deg |
| holding | 2.9 MHz | 91.8 deg | 91.5 deg | 92.1 deg |

![Loop gain and phase](plots/loop.png)

The bench reads the default gain, whose margin is the smaller. In high gain Cf2 hangs from the input to vref, so the feedback factor falls and the loop crosses lower. The bench's deck at ff_70C, rerun with hg high, gave 88.9 deg in reset against 87.7 deg in the default gain.

The differential loop can't be reached at the core's ports and is not measured. On the schematic at tt, a probe inside a copy of the core gave up to 6 deg less than this method (review finding R26 in `doc/design_review.rst`).

## Test mode

A tester pulses the test pin and keeps it high. The sequencer wakes for 15 periods with plate A moved to vth while reset is still closed, samples the reset level, steps plate A from vth to vtl and plate B from vtl to vth on one clock edge, samples the signal level 30 us later and reads out. In every other phase of a test frame both plates sit on vtl, so a supply move reaches both sides alike. While the pin stays high afterwards, the bias stays on with the CTIAs in reset, so a meter on the vth and vtl pads reads the step at DC. The gain is the CDS output divided by vth − vtl. The bench loads each pad with 10 MOhm and 20 pF, which lowers the step to 452 to 474 mV, and the division removes that. A meter of more capacitance leaves the pads short of their level when a test frame follows a power-down, so the gain reads low.

### Half step

The bias block drives vth from the midpoint of the step resistor in high gain, which halves the test step. Rt2 is drawn as 40 equal 4.6 um rhigh units with mid_tap at 20 of them, and a transmission gate selects high_tap or mid_tap ahead of the vth hold switch, so the vth pad always carries the step in use. The channel drives hg and hgb from their own level shifter, the one that also sets the core's gain, so the test step follows the gain that the sequencer latched.

| Port of the bias block | Level | Description |
|---|---|---|
| hg | VDDA | high gain, puts mid_tap on vth when asserted |
| hgb | VDDA | complement of hg |

The bias block's subcircuit ports are, in order: ibias, pd, hg, hgb, vbp, vbcp, vbcn, vbsf, vref, vth, vtl, vdda and vssa.

| vth − vtl, bias alone | tt, schematic | tt, extraction | ss_0C, schematic | ss_0C, extraction |
|---|---|---|---|---|
| hg low | 498.08 mV | 498.22 mV | 497.70 mV | 497.87 mV |
| hg high | 249.04 mV | 249.11 mV | 248.85 mV | 248.93 mV |
| ratio | 0.499999 | 0.499998 | 0.499999 | 0.499997 |

The table was taken on the bias before Rt2 was redrawn as 40 units for the centring taps. On the redrawn bias the extracted full step is 506.4 mV at tt, 504.5 mV at ss_0C and 510.0 mV at ff_70C (`signoff run signoff/bias.toml`), 1.3 to 2.2% above the schematic, because each unit has its own contacts at both ends. The tester divides by the step on the pads, so this does not reach the test gain. The half step must be within 0.2% of half the full step. With hg high the bias alone wakes in 6.29 us at tt and 8.30 us at ss_0C on the schematic, against 6.33 and 8.30 us with hg low, and the plate step of the test_drive bench settles to 0.1% in 1.24 us at tt.

The model gives the test gain from the capacitances, the OTA's static error and the follower's transfer of the block decks, and leaves each term out in turn to show its share. The extracted Ctest/Cf ratio dominates, because Magic's plate fringe weighs a little more on 4 units than on 8.

| Term (model, no mismatch), default gain | tt | ss_0C | ff_70C |
|---|---|---|---|
| Ctest/Cf as extracted | −0.022% | −0.020% | −0.026% |
| finite OTA gain | −0.015% | −0.012% | −0.023% |
| plate and input strays | +0.007% | +0.006% | +0.007% |
| follower gain | −0.013% | −0.012% | −0.014% |
| dark charge in the 40 us window | 0.000% | +0.001% | +0.001% |
| test gain error | −0.044% | −0.037% | −0.054% |
| transistor test frame, same cells | −0.056% | −0.167% | −0.012% |
| MIM mismatch, 3 sigma | ±0.466% | ±0.466% | ±0.466% |

In high gain the ideal is 2 Ctest/Cf1 = 2.0 V/V, and the budget below is read against it. Ctest and Cf1 are equal groups of 4 units, and the take-off and OTA wiring now lies across Cf1 alone, so the extracted ratio is the largest term, as in the default gain before Cf1 was balanced against Ctest.

| Term (model, no mismatch), high gain | tt | ss_0C | ff_70C |
|---|---|---|---|
| Ctest/Cf1 as extracted | −0.267% | −0.242% | −0.299% |
| finite OTA gain | −0.030% | −0.025% | −0.045% |
| plate and input strays | 0.000% | 0.000% | 0.000% |
| follower gain | −0.012% | −0.011% | −0.014% |
| dark charge in the 40 us window | −0.001% | +0.002% | +0.002% |
| test gain error | −0.311% | −0.278% | −0.354% |
| transistor test frame, same cells | −0.282% | −0.367% | −0.301% |
| MIM mismatch, 3 sigma | ±0.538% | ±0.538% | ±0.538% |

Both tables come from the model bench (`signoff sim signoff/shipro.toml model --corner X --samples 0`, run on 2026-12-24 on the five extracted blocks), which prints each term and then runs the test frame of each gain on the same cells. The terms and the 3-sigma mismatch sum to at most 0.89% in high gain, against the ±2% of the `test_gain_hg` row.

The mismatch line uses the kit's MIM area sigma of 1% for 1 um2, so a 2.79 um unit holds 0.36%, and the two sides average. With 4 units of Ctest against 8 of Cf that is 0.155% at 1 sigma, and against the 4 units of Cf1 in high gain 0.179%. The channel's own 10 mismatch samples at each corner spread less than this, and every one lies within ±2%.

![Test-gain spread](plots/test_gain.png)

A normal frame that follows the test hold with the meters still connected reads −0.70 to +1.79 mV over the 30 mismatch samples of the clean-clone run (`zero_mv`), because the pads drained by the meters recharge while that frame integrates with both plates on vctr.

## Supply sensitivity

A 50 mV, 1 us step on VDDA in mid-integration moves the differential output by 0.002 to 0.061 mV (supply_step bench, extraction, clean-clone run of 2026-12-24), against 0.3 mV allowed. In a normal frame both test plates sit on vctr while integrating, so the step reaches both sides alike. The model shows how much the difference removes. It reads each side's coupling from VDDA into its input and the move of its virtual ground with vref, which the bias divides from VDDA.

| Disturbance (model, tt) | One CTIA | Left in the dual difference |
|---|---|---|
| 50 mV VDDA step during the frame | 21,100 e (34 mV) | 0.3 e |
| leakage into each input over 1.65 ms (17.8 fA at 27 C) | 183 e | below 0.001 e |

The leakage figure is what ngspice gives, and its 1 fS gmin shunts are part of it.

## Layout

The core is 79.6 um by 74.1 um (5,896 um²). A 13 by 6 MIM array across the top holds, per side, two Cf columns around one Ctest column, so each side's Cf and Ctest share a centroid and every Ctest unit has only dummy units as neighbours. The dummy units and the ring are tied to vssa. The plate routes leave upward on TopMetal2 with vssa TopMetal1 between them and the inputs. The two OTAs are mirror images below the array, each input pair drawn as dummy, A, B, B, A, dummy, and each OTA has its own substrate ring.

| Net | Extracted capacitance |
|---|---|
| inA, inB | 30.6 fF (3.16 fF to the output, 1.40 fF to its own plate, none to the other plate) |
| outA, outB | 38.8 fF |
| plA, plB | 5.4 fF |

![Layout of ctia_core](plots/ctia_core_layout.png)

The other blocks are drawn with the kit's device generators, each in its own Magic script.

| Block | Size | Area | Matching |
|---|---|---|---|
| bias | 111.6 × 119.7 um | 13,362 um² | NMOS mirror units stacked with a dummy at each end and common centroids, PMOS mirror row with end dummies, Rt1 and Rt3 in one row with Rt3's units spread among Rt1's, Rt2 as a row of 40 equal 4.6 um units whose four parts are interleaved about the row's middle |
| cds_sample | 60.7 × 27.0 um | 1,636 um² | 1 pF hold over the follower and switch rows, hold resistor as ten 25 um segments, sample switches side by side, follower in its own well on its output |
| test_drive | 12.6 × 8.2 um | 103 um² | the two sides' switches mirrored about the centre line, with the gates of the idle level (vtl or vctr) on two centre columns |
| lvl_shift | 12.0 × 13.5 um | 162 um² | pull-downs and latch devices side by side about the centre line, the thin-oxide inverter in its own row and VDDL well |

![Layout of bias](plots/bias_layout.png)
![Layout of cds_sample](plots/cds_sample_layout.png)
![Layout of test_drive](plots/test_drive_layout.png)
![Layout of lvl_shift](plots/lvl_shift_layout.png)

## Pins

| Port | Direction | Description |
|---|---|---|
| inA, inB | input | detector terminals, the inverting inputs of the two CTIAs |
| ibias | input | 1 uA reference current, opened in power-down |
| pd_l, rst_l, sh1_l, sh2_l, tst_l, arm_l, hg_l, ctr_l | input | sequencer controls on VDDL, hg_l high for high gain, ctr_l high while the plates sit on vctr |
| outRA, outSA, outRB, outSB | output | follower outputs for a 5 pF load with no DC path to ground (at least 100 MOhm), because they sit at VDDA in power-down |
| vth, vtl | output | test-step levels, brought to pads, for a meter of at least 10 MOhm and at most 20 pF |
| vdda, vddl, vssa | supply | analog supply, logic supply, ground |

In power-down a resistive load R to ground on an output draws VDDA/R.

## Frame timing

One clock period is 10 us. The control levels of each phase are in the README's frame section, with the rules for frame and test requests.

| Phase | Normal frame | Test frame |
|---|---|---|
| wake and reset, from pd falling to rst falling | 30 us | 150 us |
| reset sample, to sh1 falling | 20 us | 10 us |
| integration, sh1 falling to sh2 falling | 1.65 ms | 40 us, with the plate step 10 us after sh1 falls |
| read-out, valid high for the last 30 us | 40 us | 40 us |
| plate return, rst high with pd low | 10 us | none |
| whole frame, pd low | 1.75 ms | 240 us |

In a normal frame ctr rises 5 us after rst falls and falls 5 us after rst rises at the end of read-out, so the test plates leave vctr with the CTIAs in reset and 5 us before pd rises. ctr stays low in a test frame and in the hold.

## Tester's procedure

Run one test frame in each gain. The sequencer latches the gain pin at the wake of every frame, including a test frame that starts from the hold, so the second test frame needs no power-down between.

1. Supply VDDA and VDDL, feed 1 uA into ibias, run the clock at 100 kHz and release rst_n with test, frame, gain and short low.
2. Connect a meter of at least 10 MOhm and at most 20 pF, leads included, to the vth and vtl pads.
3. Raise test and keep it high. The sequencer runs one test frame and then holds the bias on with the CTIAs in reset.
4. While valid is high, read outRA, outSA, outRB and outSB, and form (outSA − outRA) − (outSB − outRB).
5. During the hold, read vth − vtl at DC on the pads.
6. Divide the CDS output by vth − vtl. The result must lie within 2% of 1.0, which is 2·Ctest/Cf.
7. Raise gain, then lower test and raise it again at least three clock periods later. The sequencer runs a test frame in high gain, in which the vth pad carries the half step.
8. Repeat steps 4 to 6. The result must lie within 2% of 2.0, which is 2·Ctest/Cf1. A gain switch held in either state reads a factor of 2 off in one of the two frames.
9. Lower test and gain. The sequencer returns to power-down on the third clock edge after test falls.

## Sequencer

The sequencer is synthesisable SystemVerilog (`rtl/sequencer.sv`). Its testbench (`benches/logic/sequencer_tb.sv`) holds a model of the frame table and the request rules, and checks the outputs in the middle of every clock period through normal and test frames, the hold, frames back to back, reset in mid-frame and 200 test pulses of 20 ns to three periods at seeded random phases. ctr, which moves on the falling clock edge, is checked against the same model in both halves of every period, and each of its edges is timed from the edge of rst before it. A reset test checks that no output is X or Z after reset. The stock OpenROAD flow places and routes it with the kit's sg13g2 cells (`flow/run.sh`), and OpenSTA times the routed database at the slow (1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty corners with a 5% derate.

| Figure | Result | Limit |
|---|---|---|
| testbench failures | 0 of 28,805 period checks and 57,599 checks of ctr | 0 |
| unknown outputs after reset | 0 | 0 |
| worst setup slack (slow corner) | 2999.15 ns | at least 0 |
| worst hold slack (fast corner) | 0.115 ns | at least 0 |
| routing, antenna and open-net violations | 0 | 0 |

These figures come from `make logic` and `make flow` with the plate return in place. The worst setup path runs from the ctr register to its port, because ctr is launched on the falling edge and has half a period less than the other outputs before the 2 us output delay.

## Supply current budget at tt

The block currents come from the block benches at tt (`bias_wake`, `cds_sample_dc`, `ota_dc`), on the schematics, and the total from the power bench on the extracted core.

| Block | Current |
|---|---|
| two OTAs | 7.9 uA |
| four source followers | 3.8 uA |
| bias network, reference included | 3.7 uA |
| total active power at 3.3 V, logic buffers included | 50.4 uW |

## Runs

| Figure | Run |
|---|---|
| every channel figure above | `signoff run signoff/shipro.toml` (through `make signoff`), 2026-12-23, after the changes of that day |
| linearity sweep | `make linearity-sweep CORNER=CORNER POINTS=12` at tt, ss_0C and ff_70C, 2026-12-23 |
| follower current, sampler gain, pedestal and settling | `make block BENCH=cds_sample_dc CORNER=tt`, 2026-12-23 |
| core test gain, area, DRC and LVS | `signoff run signoff/ctia_core.toml`, 2026-12-23 |
| extracted capacitances | `signoff extract signoff/ctia_core.toml ctia_core`, 2026-12-23 |
| model figures | `python3 -m shipro.model --corner CORNER --iin 2e-12 --tint 1.65e-3` at tt, ss_0C and ff_70C, 2026-12-23 |
| sequencer figures | the `logic` and `flow` benches of `signoff run signoff/shipro.toml`, 2026-12-23 |
| plots | `make plots`, which runs `doc/plots/make_plots.py` on the results of the channel run (the model's plots on its tt parameters) and `doc/plots/layout.py` on the built GDS |
| wake-up of the follower outputs | `make wake CORNER=ss_0C` on the extractions, 2026-12-24 |
| block figures and crossings | the block benches of `benches/blocks/`, run with `make block` (`doc/crossings.md`) |
