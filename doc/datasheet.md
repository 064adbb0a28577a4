# SHIPRO datasheet

SHIPRO reads one PVDF pyroelectric element placed between the inverting inputs of two CTIAs, so the detector current gives a differential CDS output of 2·I·T/Cf and leakage common to both inputs cancels. With Cf = 100 fF, 2 pA integrated for 1.65 ms gives 66 mV. The channel runs on a 3.0 to 3.6 V analog supply and a 1.08 to 1.32 V logic supply from 0 to 70 C.

The dual CTIA core (both OTAs, the 16 Cf and 8 Ctest MIM units with their dummy ring, and the reset switches) is drawn in Magic, and every transistor figure on this page is simulated with Magic's extraction of it. The bias network, CDS sample cells, test drive and level shifters are simulated from their schematics with junction areas and estimated wire loads. The model is not built yet, so no figure comes from it. The figures come from `signoff run signoff/shipro.toml` and `signoff run signoff/ctia_core.toml` on 2026-12-23, at the corners tt (3.3 V, 27 C), ss_0C (3.0 V, 0 C) and ff_70C (3.6 V, 70 C), unless a line names another run.

## Electrical characteristics

| Parameter | Condition | Min | Typ | Max | Limit | Bench |
|---|---|---|---|---|---|---|
| CDS differential output | 2 pA differential, 1.65 ms, first frame from a leaked power-down and second after 70 us | 58.7 mV (ss_0C) | 63.70 mV (tt) | 70.3 mV (ff_70C) | 56.1 to 75.9 mV | frame |
| Test-mode gain error against 2·Ctest/Cf | channel, mean ± 3 sigma of 10 mismatch samples | −0.73% (ss_0C) | | +0.07% | ±2% | testmode |
| Test-mode gain error of the core alone | opposite 0.5 V plate steps, mean ± 3 sigma of 10 samples | −0.90% (ff_70C) | | +0.23% | ±2% | core_gain |
| Dark differential output | no signal, 70 C, no mismatch | | 0.04 mV | 0.052 mV (ff_70C) | 40 mV | dark |
| Common-mode rejection | 2 pA common against 2 pA differential, 8 mismatch samples | 42.2 dB (ss_0C) | | 110 dB | at least 30 dB | cmrr |
| Input-referred noise | tt, 70 C, estimate | | 119.7 e rms | | 250 e | noise |
| Wake-up to 1 mV of the reset level | from a leaked power-down | 15.5 us | 15.9 us (tt) | 16.4 us (ss_0C) | 20 us | wake |
| Active power | tt, 3.3 V | | 50.3 uW | | 150 uW | power |
| Power-down current | ff_70C, VDDA, VDDL and ibias, larger of early and leaked | | | 40.4 nA | 200 nA | power |
| Smallest CTIA phase margin | common-mode loop, reset, sampling and holding | 87.7 deg (ff_70C) | | 100.7 deg | at least 60 deg | stability |
| Supply sensitivity | 50 mV, 1 us VDDA step in mid-integration | | 0.001 mV | 0.003 mV (ss_0C) | 0.3 mV (project) | supply_step |
| Bias and follower nodes beyond the rails | for over 10 ns, power-down entry and wake | | 13.6 mV | 16.7 mV (ss_0C) | 100 mV (project) | wake |

The dark row has no mismatch samples. Without mismatch the two sides cancel to tens of microvolts, so the figure shows the symmetry of the drawn core and not the offset of a real channel.

The extracted output is about 3.5% below 66 mV at tt. Magic adds 0.245 fF of plate fringe to each MIM unit, which the kit's model already holds in its edge term, so the extracted Cf reads about 2% high. The same fringe is on every Ctest unit, so the test gain is not moved by it.

The noise stretch goal (150 e) is met. The wake-up stretch goal (8 us) is missed at 16.4 us, because the followers' outputs rise at 1 uA into 5 pF from the leaked state.

## Noise

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The noise bench holds the channel in the signal sample (integrating, with the signal hold capacitors tracking), gives the open integrators an operating point through 1 pS noiseless conductances, and runs .noise on the difference of the two signal hold nodes. `shipro/extract.py` applies the CDS transfer 4·sin²(π·f·T) with T = 1.65 ms, adds four follower outputs read once each and the kT/C of the four 1 pF hold capacitors, and refers the result to the input through Cf/2. The detector's 180 GOhm resistor is in the circuit, so its noise is inside the .noise figure. The hold resistor's noise is in the .noise figure too, so adding kT/C again counts part of it twice, which makes the estimate conservative.

A 0.8 MOhm rhigh resistor ahead of each sampling switch forms a 0.2 MHz pole with the 1 pF hold, well below the CTIA loop bandwidth, and cuts the wideband OTA noise that the hold samples. It settles within the 10 us sample period at every corner, and an NMOS on rst shorts it while Cf is shorted, so it does not slow the wake-up.

