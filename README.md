# SHIPRO

SHIPRO is a readout channel for one duty-cycled, uncooled pyroelectric (PVDF) element, built in IHP SG13G2 on 3.3 V sg13_hv devices with a 1.2 V logic supply. The element sits between the inverting inputs of two capacitive transimpedance amplifiers (CTIAs), so its current leaves one integrator and enters the other. The signal appears with opposite sign on the two outputs and doubles in their difference, while leakage common to both inputs cancels. A correlated double sampler (CDS) holds the reset level and the integrated level of each side on 1 pF capacitors, and four PMOS source followers bring them off the block. A SystemVerilog sequencer on a 100 kHz clock runs each frame, and a pulse on the test pin makes the next frame a test frame, in which two test capacitors step with opposite sign into the two inputs, so a tester reads the charge gain in one frame. Between frames the analog part is powered down, and a precharged bias network brings it back.

```
            VDDL domain                 |  VDDA domain
                                        |
 clk ──► sequencer ─ pd,rst,sh1,sh2,tst,arm,hg,ctr ─► lvl_shift x8 ┬─► bias ──► vbp vbcp vbcn vbsf vref vth vtl vctr
 frame ─►  (rtl)   ─ busy, valid        |                    ├─► rst ──────────┐
 test ──►                               |                    ├─► tst, arm, ctr ─► test_drive ─► plA plB
 gain ──►                               |                    ├─► hg hgb ─► gain switches of ctia_core, vth and vctr taps of bias
 short ─►                               |                    │
                                        |                    └─► sh1 sh2 ─────────────────┐
                         ┌──────────────── ctia_core ─────────────────────────┐         │
  detector      inA ─────┤ Ctest_A ─ inA ─┬─ Cf_A ─┬─ ota A ── outA ──────────┼─► cds_sample RA, SA ─► outRA outSA
  90 fF ‖ 180 G    │     │ reset switch A ┘        │   (+ input at vref)      │
  ‖ Isig        inB ─────┤ Ctest_B ─ inB ─┬─ Cf_B ─┬─ ota B ── outB ──────────┼─► cds_sample RB, SB ─► outRB outSB
                         └────────────────────────────────────────────────────┘
```

