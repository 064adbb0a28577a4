# Crossing runs

The signoff corners move the MOS models, the resistors and capacitors, the temperature and both supplies together. The specification's ranges (VDDA 3.0 to 3.6 V, VDDL 1.08 to 1.32 V, 0 to 70 C) also allow combinations that no signoff corner holds. Each block's shortest testbench in `benches/blocks/` was run once at tt and at the four crossings below, outside CI, on the schematic (the netlists that `make netlists` writes from `xschem/`). Every run was made on 2026-12-23. The CDS sample, test drive and level shifter sections were run while those schematics still carried their estimated wire loads, which went when the blocks were drawn. The level shifter's testbench was run once more at ss_0C_hi without them and gave 1.19 ns rising, 3.68 ns falling and a strength ratio of 6.79. The bias section was run on the bias as drawn.

| Corner | MOS | Resistors and capacitors | Temperature | VDDA | VDDL |
|---|---|---|---|---|---|
| tt | tt | typ | 27 C | 3.3 V | 1.2 V |
| ss_0C_hi | ss | wcs | 0 C | 3.6 V | 1.08 V |
| ff_70C_lo | ff | bcs | 70 C | 3.0 V | 1.08 V |
| ss_bcs | ss | bcs | 0 C | 3.0 V | 1.08 V |
| ff_wcs | ff | wcs | 70 C | 3.6 V | 1.32 V |

You run one testbench at one corner with:

```
make block BENCH=ota_dc CORNER=ff_70C_lo
```

The deck, with the corner's models, temperature and supplies written in after its title line, and its `run.log` are kept in `build/blocks/ota_dc/ff_70C_lo/`, and every figure is printed as `name = value`. The sequencer testbench needs `make rtl`, which `make block` runs first.

## Bias

Run with `make block BENCH=bias_wake CORNER=X` on 2026-12-23, on the bias schematic as drawn (the second vbsf sink unit and diode half, Cn at 0.25 pF, Ct and Cl at 0.125 pF, Cr at 0.25 pF). The testbench loads the lines with the channel's own blocks: both OTAs as followers on vref, the four sample cells tracking their outputs, and the test drive with four Ctest units on each plate. The vbp, vbsf, current, wake and step rows were rerun on 2026-12-24 after the testbench took these blocks in place of copies of their devices.

| Figure | tt | ss_0C_hi | ff_70C_lo | ss_bcs | ff_wcs | Channel need |
|---|---|---|---|---|---|---|
| vref (V) | 1.094 | 1.250 | 0.939 | 0.967 | 1.204 | 1.0 to 1.2 V (bias design window) |
| vth − vtl (V) | 0.498 | 0.569 | 0.427 | 0.440 | 0.548 | 0.5 V nominal, measured at the pads |
| current of one vbp unit (uA) | 0.986 | 0.985 | 0.989 | 0.981 | 0.993 | 1 uA |
| current of one vbsf unit (uA) | 0.925 | 0.921 | 0.934 | 0.919 | 0.936 | 1 uA |
| block current, reference included (uA) | 4.18 | 3.95 | 4.63 | 4.36 | 4.14 | about 4 uA |
| power-down current (nA) | 0.32 | 0.35 | 0.33 | 0.29 | 0.42 | 20 nA |
| wake to 1 mV after 210 us of power-down (us) | 3.64 | 3.98 | 3.78 | 3.72 | 3.73 | at most 20 us, stretch 8 us |
| wake to 1 mV from the leaked state (us) | 4.61 | 5.00 | 4.69 | 4.66 | 4.72 | at most 20 us, stretch 8 us |
| vth dip when both plates step (mV) | 117.4 | 131.1 | 108.7 | 96.4 | 149.9 | recovered within one 10 us period |
| vth and vtl error 10 us after the step (mV) | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | below 1 mV |

The bias block alone wakes within 5.0 us everywhere, and its worst case is the leaked wake at ss_0C_hi, where vref and vbcp recharge from 0 V through about 1 MOhm of ladder into the vref capacitor. With copies of the load devices in place of the blocks the same testbench gave 6.31 us at tt and 8.29 us at ss_0C_hi. The channel's own wake, which the wake row judges at the CTIA outputs, is shorter (5.2 us at ss_0C), because the OTAs settle to 1 mV of their reset level before vref has settled to 1 mV of its own final level. vref leaves the 1.0 to 1.2 V window at every crossing, from 0.939 V at ff_70C_lo to 1.250 V at ss_0C_hi. The divider takes a share of VDDA and the injected current a share of the resistor corner, and these shares cancel only when VDDA and the resistors move together, as at the signoff corners. The test step follows vref, from 0.427 V to 0.569 V. No row depends on the window itself. The test gain is taken per volt of the step measured on the pads, and the OTA section below gives the gain at the output levels that these vref values lead to. The vbsf unit carries 0.925 uA at tt with the real 14u/14u load, where the earlier 4 um loads of this testbench read 0.986 uA.