| Part at tt, 70 C | e rms |
|---|---|
| CTIA, detector resistor and hold resistors, through the CDS transfer | 104.3 |
| four source followers into 5 pF | 40.0 |
| kT/C of four 1 pF hold capacitors | 43.0 |
| total | 119.7 |

![Output noise](plots/noise.png)

## Wake-up

The wake bench holds the channel in reset, powers it down, pulls every held bias node and both CTIA outputs to the rail that their junctions leak to (which stands for a power-down of seconds), and releases it. It then powers down for 100 us and releases again. The figure is the slower of the two releases and of the two outputs. The short power-down settles in 9.2 to 9.3 us. The same bench prints the largest excursion of 41 bias and follower nodes beyond VDDA or ground that lasts over 10 ns, outside the 10 us to 50 us in which its own leak switches act.

![Wake-up](plots/wake.png)

## Loop stability

The stability bench instances the core and drives its vref port through a series AC source, so it reads the drawn core. Both OTAs follow in common, so the loop measured is the common-mode one, and the input node follows G = L/(1 + L) whatever the feedback network is. The bench prints the loop gain's crossover and phase margin for reset (sh1 tracking), sampling and holding.

| State | Crossover | Phase margin, tt | Phase margin, ss_0C | Phase margin, ff_70C |
|---|---|---|---|---|
| reset | 1.4 MHz | 89.0 deg | 91.2 deg | 87.7 deg |
| sampling | 2.9 to 3.0 MHz | 96.9 deg | 94.9 deg | 100.7 deg |
| holding | 2.8 to 2.9 MHz | 91.6 deg | 91.3 deg | 91.9 deg |

The differential loop can't be reached at the core's ports and is not measured. On the schematic at tt, a probe inside a copy of the core gave up to 6 deg less than this method (review finding R26 in `doc/design_review.rst`).

## Test mode

A tester pulses the test pin and keeps it high. The sequencer wakes for 15 periods with plate A moved to vth while reset is still closed, samples the reset level, steps plate A from vth to vtl and plate B from vtl to vth on one clock edge, samples the signal level 30 us later and reads out. In every other phase both plates sit on vtl, so a supply move reaches both sides alike. While the pin stays high afterwards, the bias stays on with the CTIAs in reset, so a meter on the vth and vtl pads reads the step at DC. The gain is the CDS output divided by vth − vtl. The bench loads each pad with 10 MOhm and 20 pF, which lowers the step to 452 to 474 mV, and the division removes that.

A normal frame that follows the test hold with the meters still connected reads 0.3 to 1.0 mV (`zero_mv`), because the pads drained by the meters recharge while that frame integrates but both plates now sit on vtl.

## Layout

The core is 79.2 um by 74.1 um (5,900 um²). A 13 by 6 MIM array across the top holds, per side, two Cf columns around one Ctest column, so each side's Cf and Ctest share a centroid and every Ctest unit has only dummy units as neighbours. The dummy units and the ring are tied to vssa. The plate routes leave upward on TopMetal2 with vssa TopMetal1 between them and the inputs. The two OTAs are mirror images below the array, each input pair drawn as dummy, A, B, B, A, dummy, and each OTA has its own substrate ring.

| Net | Extracted capacitance |
|---|---|
| inA, inB | 30.8 fF (3.1 fF to the output, 1.4 fF to its own plate, none to the other plate) |
| outA, outB | 39.4 fF |
| plA, plB | 5.4 fF |

![Layout of ctia_core](plots/ctia_core_layout.png)

## Pins

| Port | Direction | Description |
|---|---|---|
| inA, inB | input | detector terminals, the inverting inputs of the two CTIAs |
| ibias | input | 1 uA reference current, opened in power-down |
| pd_l, rst_l, sh1_l, sh2_l, tst_l, arm_l | input | sequencer controls on VDDL |
| outRA, outSA, outRB, outSB | output | follower outputs for a 5 pF load |
| vth, vtl | output | test-step levels, brought to pads |
| vdda, vddl, vssa | supply | analog supply, logic supply, ground |

The frame timing is in the README.

## Supply current budget at tt

The block currents come from the block benches at tt (`bias_wake`, `cds_sample_dc`, `ota_dc`).

| Block | Current |
|---|---|
| two OTAs | 7.9 uA |
| four source followers | 4.0 uA |
| bias network, reference included | 3.7 uA |
| total active power at 3.3 V, logic buffers included | 50.3 uW |

## Runs

| Figure | Run |
|---|---|
| every channel figure above | `signoff run signoff/shipro.toml`, 2026-12-23 |
| core test gain, area, DRC and LVS | `signoff run signoff/ctia_core.toml`, 2026-12-23 |
| extracted capacitances | `signoff extract signoff/ctia_core.toml ctia_core`, 2026-12-23 |
| plots | `make plots`, which runs `doc/plots/make_plots.py` on the results of the channel run and `doc/plots/layout.py` on the built GDS |
| block figures and crossings | the block benches of `benches/blocks/`, run with `make block` (`doc/crossings.md`) |