The CDS differential output is (outSA − outRA) − (outSB − outRB). A detector current out of inA and into inB, and a test step, both give a positive output. The differential charge gain is 2/Cf, with Cf = 100 fF and Ctest = 50 fF a side (8 and 4 MIM units of 2.79 um, 12.12 fF each, with the drawn array's own wiring and fringe), so 2 pA for 1.65 ms gives 66 mV and the test gain is 2·Ctest/Cf = 1.0 V per volt of plate step. In high gain (pin gain) Cf falls to its half Cf1 of 50 fF, and the same frame gives 132 mV.

## Results

All five analog blocks are drawn in Magic (`layout/`), and every channel bench simulates Magic's extraction of each of them, so only the kit's logic buffers on VDDL remain schematics. The channel figures below come from `signoff run signoff/shipro.toml` inside a clean-clone `.ci/run` of 2026-12-24 (empty HOME, 8 cores) on the design with the centred start, at the corner named: tt (3.3 V, 27 C), ss_0C (3.0 V, 0 C) and ff_70C (3.6 V, 70 C). Every configuration runs ngspice's KLU solver, and the noise decks its Sparse solver (`doc/failures.md` gives why, and what the change of solver moved). The datasheet in `doc/datasheet.md` gives every figure with its run.

| Row | Limit | Result | Corner | Source | Status |
|---|---|---|---|---|---|
| CDS output, 2 pA for 1.65 ms (typical), both frames | 62.7 to 69.3 mV | 66.084 and 66.082 mV | tt | extraction | met |
| CDS output, every corner, both frames | 56.1 to 75.9 mV | 60.579 to 73.000 mV | all | extraction | met |
| Test-mode gain error, mean ± 3 sigma of 10 mismatch samples | ±2% | −0.43% to +0.46% | all | extraction | met |
| Dark output at 70 C, no mismatch, both frames | at most 40 mV | 0.466 mV | tt | extraction | met |
| Common-mode rejection, 8 mismatch samples | at least 30 dB | 46.2 dB | ss_0C | extraction | met |
| Input-referred noise at 70 C (estimate from .noise) | at most 250 e | 124.0 e | tt | extraction | met |
| Wake-up to 1 mV of the reset level, at the CTIA outputs | at most 20 us | 4.52 to 5.35 us | all | extraction | met |
| Active power | at most 150 uW | 52.1 uW | tt | extraction | met |
| Power-down current at 70 C, larger of early and leaked, outputs loaded by 5 pF alone | at most 200 nA | 41.7 nA | ff_70C | extraction | met |
| Smallest CTIA phase margin (common-mode loop, port-level AC, output near the centred start) | at least 60 deg | 86.6 deg | ff_70C | extraction | met |
| Test-mode gain error of the core alone (`core_test_gain`), mean ± 3 sigma of 10 samples | ±2% | −0.42% to +0.31% | all | extracted core | met |
| Full scale, the smaller of both signs (project row `full_scale`) | at least 35 fC | 37.90 fC (42.75 fC at tt, 45.59 fC at ss_0C) | ff_70C | extraction | met |
| Supply step, 50 mV on VDDA in mid-integration (project row) | at most 0.3 mV | 0.061 mV | ff_70C | extraction | met |
| CDS output, 2 pA in a short frame of 82 periods, both frames (project row `signal_short`) | 27.9 to 37.7 mV | 30.109 to 36.284 mV | all | extraction | met |
| Bias and follower nodes beyond the rails for over 10 ns (project row) | at most 100 mV | 20.1 mV | ss_0C | extraction | met |
| First frame after a leaked idle against the second, 2 pA to full scale, both signs (project row `frame_history`) | at most 0.1% of the reading | 0.0042% | ff_70C | extraction | met |
| Departure from the line through the second frames, 0.5 pA to full scale of both signs (project row `linearity`) | at most 0.1% of full scale | 0.0073% | ff_70C | extraction | met |
| Full-scale signal sample left unsettled as its hold opens (project row `signal_settling`) | at most 0.05% of its step | 0.0196% | ss_0C | extraction | met |
| Common-mode rejection in every mismatch sample (project row `cmrr_55db`) | at least 55 dB | 46.2 dB (9 of 24 samples below 55 dB) | ss_0C | extraction | missed, listed in `signoff/pending` |
| Rising against falling response of each side, 2 pA, 8 mismatch samples (project row `side_symmetry`) | at most 0.1% | 1.73% (23 of 24 samples above 0.1%) | ss_0C | extraction | missed, listed in `signoff/pending` |
| Model against transistors on test-mode gain (`gain_dev_pct`) | at most 1% | 0.015% to 0.079% | all | model and extraction | met |
| Model against transistors on the high-gain test gain (project row `model_test_gain_hg`) | at most 1% | 0.038% to 0.079% | all | model and extraction | met |
| CDS output in high gain, 2 pA for 1.65 ms, both frames (project row `signal_hg`) | 112.2 to 151.8 mV | 120.74 to 145.53 mV (131.78 mV at tt) | all | extraction | met |
| Test-mode gain error in high gain against 2.0 V/V, mean ± 3 sigma of 10 samples (project row `test_gain_hg`) | ±2% | −0.79% to +0.32% | all | extraction | met |
| Dark output at 70 C in high gain, no mismatch (project row `dark_hg`) | at most 40 mV | 1.219 mV | ff_70C | extraction | met |
| Common-mode rejection in high gain, 8 mismatch samples (project row `cmrr_hg`) | at least 30 dB | 44.8 dB | ff_70C | extraction | met |
| Input-referred noise at 70 C in high gain (project row `noise_hg`) | at most 115 e | 101.2 e | tt | extraction | met |
| Model's test-mode gain error from block parameters alone (project row) | ±2% | −0.056% to −0.039% | all | model | met |
| Failures of the sequencer's self-checking testbench | 0 | 0 of 28,805 period checks and 57,599 ctr checks | Icarus | RTL | met |
| Unknown outputs after reset | 0 | 0 | Icarus | RTL | met |
| Worst setup slack, slow and fast Liberty, 5% derate | at least 0 | 2999.15 ns | routed | OpenROAD flow | met |
| Worst hold slack, slow and fast Liberty, 5% derate | at least 0 | 0.115 ns | routed | OpenROAD flow | met |
| Routing, antenna and open-net violations | 0 | 0 | routed | OpenROAD flow | met |
| Noise stretch | at most 150 e | 124.0 e | tt | extraction | met (stretch) |
| Wake-up stretch, at the CTIA outputs | at most 8 us | 5.35 us | ss_0C | extraction | met (stretch) |

Normal frames start near the centre of the OTA's window: after reset opens, both test plates step from vtl to vctr, so each output starts about 179 mV below vref, and CDS removes the step. Full scale is the largest input charge of either sign for which both CTIA outputs stay within the OTA's linear swing, where its open-loop DC gain is within 6 dB of its peak. The `linearity` bench reads that swing from the drawn core, each output's start from its own frames and Cf from the extraction (datasheet, Full scale and linearity). At the crossing ff_70C_lo, outside the signoff corners, full scale is 27.4 fC on the schematic, and that case is listed in `signoff/pending`.

Each drawn block has its own configuration of kind analog, with the kit's KLayout DRC, an LVS match and one row on the block alone. The figures come from `signoff run signoff/BLOCK.toml` in the clean-clone run above. The core's row was run again with `signoff run signoff/ctia_core.toml` after its feedback split (see High gain).

| Block | Size | Area | Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|---|---|---|
| ctia_core | 79.6 × 74.1 um | 5,896 um2 | `core_test_gain`, 3 sigma of 10 samples | ±2% | | | | met, −0.42% to +0.31% |
| bias | 111.6 × 119.7 um | 13,362 um2 | `bias_wake` | at most 6 us | 4.49 us | 5.54 us | 4.51 us | met |
| cds_sample | 60.7 × 27.0 um | 1,636 um2 | `follower_gain` | at least 0.999 | 0.99988 | 0.99989 | 0.99986 | met |
| test_drive | 12.6 × 8.2 um | 103 um2 | `plate_step` | at most 0.05% | 1.1e-6% | 2.9e-6% | 3.1e-6% | met |
| lvl_shift | 12.0 × 13.5 um | 162 um2 | `shift_delay` | at most 20 ns | 4.46 ns | 5.10 ns | 4.11 ns | met |

The pictures are in `doc/plots/` (`BLOCK_layout.png`). The bias block alone wakes within its 6 us row when its testbench loads the lines with the channel's own OTAs, sample cells and test drive. Its slowest line is the test string's at ss_0C, which recharges from 0 V through about 1 MOhm. The channel's own wake, at the CTIA outputs, is 5.35 us at ss_0C. Five planted faults are caught in the clean-clone run: a follower drawn with its n-well on VDDA in its schematic and layout (row `model_test_gain`, −27.6%), the test-level ladder left on in power-down in the bias schematic and layout (row `pd_current`, 1087 nA), the core's gain switches held in the default gain in its schematic and layout (row `test_gain_hg`, −50.4%), a capacitor strap one row short in the core's layout script (LVS of the core) and a test-edge flag cleared for the whole test wake (row `logic_bench`, 4594 failures).

The whole `.ci/run` in that clean clone took 35.3 minutes on 8 cores (2,120 s, build and tests included), over the 30-minute aim, and this stands in `signoff/pending`. The frame of the opposite common mode, the linearity bench's frames of both signs and its second round, and the fourth planted fault, whose row runs 30 test frames in high gain at two or three at a time, took it from the 29.6 minutes of the run before the range build. Running the model bench's decks side by side and the high-gain test deck without its zero-step frame took 4.6 minutes off a run of 40.0 minutes. `make signoff` prints each configuration's time after its verdict; in that run:

| Configuration | CPU time (user + system) | Wall time |
|---|---|---|
| bias | 136 s | 46 s |
| cds_sample | 27 s | 6 s |
| ctia_core, with its fault | 143 s | 23 s |
| lvl_shift | 23 s | 6 s |
| shipro, with its four faults | 14,147 s (236 minutes) | 2,008 s |
| test_drive | 69 s | 20 s |

An earlier run, on ngspice's Sparse solver, took 76 minutes and 432 CPU minutes: Magic extracts each rhigh body of the bias ladders as a floating node coupled to its neighbours, and Sparse's ordering filled in around them, so a frame factorised its matrix for 92 of its 137 CPU seconds. On KLU the same frame takes 33 s. The change of solver also moved the figures that rest on a fraction of a millivolt: the dark output at ff_70C went from 0.54 to 1.27 mV and the worst common-mode rejection from 55.2 to 42.0 dB, and on one sample's deck KLU held its figure under tighter tolerances and another pivot threshold while Sparse's dark frame moved with its pivot threshold (`doc/failures.md`). The project row `cmrr_55db` is therefore listed as missed. The bias block's half-step tap and the core's redraw then renumbered the mismatch draws (R38), and the worst sample moved to 46.1 dB and then 41.6 dB.

## Frame

One clock period is 10 us. The integration time runs from the falling edge of sh1 to the falling edge of sh2 that ends the signal sample, exactly 165 periods (1.65 ms), or 82 periods (0.82 ms) in a short frame. sh2 also falls on the edge where sh1 falls, because both hold capacitors track the CTIA outputs together from the first wake period, with Cf shorted, through the reset sample. The signal sample therefore starts from the reset level and moves only by the integrated signal, whatever the frame before it did. In power-down both holds are open, and each sample cell holds its hold node and its follower output at VDDA, so the followers draw nothing and come down with their holds at wake.

| Phase | Periods | pd | rst | sh1 | sh2 | tst | arm | ctr | busy | valid |
|---|---|---|---|---|---|---|---|---|---|---|
| power-down | until a frame or test request | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wake | 2 (14 in a test frame) | 0 | 1 | 1 | 1 | 0 | test frame | 0 | 1 | 0 |
| reset | 1 | 0 | 1 | 1 | 1 | 0 | test frame | 0 | 1 | 0 |
| sample reset level | 2 (1 in a test frame) | 0 | 0 | 1 | 1 | 0 | test frame | normal frame, from the middle of the first period | 1 | 0 |
| integrate | 164 (81 in a short frame, 1 in a test frame) | 0 | 0 | 0 | 0 | 0 | test frame | normal frame | 1 | 0 |
| step (test frame only) | 2 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 0 |
| sample signal level | 1 | 0 | 0 | 0 | 1 | test frame | 0 | normal frame | 1 | 0 |
| read out | 4 | 0 | 0 | 0 | 0 | test frame | 0 | normal frame | 1 | 0, then 1 for the last 3 |
| plate return (normal frame only) | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 1, then 0 from the middle of the period | 1 | 0 |
| hold (test pin high after its test frame) | while test is high | 0 | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |

Sample all four outputs while valid is high. The followers are off in power-down, with their outputs pulled to VDDA, so a reading taken after valid falls is not valid.

The test plates follow arm, tst and ctr. Plate A is on vth while arm is high and plate B while tst is high. Otherwise both sit on vtl, or on vctr while ctr is high. ctr is registered on the falling clock edge. In a normal frame it rises half a period after rst falls, so both plates step together to vctr 15 us before the reset sample and each output starts near the centre of its OTA's window (`doc/range_plan.md`). A normal frame ends with one period of plate return, in which rst is high and pd still low, and ctr falls in its middle, 5 us before pd rises. The plates' 35 fC then goes into the driven vtl line and into the CTIA inputs while they are in reset. In power-down the same charge would move the held vtl line by about 0.16 V (estimate) and kick each floating input. Both plates always share one level, so a move of VDDA reaches both sides alike and cancels in the difference. ctr stays low in a test frame. In a test frame plate A moves to vth as the frame wakes, while reset is still closed, and arm falls on the clock edge where tst rises, so plate A falls from vth as plate B rises to it.

A rising edge on test sets a flag that needs no clock, so a pulse shorter than a period is not lost. A test frame wakes for 15 periods in place of 3, because a tester's meter on the vth and vtl pads drains them in power-down and they recharge through about 1 MOhm of bias string. In a test frame tst rises one period after sh1 falls and sh2 falls 30 us after the step, so the test integration is 40 us. tst stays high through read-out. While the test pin stays high after its test frame, the sequencer holds pd = 0, rst = 1 and tst = 0, so the bias stays on and a tester can measure vth − vtl on the two pads at DC. In that hold the outputs track the reset level and frame is ignored, so read the test result while valid is high.

### Mode pins

Two more pins on VDDL set the mode of each frame. The sequencer synchronises them with two flops, as it does frame and test, and latches them on the edge where a frame enters its wake, whether it starts from power-down, from the hold or straight from the end of a frame. A pin that moves during a frame therefore changes only the next frame, and a change acts on a frame whose wake begins on the third rising edge after it or later.

| Pin | Direction | Description |
|---|---|---|
| gain | input | gain request, latched at wake and given out on hg |
| short | input | high for a short frame, which integrates for 82 periods in place of 165 |
| hg | output | the latched gain, held from one wake to the next and low after reset |

A test frame keeps its own timing whatever short is. hg reaches the core through its own level shifter as hg and hgb on VDDA. The channel benches tie gain and short low, except the high-gain benches (`*_hg.sp`), which hold gain high, and the short-frame bench, which holds short high. The benches that drive the channel without the sequencer set hg_l directly.

### High gain

Each side's Cf is drawn as two halves of 4 units. Cf1 always lies between inX and outX. Cf2 has its far plate on an internal node (farA, farB), which a series NMOS joins to outX in the default gain. In high gain that switch opens and a shunt NMOS holds the far plate at vref, where the input sits, so Cf2 takes no charge and only adds 50 fF to the input node. No switch junction touches inA or inB. The switches are driven from hg and hgb by a pair of inverters a side that pull down through 1/0.45 and up through 0.3/2, so the switch that opens always does so first. Because hg is latched at wake, it moves only while reset is closed, and the reset removes the charge that the switch edges inject.

The series switch is at most 4.5 kOhm across the output window (0.55 to 1.47 V) at 3.0 V and 0 C, which puts its pole with Cf2 near 600 MHz. Driven through the channel's level shifter, the gate of the closing switch reaches 1.5 V 3.2 to 3.6 ns after the gate of the opening one at every corner, and the lower of the two gates never rises above 7 mV while hg moves.

Cf1, Cf2 and Ctest of one side share the centroid of the MIM array: Cf1 holds the lower pair of units in column 1 and the upper pair in column 5, Cf2 the other two pairs, and Ctest column 3. The outA and farA feeds run on Metal4 under the bottom plates, which screen them from the inA top plates. The plA strap over Ctest is drawn 3.56 um wide in place of 2.44 um, so its overhang on the inA bottom plates balances the outA wiring that only Cf1 carries. The extracted capacitances of each side are:

| Capacitor | Units | Wiring and fringe | Total |
|---|---|---|---|
| Cf1 (inX to outX) | 4 | 1.79 fF | 50.27 fF |
| Cf2 (inX to farX) | 4 | 1.54 fF | 50.02 fF |
| Ctest (plX to inX) | 4 | 1.66 fF | 50.14 fF |

In a test frame in high gain all four Ctest units step by half the default step, so the ideal test gain is 2·Ctest/Cf1 = 2.0 V/V. The `core_gain_hg` bench of `signoff/ctia_core.toml` runs the core bench in that mode, with the half step from its own plate sources, and no row of the core judges it. The channel's rows `signal_hg`, `test_gain_hg`, `dark_hg`, `cmrr_hg` and `noise_hg` judge the high gain on all five extractions, with the bias block's half step on vth.

| Figure | tt | ss_0C | ff_70C |
|---|---|---|---|
| Core test-gain error in high gain, no mismatch | −0.30% | −0.30% | −0.34% |
| Core test-gain error in high gain, mean and 3 sigma of 10 samples | −0.33%, −0.84% to +0.19% | | |
| CDS output in high gain, 2 pA for 1.65 ms, both frames | 131.05 mV | | |

### Requests

The testbench in `benches/logic/` checks these rules as they are written here.

1. The sequencer reads frame and test on every rising clock edge and acts on them two edges later, so a change on either pin acts on the third rising edge after it.
2. frame is a level and is not stored. A frame starts only from power-down, so hold frame high across at least one rising edge. A request made during a frame or the hold is lost unless frame is still high when the sequencer returns to power-down. While frame stays high, frames follow one another with one period of power-down between them.
3. A rising edge on test, however short the pulse, requests one test frame, which is seen on the third rising edge after it. From power-down or the hold the test frame starts on that edge. During a frame it starts on the edge that ends that frame, with no power-down between them. A normal frame ends with its plate return and a test frame with its read-out.
4. When a test request and a frame request are seen on the same edge, the frame is a test frame.
5. A further rising edge on test while a request waits, or in the first clock period of a test frame, joins that request or frame and requests no other.
6. If test is still high on the rising edge two periods before a test frame's read-out ends, and no new test request is seen as read-out ends, the sequencer enters the hold. It leaves the hold to power-down on the third rising edge after test falls. A new rising edge on test in the hold starts a test frame straight from it. No hold follows a normal frame.
7. rst_n low sets every output to its power-down value at once, ends any frame or hold and drops a waiting test request. A rising edge on test while rst_n is low requests nothing, and neither does a test pin that is already high as rst_n rises.

## Ports of the channel

| Port | Direction | Description |
|---|---|---|
| inA, inB | input | detector terminals, the inverting inputs of the two CTIAs |
| ibias | input | 1 uA reference current, opened in power-down |
| pd_l, rst_l, sh1_l, sh2_l, tst_l, arm_l, hg_l, ctr_l | input | sequencer controls on VDDL |
| outRA, outSA, outRB, outSB | output | follower outputs, reset and signal samples of sides A and B, for a 5 pF load with no DC path to ground (at least 100 MOhm), because they sit at VDDA in power-down |
| vth, vtl | output | test-step levels, brought to pads, for a meter of at least 10 MOhm and at most 20 pF |
| vdda, vddl, vssa | supply | 3.0 to 3.6 V analog supply, 1.08 to 1.32 V logic supply, ground |

In power-down a resistive load R to ground on an output draws VDDA/R.

## Using the project

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, Icarus Verilog, ngspice with d_cosim, Magic, Netgen, KLayout, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), and the sign-off command `signoff`, which judges every figure against the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the last line is `SIGNOFF OPEN`.

