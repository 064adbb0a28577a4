# SHIPRO datasheet

SHIPRO reads one PVDF pyroelectric element placed between the inverting inputs of two CTIAs, so the detector current gives a differential CDS output of 2·I·T/Cf and leakage common to both inputs cancels. With Cf = 100 fF, 2 pA integrated for 1.65 ms gives 66 mV. The channel runs on a 3.0 to 3.6 V analog supply and a 1.08 to 1.32 V logic supply from 0 to 70 C.

Every figure on this page comes from the schematic, simulated in ngspice with the kit's corner models, junction areas and estimated wire loads. No layout is drawn yet, so no figure comes from an extraction, and the model is not built yet, so none comes from the model. The figures are those of `signoff run signoff/shipro.toml` on 2026-12-22, at the corners tt (3.3 V, 27 C), ss_0C (3.0 V, 0 C) and ff_70C (3.6 V, 70 C), unless a line names another run.

## Electrical characteristics

| Parameter | Condition | Min | Typ | Max | Limit | Bench |
|---|---|---|---|---|---|---|
| CDS differential output | 2 pA differential, 1.65 ms | 60.2 mV (ss_0C) | 66.05 mV (tt) | 73.2 mV (ff_70C) | 56.1 to 75.9 mV | frame |
| Test-mode gain error against 2·Ctest/Cf | mean ± 3 sigma of 10 mismatch samples | −0.72% (ss_0C) | | +0.76% (ff_70C) | ±2% | testmode |
| Dark differential output | no signal, 70 C, no mismatch | | 0.002 mV | 0.009 mV (ff_70C) | 40 mV | dark |
| Common-mode rejection | 2 pA common against 2 pA differential, 8 mismatch samples | 54.7 dB (ff_70C) | | 80.0 dB | at least 30 dB | cmrr |
| Input-referred noise | tt, 70 C, estimate | | 160 e rms | | 250 e | noise |
| Wake-up to 1 mV of the reset level | from a fully leaked power-down | 15.1 us (ff_70C) | 15.3 us (tt) | 15.6 us (ss_0C) | 20 us | wake |
| Active power | tt, 3.3 V | | 51.3 uW | | 150 uW | power |
| Power-down current | ff_70C, VDDA, VDDL and ibias | | | 35 nA | 200 nA | power |
| Smallest CTIA phase margin | reset, sampling and holding | 63.4 deg (ff_70C) | | 64.8 deg | at least 60 deg | stability |

The dark row has no mismatch samples. Without mismatch the two sides cancel to microvolts, so the figure shows the symmetry of the schematic and not the offset of a real channel.

The two stretch goals are missed: the noise estimate is 160 e against 150 e, and the wake-up is 15.6 us against 8 us.

## Noise

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The noise bench holds the channel in the signal sample (integrating, with the signal hold capacitors tracking), gives the open integrators an operating point through 1 pS noiseless conductances, and runs .noise on the difference of the two signal hold nodes. `shipro/extract.py` applies the CDS transfer 4·sin²(π·f·T) with T = 1.65 ms, adds four follower outputs read once each and the kT/C of the four 1 pF hold capacitors, and refers the result to the input through Cf/2. The detector's 180 GOhm resistor is in the circuit, so its noise is inside the .noise figure. The hold capacitors' switch noise is in the .noise figure too, so adding kT/C again counts it twice, which makes the estimate conservative by about 3 e.

| Part at tt, 70 C | e rms |
|---|---|
| CTIA, detector resistor and sampling switches, through the CDS transfer | 148 |
| four source followers into 5 pF | 40 |
| kT/C of four 1 pF hold capacitors | 43 |
| total | 160 |

![Output noise](plots/noise.png)

## Wake-up

The wake bench holds the channel in reset, powers it down, pulls every held bias node and both CTIA outputs to the rail that their junctions leak to (which stands for a power-down of seconds), and releases it. It then powers down for 100 us and releases again. The figure is the slower of the two releases and of the two outputs. The short power-down settles in 9.4 to 10.9 us.

![Wake-up](plots/wake.png)

## Test mode

A tester pulses the test pin and keeps it high. The sequencer wakes for 15 periods, samples the reset level, steps plate A from vth to vtl and plate B from vtl to vth, samples the signal level 30 us later and reads out. While the pin stays high afterwards, the bias stays on with the CTIAs in reset, so a meter on the vth and vtl pads reads the step at DC. The gain is the CDS output divided by vth − vtl. The bench loads each pad with 10 MOhm and 20 pF. The meter's load lowers the step to about 0.45 V, which the division removes.

A normal frame that follows the test hold with the meters still connected reads −6 to −9 mV at ss_0C (`zero_mv`), because the pads drained by the meters recharge while that frame integrates and move the test plates. Disconnect the meters, or wait about 150 us with the bias on, before normal frames.

## Supply current budget at tt

The block currents come from the block benches at tt (`bias_wake`, `cds_sample_dc`) and, for the OTAs, from their tails of four bias units each.

| Block | Current |
|---|---|
| two OTAs | 7.9 uA |
| four source followers | 4.0 uA |
| bias network, reference included | 3.7 uA |
| total active power at 3.3 V, logic buffers included | 51.3 uW |

## Runs

| Figure | Run |
|---|---|
| every figure above but the noise and wake plots | `signoff run signoff/shipro.toml`, 2026-12-22 |
| plots | `make plots`, which runs `doc/plots/make_plots.py` on the results of that run |
| block figures in `doc/failures.md` | the block benches of `benches/blocks/`, run with `make block` |