Note that at ff_wcs the operating point needs more than the default 100 Newton iterations. The testbench allows 500, because with fewer ngspice falls back to a transient operating point and the leaked copy does not start from 0 V.

## OTA

Run with `make block BENCH=ota_dc CORNER=X` on 2026-12-23. The OTA is biased from the bias block and loaded by one 1 pF hold capacitor and 20 fF of wiring, besides its own 0.5 pF. Its inverting input is offset from vref until the output sits at vref, and the loop gain of a follower is taken as this open-loop gain.

| Figure | tt | ss_0C_hi | ff_70C_lo | ss_bcs | ff_wcs | Channel need |
|---|---|---|---|---|---|---|
| vref at the input (V) | 1.094 | 1.250 | 0.939 | 0.967 | 1.204 | |
| DC gain with the output at vref (dB) | 88.3 | 91.4 | 83.0 | 87.3 | 87.6 | at least 80 dB |
| peak DC gain (dB) | 88.3 | 91.4 | 83.3 | 87.3 | 88.1 | |
| low end of the swing within 6 dB of the peak (V) | 0.542 | 0.562 | 0.540 | 0.520 | 0.570 | at most vref − 0.35 V |
| vref − 0.35 V | 0.744 | 0.900 | 0.589 | 0.617 | 0.854 | |
| high end of the swing within 6 dB of the peak (V) | 1.475 | 1.725 | **1.195** | 1.447 | **1.451** | vref + 0.35 V (below) |
| vref + 0.35 V | 1.444 | 1.600 | 1.289 | 1.317 | 1.554 | |
| gain 0.3 V above vref, the top of a test frame (dB) | 85.9 | 90.6 | 73.9 | 86.3 | 77.1 | at least 70 dB |
| unity-gain frequency as a follower (MHz) | 2.02 | 1.94 | 2.03 | 2.31 | 1.72 | above 0.35 MHz |
| phase margin as a follower (deg) | 84.2 | 84.7 | 83.7 | 83.6 | 84.7 | at least 60 deg |
| supply current (uA) | 3.94 | 3.94 | 3.96 | 3.92 | 3.97 | 4 uA tail |

The unity-gain need is the one that lets a 0.25 V step settle to 1 mV within one 10 us period at the CTIA feedback factor of about 0.28. The swing need is the 0.25 V test output per side plus 0.1 V of signal and dark.

The 6 dB window of the swing is narrow at the two fast and hot runs. Its high end is 1.195 V at ff_70C_lo against vref + 0.35 V = 1.289 V, and 1.451 V at ff_wcs against 1.554 V, and the signoff corner ff_70C gives 1.346 V against 1.446 V (`make block BENCH=ota_dc CORNER=ff_70C`). What the channel needs there is gain, not the window. At the top of a test frame, 0.3 V above vref, the gain is still 73.9 dB at ff_70C_lo and 77.1 dB at ff_wcs (76.0 dB at ff_70C). With the CTIA feedback factor of about 0.3 that is a loop gain above 1,400, so the test step loses under 0.07%, against the 2% row. The window is therefore recorded and not mended. Gain, bandwidth, margin and current hold at every crossing.

## CDS sample

Run with `make block BENCH=cds_sample_dc CORNER=X` on 2026-12-23, after the cell gained its power-down pull-ups and its 14 um by 14 um load. The input is fed through 50 kOhm of rhigh, which lets go at power-down as the CTIA output does, the output is loaded by 5 pF, the follower is biased from a 1 uA diode, and sh opens in power-down as the sequencer drives it.

| Figure | tt | ss_0C_hi | ff_70C_lo | ss_bcs | ff_wcs | Channel need |
|---|---|---|---|---|---|---|
| follower gain at 1.1 V | 0.99988 | 0.99989 | 0.99986 | 0.99989 | 0.99986 | at least 0.999 |
| top of the input range with gain ≥ 0.999 (V) | 2.33 | 2.49 | 2.12 | 1.97 | 2.49 | above vref + 0.35 V (1.60 V at ss_0C_hi) |
| bottom of the input range (V) | 0 | 0 | 0 | 0 | 0.005 | below vref − 0.35 V |
| pedestal at 1.1 V (mV) | −0.725 | −0.665 | −0.631 | −0.547 | −0.838 | common to both samples, removed by CDS |
| pedestal spread from 0.8 to 1.4 V (uV) | 332 | 345 | 537 | 410 | 373 | small against the 0.25 V test output |
| output settling to 1 mV, 0.3 V rise (us) | 3.59 | 6.18 | 2.58 | 2.64 | 4.90 | within one 10 us period |
| output settling to 1 mV, 0.3 V fall (us) | 4.36 | 6.38 | 2.46 | 2.92 | 5.57 | within one 10 us period |
| supply current (uA) | 0.940 | 0.938 | 0.946 | 0.938 | 0.946 | 1 uA |
| power-down current (nA) | 0.32 | 0.35 | 0.33 | 0.29 | 0.42 | 20 nA |