Set up the Python packages with:

```
python3 -m pip install -r requirements.txt
```

The test command is:

```
make test
```

It runs the tests of the measurements and the model with pytest. `bash .ci/run` installs what is missing, builds everything from source, runs the test command, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves into `build/xschem/`, writes the core's schematic with its OTA into `build/core/`, draws the five blocks of `layout/` into `build/layout/` and compiles the sequencer into `build/rtl/` |
| `make typ` | runs the frame bench at tt and prints the CDS output against 66 mV |
| `make testmode CORNER=ss_0C` | runs the test frame and prints the gain per volt of step against 2·Ctest/Cf |
| `make wake CORNER=ff_70C` | runs the wake bench and prints the settling time |
| `make linearity-sweep CORNER=tt POINTS=12` | runs the linearity bench with POINTS currents spaced in logarithm from 0.5 pA below full scale, and full scale, and prints the table |
| `make cmrr-tail` | runs the cmrr and cmrr_hg benches on 32 mismatch samples at every corner (`TAIL_SAMPLES`), about 4 CPU hours, and prints the three lowest figures of each |
| `make sim BENCH=noise CORNER=tt` | runs any bench of `signoff/shipro.toml` at one corner |
| `make block BENCH=cds_sample_dc CORNER=ss_0C` | runs a block bench of `benches/blocks/` on the schematic outside signoff, at a signoff corner or a crossing of `doc/crossings.md` |
| `make signoff` | runs `signoff run` on every configuration, and prints the CPU and wall time of each run after its verdict |
| `make logic` | runs the sequencer's testbench and reset test in Icarus (`benches/logic/`) |
| `make flow` | runs the stock OpenROAD flow on the sequencer and times it at the slow and fast corners (`flow/`) |
| `python3 -m shipro.model --corner tt --iin 2e-12 --tint 1.65e-3` | runs the model bench at one corner through `signoff sim`, then prints the model's gain, error and noise terms and the SNR gain of the dual readout over one CTIA |
| `make plots` | redraws the datasheet plots from the last `signoff run`, and each block's layout picture from its built GDS |