The switch opens straight onto the hold, so its pedestal moves with level by up to 0.9 mV/V, which on a 0.25 V test output per side is under 0.1% of test gain. The bottom of the range is the start of the sweep (0.005 V at ff_wcs), so the range reaches to ground. The spread is the largest minus the smallest of the three printed pedestals. The worst case is ss_0C_hi, where the output settles in 6.4 us, which still leaves 3.6 us of the period. In power-down the hold node and the output sit at VDDA, and the power-down current is the leakage of the open switches and the follower.

## Test drive

Run with `make block BENCH=test_drive_step CORNER=X` on 2026-12-23. arm and tst come from sg13g2_buf_1 cells on VDDL through two level shifters, vth and vtl come from the bias block, and each plate drives four 12.5 fF units to a 1.1 V source that stands for the virtual ground, plus 5 fF of route. arm falls and tst rises on the same edge at 20 us.

| Figure | tt | ss_0C_hi | ff_70C_lo | ss_bcs | ff_wcs | Channel need |
|---|---|---|---|---|---|---|
| step of plate A (V) | −0.498 | −0.569 | −0.428 | −0.440 | −0.548 | −(vth − vtl) |
| step of plate B (V) | 0.498 | 0.569 | 0.428 | 0.440 | 0.548 | vth − vtl |
| vth − vtl 30 us after the step (V) | 0.498 | 0.569 | 0.428 | 0.440 | 0.548 | |
| plate A settling to 0.1% (us) | 2.15 | 3.07 | 1.35 | 1.58 | 2.62 | within one 10 us clock period |
| plate B settling to 0.1% (us) | 2.33 | 3.34 | 1.47 | 1.72 | 2.85 | within one 10 us clock period |
| static current (pA) | 0.13 | < 0.001 | 6.1 | < 0.001 | 15.5 | leakage only |

Both plate steps equal vth − vtl to the printed digits at every crossing. The worst case is ss_0C_hi, where plate B settles in 3.3 us, well ahead of the sh2 fall 30 us after the step.

## Level shifter

Run with `make block BENCH=lvl_shift_cross CORNER=X` on 2026-12-23. The latch fights hardest with slow models, cold, VDDA high and VDDL low, which is ss_0C_hi. The strength figure compares one pull-down NMOS with VDDL on its gate against one fully-on latch PMOS, each with VDDA/2 on its drain. The delays are taken at VDDA/2 on out, with 20 fF on each output.

| Figure | tt | ss_0C_hi | ff_70C_lo | ss_bcs | ff_wcs | Channel need |
|---|---|---|---|---|---|---|
| pull-down over latch current | 15.2 | 6.79 | 15.7 | 9.68 | 20.5 | at least 2 |
| delay of a rising input (ns) | 1.08 | 1.32 | 1.10 | 1.28 | 0.97 | within the 10 us period |
| delay of a falling input (ns) | 4.28 | 4.50 | 4.67 | 4.59 | 4.00 | within the 10 us period |
| static current from VDDA (pA) | 1.2 | 0.017 | 69 | 0.13 | 100 | leakage only |

The worst case is ss_0C_hi, with a strength ratio of 6.79, more than three times the need. The leakage at 70 C is 100 pA at most for one shifter.

## Sequencer drive

Run with `make block BENCH=sequencer_drive CORNER=X` on 2026-12-23, after sh2 began to track with sh1. The testbench runs one frame and the test frame that follows it, with the outputs buffered by sg13g2_buf_1 cells and loaded by 20 fF each. Each frame's samples are the last falls of sh1 and sh2 before its valid rises.

| Figure | tt | ss_0C_hi | ff_70C_lo | ss_bcs | ff_wcs | Channel need |
|---|---|---|---|---|---|---|
| integration, sh1 fall to the sh2 fall that ends the signal sample (us) | 1650.000 | 1650.000 | 1650.000 | 1650.000 | 1650.000 | exactly 1650 us |
| tst rise to sh2 fall in the test frame (us) | 30.000 | 30.000 | 30.000 | 30.000 | 30.000 | 30 us |
| test integration, sh1 fall to sh2 fall (us) | 40.000 | 40.000 | 40.000 | 40.000 | 40.000 | 40 us |
| idle VDDL current of the eight buffers (nA) | 0.73 | 0.039 | 22.3 | 0.039 | 27.7 | small against 200 nA in power-down |

The timing comes from the RTL and moves only by the buffer delays, which are below the printed resolution. The worst case is the idle current at ff_wcs, 27.7 nA.