## Benches

Each bench is a plain ngspice deck in `benches/`. They share `benches/harness.spice`, which holds the detector model, the 1 uA reference as a PMOS mirror on its own bench supply, and 5 pF loads. The sequencer runs in Icarus through d_cosim, and its outputs reach the level shifters through sg13g2 buffers on VDDL. The measurements in `shipro/extract.py` turn the printed samples and spectra into figures.

| Bench | Configuration | Figure | Runs in a signoff | CPU time of one run (tt) |
|---|---|---|---|---|
| frame | shipro | signal_mv (two frames) | 3 | 41 s |
| dark | shipro | dark_mv (two frames) | 3 | 52 s |
| cmrr | shipro | cmrr_db (dark, differential and common-mode frames after a settling frame), side_symmetry_pct (with an opposite common-mode frame) | 24 | 97 s (ff_70C) |
| testmode | shipro | gain_err_pct, zero_mv (a test frame and a frame with no step) | 30 | 43 s (ss_0C) |
| testmode_hg | shipro | gain_err_pct (the test frame alone) | 30 | 17 s (ss_0C) |
| wake | shipro | wake_us, rail_excursion_mv | 3 | 18 s |
| power | shipro | active_uw, pd_na | 3 | 27 s |
| noise | shipro | noise_e | 1 | 25 s |
| stability | shipro | pm_deg | 3 | 6 s |
| supply_step | shipro | supply_step_mv | 3 | 56 s |
| linearity | shipro | full_scale_fc, frame_history_pct, linearity_pct, settle_pct (frame pairs of both signs from 0.5 pA to full scale) | 3 | about 480 s (12 frame pairs in two rounds) |
| core_gain | ctia_core | gain_err_pct | 30 | 8 s |
| model | shipro | gain_dev_pct, model_test_gain_err_pct, both gains | 3 | 116 s (43 s wall, its runs side by side) |
| logic | shipro | failures, unknown_outputs | 1 | 2 s |
| flow | shipro | setup_slack_ns, hold_slack_ns, violations | 1 | 85 s |

The CPU times are user and system time of `signoff sim CONFIG BENCH --corner tt --samples 0` on 2026-12-23 with all five blocks extracted and the KLU solver, but for the test-mode benches, timed on 2026-12-24 at ss_0C, the model bench, timed that day at tt, the linearity bench, estimated from its frames, and cmrr, whose figure is the mean of its 8 samples in `signoff sim signoff/shipro.toml cmrr --corner ff_70C --samples 8` with its opposite common-mode frame, and for logic and flow, which run no ngspice and were timed before the blocks were drawn. The frame, dark, linearity and wake benches start from a leaked power-down, in which bench switches pull every held node to the rail that its junctions leak to (`benches/leak.spice`). The sample cells pull the CTIA outputs down in power-down, against the leak of their open switches from holds at VDDA, so those outputs leak to ground too.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: ota, bias, cds_sample, test_drive, lvl_shift |
| `spice/` | ctia_core and channel subcircuits, and the sequencer's d_cosim wrapper |
| `layout/` | the Magic scripts that draw ctia_core, bias, cds_sample, test_drive and lvl_shift |
| `rtl/` | the sequencer |
| `flow/` | the OpenROAD flow script of the sequencer, its settings and constraints |
| `benches/` | channel benches, the harness, the two-frame body of the frame, dark and linearity benches (`frames.spice`), the bodies that each bench shares with its high-gain deck (`testmode.spice`, `cmrr.spice`, `noise.spice`, `core_gain.spice`; the high-gain decks end in `_hg.sp`), block benches in `benches/blocks/`, the model's block decks in `benches/model/`, the linearity bench's frame deck in `benches/linearity/` and the sequencer's testbenches in `benches/logic/` |
| `shipro/` | the measurement code (`extract.py`), the model (`model.py`), the model bench (`characterise.py`) and the linearity bench (`linearity.py`) |
| `tests/` | tests of the measurements and the model, and the planted faults in `tests/faults/` |
| `signoff/` | the channel's configuration (`shipro.toml`), one for each drawn block (`ctia_core.toml`, `bias.toml`, `cds_sample.toml`, `test_drive.toml`, `lvl_shift.toml`), the locked limits (`blocks.limits.toml` holds the kind, kit and corners that the blocks other than the core share) and the pending list |
| `doc/` | the datasheet, the design review table, the design failures, and the design of the output range (`range_plan.md`) |
