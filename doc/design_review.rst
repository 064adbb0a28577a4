Design review
=============

The plan of the channel was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below keeps its failing case, its severity, the fix
that is now in the design, and the test or run that covers it. A second reading of the plan
added R14 to R16, and the first simulation of the channel added R17. A review of the channel
on the schematic added R18 to R23, and a reading of the changed plan (test drive, CDS
sample cell, bias and OTA changes below) by a reviewer who saw only the requirements and
that plan added R24 to R27. A review of the drawn core and the whole specification added R28
to R32, and a reading of the plan changed for them (frame table, sample cell and new benches)
by a reviewer who saw only the requirements and that plan added R33 to R37. A review of
first-frame accuracy and the fast wake added R38 to R40 and R45, and a reading of the plan for
the two modes and the range added R41 to R44. A reading of the first range proposal (far
plates of Cf parked on vbcp in reset, prototyped on the schematic) by a reviewer who saw only the requirements, the plan
and that proposal added R46 to R53; that proposal was set aside for a second one
(``doc/range_plan.md`` as it now stands: a wider OTA window and a common step of both test
plates before the reset sample), whose reading by a reviewer who saw only the requirements,
the plan and the proposal added R54 to R60. Where the covering
run is not built yet, the row says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With 2 um by 2 um followers the four follower offsets give about 4.5 mV sigma on
       the CDS output, 1.5% of a 0.3 V test output, so the one-frame test gain fails.
     - serious
     - Each follower is sized near 165 um\ :sup:`2` for at most 0.35 mV sigma, the test
       output is 0.5 V, and a line for the offsets is in the gain budget. A zero reading
       inside the test frame is kept as the fallback.
     - ``testmode`` bench, which also prints ``zero_mv`` from a frame with no step. The
       mismatch samples of the ``test_gain`` row run in ``signoff run``.
   * - R2
     - One 12.5 fF test unit matches to about 0.35%, so the capacitor term alone reaches
       0.79% at 3 sigma.
     - serious
     - Ctest is 4 units and Cf 8 units a side, so 2 Ctest/Cf is 1.0 V/V and the plates
       step 0.5 V between vth and vtl.
     - ``testmode`` bench with mismatch samples at every corner.
   * - R3
     - With a cascoded follower load the hold node may only reach about 1.6 V at ss_0C
       and 3.0 V.
     - minor
     - vref is about 1.1 V, and the follower input range is checked at ss_0C.
     - ``benches/blocks/cds_sample_dc.sp`` at ss_0C, and ``testmode`` at ss_0C.
   * - R4
     - A MIM unit sized by area alone is 4% small, because cap_cmim has a 40 aF/um edge
       term.
     - minor
     - The unit is 2.835 um square, edge included (12.5 fF).
     - ``spice/ctia_core.spice`` and the ``frame`` bench at tt.
   * - R5
     - A power-down figure that leaves out the reference hides 1 uA, and an opened input
       fed by an ideal source runs towards 100 V.
     - serious
     - The bias block opens its input in power-down, the bench reference is a PMOS
       mirror on its own supply equal to VDDA, and the figure adds I(VDDA), I(VDDL) and
       the current into ibias.
     - ``power`` bench at ff_70C, ``wake`` bench at every corner.
   * - R6
     - A test pulse shorter than a clock period, or one that arrives during a frame, is
       lost by a plain synchroniser.
     - serious
     - The test edge sets a flag clocked by the pin itself. The flag is synchronised and
       starts a test frame when the sequencer is idle or right after the running frame.
     - ``logic`` bench (``benches/logic/sequencer_tb.sv``): 200 test pulses of 20 ns to
       three periods at seeded random phases in idle, frames, test frames, read-out and the
       hold, and a test pulse with a frame request. Row ``logic_bench``, and the planted
       fault ``sequencer_lost_pulse``.
   * - R7
     - The test-frame window was not defined to the edge.
     - minor
     - tst rises one period after sh1 falls and sh2 falls 30 us after the step, so dark
       current adds 40 us of integration.
     - ``logic`` bench, which checks every output edge of normal and test frames against
       the frame table, ``benches/blocks/sequencer_drive.sp`` (edge times) and the
       ``testmode`` bench.
   * - R8
     - The level shifter fights hardest at ss, 0 C, VDDA 3.6 V and VDDL 1.08 V, which no
       corner combines.
     - minor
     - The pull-down is sized for twice the strength needed there.
     - ``benches/blocks/lvl_shift_cross.sp``, run outside CI and recorded in
       ``doc/crossings.md``.
   * - R9
     - The 3 sigma statistic was thought to judge the mean only.
     - checked, no fault
     - signoff judges mean minus and plus 3 sigma against both bounds. No change.
     - ``test_gain`` row.
   * - R10
     - A drawn core listed in a configuration of kind models is simulated from its
       extraction but never checked for DRC or LVS.
     - serious
     - The core gets its own configuration of kind analog, ``signoff/ctia_core.toml``.
     - ``signoff run signoff/ctia_core.toml`` (DRC, LVS, extraction and the
       ``core_test_gain`` row on the extracted core).
   * - R11
     - The dark current over the 40 us test window and the plate-to-input stray were
       missing from the test-gain budget, which then passed 2%.
     - serious
     - Both are in the budget, the follower gain is raised to 0.999, the dummy ring is
       tied to a fixed net, and vssa TopMetal1 columns lie between the plate routes and the
       inputs. The extraction gives 1.4 fF from plA to inA and none to inB.
     - ``testmode`` bench on the extracted core with mismatch, and the ``core_test_gain``
       row.
   * - R12
     - The detector sits between the inputs, so its capacitance counts twice in the
       differential noise gain (about 450 fF, not 360 fF), and the dual readout gains
       about 1.3 dB over one CTIA on the OTA term, not 3 dB.
     - minor
     - The noise budget uses 450 fF, and the model is to report the SNR gain term by
       term.
     - ``noise`` bench, and the model's SNR report (``python -m shipro.model``), which
       gives 0.6 to 0.9 dB on the OTA terms, 3.0 dB on the hold and follower terms, none on
       the detector resistor, and 1.2 to 1.4 dB in all.
   * - R13
     - The CI time was recomputed at about 96 CPU minutes.
     - checked, no fault
     - No change.
     - The bench times in the README.
   * - R14
     - A wake bench that releases after a short power-down finds the decoupling
       capacitors still charged. After seconds of idle they leak, and a recharge through
       a 1 uA, 1.1 MOhm branch takes about 77 us.
     - serious
     - The ``wake`` bench starts from the operating point in power-down, which is the
       fully leaked state, and also releases after 100 us of power-down. The larger wake
       time is the figure.
     - ``wake`` bench, both releases.
   * - R15
     - vth and vtl are driven only during a frame, so a tester's DC meter on the pads reads
       the power-down state and cannot turn the output into gain.
     - serious
     - While the test pin stays high after its test frame, the sequencer holds pd = 0,
       rst = 1 and tst = 0, so the bias stays on. The testmode bench loads both pads with
       10 MOhm and 20 pF and divides by their DC difference.
     - ``testmode`` bench (``vth_pad``, ``vtl_pad``) and the sequencer demo deck.
   * - R16
     - busy was undefined, and a user reading when it falls may read unpowered
       followers.
     - minor
     - A ``valid`` output is high only in read-out periods 2 to 4. busy covers wake to
       the end of read-out. Every bench samples the outputs on the rising edge of valid.
     - ``frame``, ``dark``, ``cmrr`` and ``testmode`` benches, and the sequencer demo
       deck.
   * - R17
     - Found in the first frame simulation, after the review: sh1 rose on the clock edge
       on which rst fell, so a hold capacitor discharged in power-down pulled the CTIA
       output while the reset switch was still opening. About 0.4 V of charge stayed on
       Cf, and the outputs started the frame near the top of their range.
     - serious
     - Both hold capacitors track the CTIA output while Cf is shorted (idle, hold, wake and
       reset), sh1 falls at the end of the sample period and sh2 rises for the signal
       sample. The frame table in the README shows the change. The integration time is
       unchanged.
     - ``frame`` bench (reset levels near 1.1 V plus the follower shift), and the
       sequencer demo deck.
   * - R18
     - A 50 mV, 0.1 us VDDA step at 1 ms of a 2 pA frame moved the output from 66.05 mV to
       63.09 mV at tt. The idle plates sat on vth and vtl, two different fractions of VDDA,
       so each side took a different charge through Ctest.
     - serious
     - A sixth control, ``arm``, puts plate A on vth only from the wake of a test frame
       until its step. In every other phase both plates sit on vtl, so a supply move is
       common to both sides. The test step keeps its opposite sign (plate A falls from vth
       as plate B rises to it).
     - ``supply_step`` bench and its project row (at most 0.3 mV at every corner). With the
       extracted core the change is 0.001 to 0.003 mV.
   * - R19
     - The frame and dark benches released after 45 us of power-down, so the sh2 hold,
       vref and the test levels still held their charge.
     - minor
     - Both benches pull every held node to its leakage rail from 10 us to 30 us
       (``benches/leak.spice``), request the first frame at 40 us and a second one after
       70 us of power-down. Both outputs are printed under ``signal_mv`` and ``dark_mv``.
     - ``signal``, ``signal_tt`` and ``dark`` rows (63.86 mV and 63.70 mV at tt with the
       extracted core).
   * - R20
     - vref and both OTA inputs sat at -0.32 V for 38 us after power-down entry, and the
       follower load stacks rose 0.43 V above VDDA.
     - minor
     - A 0.25 pF MIM on vref takes the hold switch's kick. The follower load is one
       20u/20u PMOS, and a small PMOS holds its drain at VDDA in power-down, so no stack
       node floats.
     - ``wake`` bench, which prints the largest excursion of 41 bias and follower nodes
       held for over 10 ns, outside the bench's own leak window, and the project row
       ``rail_excursion`` (at most 100 mV). With the extracted core it is 13.6 to 16.7 mV,
       on the follower cascode node.
   * - R21
     - The smallest phase margin was 63.4 deg (ff_70C, reset), with little headroom for
       the drawn core's extra capacitance.
     - minor
     - A 0.5 pF MIM at each OTA output (load compensation inside the OTA cell).
     - ``stability`` bench. The smallest margin is 89.6 deg on the schematic and 87.7 deg
       with the extracted core (ff_70C, reset).
   * - R22
     - The stability bench rebuilt Cf, Ctest and the switches by hand, so it could never
       see the drawn core.
     - serious
     - The bench instances ``ctia_core`` and drives its vref port through a series AC
       source. The input follows G = L/(1 + L) whatever the feedback network is, so the
       loop gain of each state (reset, sample, hold) is G/(1 - G). This is the
       common-mode loop, because both OTAs are driven alike. The differential loop can't be
       reached at the ports of the drawn core and is not measured (R26).
     - ``loop_pm`` row, on the extracted core once its layout key is set.
   * - R23
     - The power-down current was averaged 200 to 250 us into the run, just after
       power-down began.
     - minor
     - The bench also leaks every held node from 160 us to 180 us and averages the
       current from 200 us to 250 us. It prints both and the larger as ``pd_na``.
     - ``pd_current`` row (40.4 nA at ff_70C with the extracted core).
   * - R24
     - In the hold state (test pin still high after its test frame) both holds of each
       side track the CTIA in reset, so the outputs no longer show the test result, and a
       frame request is not served.
     - minor
     - No change. The result is valid only while ``valid`` is high, and the hold exists
       so that a tester reads vth and vtl at DC. The README states both, and that frame
       requests wait until the test pin falls. The test level is synchronised by two
       flip-flops before the sequencer uses it.
     - README frame section. The sequencer's self-checking bench is not built yet and is
       listed in ``signoff/pending``.
   * - R25
     - The vref capacitor might lengthen the wake-up from the leaked state.
     - checked, no fault
     - No change. The wake bench's first release is from the leaked state, and with the
       capacitor it is 16.4 us at ss_0C with the extracted core.
     - ``wake`` row, both releases.
   * - R26
     - The port-level loop gain reads high: it sees only the common-mode loop. On the
       schematic at tt a Tian probe on side A (side B closed) gave 86.0, 96.1 and 86.2 deg
       (reset, sample, hold), while the port-level figure gave 91.0, 97.8 and 92.5 deg.
     - minor
     - Listed plainly. The port-level figure is at least 87.7 deg at every corner with the
       extracted core, so a reading up to 6 deg high still leaves over 20 deg above the
       60 deg limit.
     - ``loop_pm`` row. The differential loop of the extracted core is not measured.
   * - R27
     - The supply-step row runs without mismatch, where only asymmetry can move it.
     - minor
     - No change. With both plates on vtl the side-to-side terms are the Ctest/Cf
       mismatch (0.3% sigma) times the 9 mV move of vtl, and the follower gain mismatch
       (0.1%) times the 16 mV common move of the outputs, together about 0.02 mV at 3
       sigma against 0.3 mV.
     - ``supply_step`` row.
   * - R28
     - The signal hold kept its power-down level until the signal sample, so after a long
       idle the signal follower had to rise 1.34 V within that sample while its load still
       slewed. The first frame read more than the second: 63.861 and 63.698 mV at 2 pA,
       643.54 and 637.543 mV at 20 pA (tt, extracted core), and 59.542 and 58.711 mV at
       ss_0C in CI. The same frames at full scale (23.8 pA at tt) stopped with an Icarus
       time reversal on the sh2 edge.
     - serious
     - Both holds are open in power-down and track together from the first wake period
       through the reset sample, so the signal sample moves only by the integrated signal.
       The sequencer, its self-checking bench, the README frame table and the drive bench
       changed together. Measured after the fix: the two frames agree within 0.002% from
       2 pA to full scale, and the full-scale signal sample has at most 0.019% of its step
       left as its hold opens (ss_0C).
     - ``frame_history`` and ``signal_settling`` rows of the ``linearity`` bench, every
       corner. ``logic_bench`` row for the new frame table.
   * - R29
     - The extracted output at tt was 63.70 mV, 3.5% below 66 mV, because the extracted Cf
       read 103.55 fF.
     - minor
     - The fringe is not counted twice. The kit's cap_cmim model covers the MIM electrode's
       own area and edge and leaves the plate wiring to extraction, and in Magic's
       extraction from GDS the fringe rule sees only TopMetal1 edges outside each unit.
       Across each Cf the drawn core adds 3.47 fF: the generator's 0.01 um snap of 2.835 um
       to 2.84 um (0.35 fF), TopMetal1 over bare Metal5 between units (1.13 fF), TopMetal1
       edge fringe onto Metal5 (1.51 fF) and take-off and OTA wiring (0.49 fF). The unit of
       Cf, Ctest and the dummies is now 2.79 um (12.12 fF), so each extracted Cf is
       100.14 fF at tt, and the test gain, their ratio, keeps its place.
     - ``signal_tt`` row: 65.914 mV, 0.13% below 66 mV. ``test_gain`` and
       ``core_test_gain`` rows.
   * - R30
     - The datasheet's linearity and full scale came from the static model alone.
     - minor
     - Full scale is found on the drawn core (the OTA's linear swing, where its DC gain is
       within 6 dB of its peak, and the extracted Cf), and the linearity comes from
       transistor frames up to it. The model now uses the same definition and is shown
       beside them.
     - ``linearity`` row and bench, every corner. ``make linearity-sweep`` for 13 points.
   * - R31
     - Mismatch sample 4 gave 42.2 dB at ss_0C. The dark frame was the first after the
       bench's start and the other two followed a frame.
     - minor
     - Every frame of the cmrr bench now follows one frame and the same power-down. The
       history error of R28 did not cause the outlier: with that fix sample 4 still gave
       42.3 dB, the same at reltol 1e-5. Side A of that sample read 0.4 mV more for a
       falling output than for a rising one once the swing passed about 10 mV, side B
       not, and no OTA node moved enough to carry it. The cause is not isolated. The
       resized core of R29 renumbers the extracted devices and so draws new mismatch, and
       its 24 samples give 56.6 to 82.4 dB.
     - ``cmrr`` row and the project row ``cmrr_55db`` (at least 55 dB in every sample),
       gating.
   * - R32
     - Wake-up was 15.5 to 16.4 us against the 8 us stretch. The follower outputs rose at
       1 uA into 5 pF from their power-down level, and the followers' gates drew about
       0.15 uA from each CTIA output through the holds for the whole rise, 7 mV off the
       reset level.
     - minor
     - In power-down each sample cell holds its hold node and follower output at VDDA, so
       at wake the follower comes down with its hold through its own strong pull-down. The
       follower load shrank from 400 um\ :sup:`2` to 196 um\ :sup:`2`, which lightens the
       vbsf line. A 1 uA vbsf diode branch gave 5.2 us at ss_0C and 4.7 us at ff_70C, but
       the wake run at tt then stopped with "timestep too small" on the bench reference,
       and it was not kept.
     - ``wake`` row and ``wake_stretch``, at the CTIA outputs: 4.52 to 5.35 us in the
       clean-clone run. The 5 us aim is missed.
   * - R33
     - The changed plan put the follower load at 10 um by 10 um and took the follower's
       gm/I as weak inversion. Simulated, the follower runs at 15 to 20 per volt, so the
       load adds 0.18 mV and the follower offset reaches 0.35 mV sigma, the whole budget.
     - minor
     - The load is 14 um by 14 um: 0.33 mV together. The wake-up lost about 1 us against
       the 10 um load.
     - ``test_gain`` row with mismatch.
   * - R34
     - With sh2 falling on the sh1 edge, "from the falling edge of sh1 to the falling edge
       of sh2" no longer names one interval, and benches that counted falls read the wrong
       edges.
     - minor
     - The integration ends at the sh2 fall that ends the signal sample. Every channel
       bench now takes each frame's samples at the last falls of sh1 and sh2 before its
       valid rises, and the drive bench does the same.
     - ``sequencer_drive`` block bench: 1650 us and 40 us. Every frame row.
   * - R35
     - With the holds at VDDA in power-down, the open sampling switches leak down into the
       CTIA outputs, 42 pA a side at ff_70C against under 1 pA of junctions, so the outputs
       rest near VDDA, while the benches assumed ground. Simulated from that end, the
       falling CTIA outputs kicked vbcp to 0.52 V below ground at wake (ss_0C).
     - minor
     - A 0.3 um by 1 um PMOS on pdb in each sample cell pulls the CTIA output below a
       threshold in power-down, so the leaked state is near ground by design and the
       benches' leak direction holds.
     - ``wake`` and ``rail_excursion`` rows: at most 20 mV.
   * - R36
     - The follower outputs now sit at VDDA in power-down, so any DC path to ground on them
       adds to the power-down current (10 MOhm on each adds 1.44 uA).
     - minor
     - The README and the datasheet require a load with no DC path (at least 100 MOhm).
       The bench load is 5 pF.
     - ``pd_current`` row, 38.3 nA at ff_70C with 5 pF loads.
   * - R37
     - "The straight line through the second frame's points" and the levels of the swing
       deck were not defined, and the end-point line reads up to 1.7 times the
       least-squares line.
     - minor
     - The line is the least-squares line with an offset through the second frames up to
       full scale. The swing is read with the core's ports held at the bias block's own
       vref at that corner and measured from vref, and a point beyond full scale is not
       run (20 pA at ff_70C).
     - ``linearity`` row, and the known answers of ``tests/test_extract.py``.
   * - R38
     - The 55 dB CMRR row holds by the draw. 32 samples at ss_0C gave 54.44 to 89.93 dB, and
       the sides' response ratio spreads 0.163% rms, the mismatch of two 100 fF MIM
       capacitors (3-sigma floor 51.4 dB). Drawing a block renumbers its devices, so every
       sample of the channel gets new draws.
     - serious
     - The row stays. With all five blocks drawn, the 24 samples of the Sparse-solver
       clean-clone run gave 55.23 to 79.23 dB. On the KLU solver, which every configuration
       now runs, the same draws give 42.0 to 78.2 dB, 16 of 24 below 55 dB, and on one
       sample's deck KLU holds its figure under tighter tolerances and another pivot threshold
       where Sparse's dark frame moves (``doc/failures.md``). The row is missed and listed in
       ``signoff/pending``; samples below the 51.4 dB floor show a common-mode path beyond
       the Cf mismatch, not yet taken apart. The 32-sample run in both gains (``make cmrr-tail``) gives 40.9 to 105 dB,
       with about half of the samples below 55 dB and a third below the floor (datasheet).
       The side-symmetry row is built and missed (``signoff/pending``).
     - ``cmrr`` and ``cmrr_55db`` rows, 8 samples at every corner.
   * - R39
     - Without mismatch, side B's CTIA output drifts about 0.5 mV more than side A's over
       1.65 ms at ff_70C, about 30 fA more into inB (1.27 mV more on KLU).
     - minor
     - Located by exchange (``doc/failures.md``). It follows the drawn core's side B and
       its wiring capacitors, and vanishes on the schematic core, but the two sides' extracted
       devices and capacitors agree to 7 aF, and 6.5 aF on inB moves it by 0.46 mV. It is
       the simulation's sensitivity to the extraction's small differences, not a drawn
       leak. Not mended.
     - ``dark`` row, 1.27 mV at ff_70C with all five blocks extracted on KLU (0.544 mV on
       Sparse).
   * - R40
     - Full scale at ff_70C ends 250 mV above vref (22.7 fC), so the production test's
       0.47 V output uses 94% of it.
     - minor
     - Normal frames start near the centre of the OTA's window (R41), and full scale is
       37.9 fC at ff_70C. Test frames still start at vref (R57).
     - ``full_scale`` row of the linearity bench, both signs.
   * - R41
     - Raising vref does not raise full scale, because the ladder holds vbcp at 0.864 of
       vref, so the top of the swing moves with vref.
     - serious
     - Both test plates step from vtl to vctr before the reset sample, so each output
       starts near the middle of the window, and the window's bottom is about 60 mV lower
       (``doc/range_plan.md``). Full scale is judged for both signs, 37.9 to 45.6 fC.
     - ``full_scale`` row of the linearity bench.
   * - R42
     - Latching the mode pins where pd falls misses test frames that start from the hold or
       from read-out.
     - serious
     - Built. The sequencer synchronises gain and short and latches both on every entry into
       wake, from power-down, from the test hold and from read-out into a test frame, and gives
       the latched gain out on hg.
     - ``logic_bench`` row: the sequencer testbench moves the pins on each path into wake, in
       mid-frame and at random over 40 frames, and checks hg and each frame's integration
       length (0 failures in 28,583 period checks); ``logic_reset`` covers the new flops.
   * - R43
     - With hg halving both Cf and Ctest, the test gain is 1.0 V/V in either state, so a stuck
       gain switch passes the test.
     - serious
     - Built. In high gain the bias block puts the midpoint of the step resistor on vth, so all
       four Ctest units of each side step by half and the vth pad carries that level; the
       ideal is 2.0 V/V against 1.0 V/V.
     - ``test_gain_hg`` row (10 samples at every corner), and the planted gain switch held in
       the default state (``tests/faults/gain_switch_held_default.patch``), which it catches.
   * - R44
     - The high-gain test budget sums to about 2.4% against 2%.
     - serious
     - Built. Ctest and Cf1 are equal 4-unit groups on one centroid, and widening the
       plA strap over Ctest from 2.44 to 3.56 um took the extracted Cf1 against Ctest from
       +0.77% to +0.26%. ``core_gain_hg`` gives −0.30%, −0.30% and −0.34% without mismatch and
       −0.84% to +0.19% at 3 sigma at tt. The model gives the high-gain budget term by term,
       at most 0.89% with 3-sigma mismatch (datasheet, Test mode).
     - ``test_gain_hg`` row and the ``core_gain_hg`` bench of ``signoff/ctia_core.toml``.
   * - R45
     - With 8 mismatch samples at tt, a 50 mV supply step moves the output 0.032 to 0.246
       mV, against 0.001 mV without mismatch, because vref is a share of VDDA.
     - minor
     - Open. A vref that does not follow VDDA, or an OTA whose common-mode rejection
       survives mismatch. The ``supply_step`` row runs without mismatch and is met.
     - ``supply_step`` row without mismatch; 8 samples at every corner are not run.
   * - R46
     - At the fast crossing with vref at 0.939 V the start level follows vbcp down to
       about 0.81 V while the bottom of the window stays near 0.56 V, so the falling side
       has about 257 mV and full scale is about 23 fC (28 fC on the larger Cf), no better
       than today.
     - serious
     - Set aside with its proposal. The start level must follow both edges of the window (for example the
       midpoint of replicas of the two cascodes), or vref must not follow the resistor
       corner. The range testbench is to be run at the crossings.
     - The ``full_scale`` row of the linearity bench, both signs (not built).
   * - R47
     - At ff_70C the centred start leaves 6 mV of window at 35 fC on the drawn Cf, and the
       row fails on the schematic Cf (34.4 fC). Dark current, mismatch of the window
       edges, the spread of the start offset and the redrawn core's wiring are not
       budgeted.
     - serious
     - Set aside with its proposal. A budget for the falling side, the start moved to the exact centre, the
       bottom of the window lowered by 20 mV or more, and the row judged by the linearity
       bench on the extracted core.
     - The ``full_scale`` row of the linearity bench, both signs (not built).
   * - R48
     - The core's layout is not redrawn, so on the prototype branch LVS of ctia_core fails
       and every channel figure comes from schematics.
     - serious
     - Set aside with its proposal. The core is redrawn with the split plates, the switch row and the skewed
       inverter before the change lands.
     - ``signoff run signoff/ctia_core.toml`` (DRC, LVS, ``core_test_gain``) on the redrawn core (not built).
   * - R49
     - Parking the far plates through power-down puts about 200 fC into vbcp at wake (wake
       7.50 us at ss_0C on the schematic, against the 8 us stretch), and a separate reset-
       level line with 0.25 pF would take little of it.
     - minor
     - Set aside with its proposal. Park only during the reset period (a sequencer control and a level shifter
       more), so the kick falls to about 30 fC, 20 us before sh1 falls.
     - ``wake`` row and ``wake_stretch`` on the extraction (not built).
   * - R50
     - With the outputs pulled low in power-down and the far plates on the held vbcp, each
       series switch holds 0.95 V and the far plates add 12 junctions to vbcp, about 1 pA
       each at ff_70C (estimate).
     - minor
     - Set aside with its proposal. R49's fix removes the path; otherwise the leaked-state benches are to be run.
     - the leaked-state ``frame``, ``dark`` and ``wake`` benches (not built).
   * - R51
     - The proposal's table of costs compares extracted figures before with schematic
       figures after, and reads the phase margin at tt only.
     - minor
     - Set aside with its proposal. Both columns from one view, and the phase margin at three corners in reset
       and integration with the output at both window edges.
     - ``loop_pm`` row of the stability bench (not built for the change).
   * - R52
     - In high gain Cf2 needs a switch to vref on hg, its park gate on rst and hgb and its
       series gate on integrate and hgb, and the core needs ports hg and hgb, where the
       proposal says no new node and no new port.
     - minor
     - Set aside with its proposal. The devices and their gating are to be written into the plan.
     - ``signal_hg`` and ``test_gain_hg`` rows (not built).
   * - R53
     - The proposal quotes a start offset of 2.5 to 3.4 mV where its table gives 2.1 to
       3.0 mV, and 3.47 fF of wiring where extracted less schematic Cf is 2.94 to 3.02 fF,
       and names the source levels, not the series delay, as what orders the release.
     - minor
     - Set aside with its proposal. The figures and the reason are to be corrected.
     - a reading of the corrected proposal (not done).
   * - R54
     - At the crossing ff_70C_lo (ff, 70 C, VDDA 3.0 V) vref is 0.939 V and the centred start
       follows it down to 0.791 V while the window stays 0.4785 to 1.1972 V, so the falling
       side has 312.5 mV and full scale is 27.4 fC (28.4 fC on the extracted Cf). The
       window there is 719 mV wide, so no start reaches 35 fC.
     - serious
     - Open. It needs a vref that follows neither VDDA nor the resistor corner, kept above
       about 1.02 V at that crossing. The signoff corners are met on the schematics; the
       crossing is listed in ``signoff/pending``.
     - ``make block BENCH=ctia_range CORNER=ff_70C_lo``, and the ``full_scale`` row at the
       signoff corners.
   * - R55
     - The linearity bench read full scale about vref from the held-port core, so it would
       never see the centring step (22.2 fC at ff_70C where a frame gives 38.6 fC); the
       noise and stability benches hold ctr low, and the logic bench does not check ctr.
     - serious
     - The linearity bench reads each output's start from its own 0.5 pA frames (at the
       reset sample, against vref) and the share of the charge that CDS reads, and takes
       full scale from there. The logic bench checks ctr on every path. Noise and
       stability still read the outputs at vref.
     - ``full_scale`` row of the linearity bench, both signs; ``logic_bench``.
   * - R56
     - The ff_70C budget left out the signal that integrates between reset opening and the
       reset sample (167/165 of the CDS charge, 4.7 mV at 35 fC) and took the step's
       mismatch on 173 mV in place of 181 mV at 0.64% (3 sigma), so 24.2 mV are left, not
       29.6 mV, and the extracted Cf must stay above 85.5 fF.
     - minor
     - The linearity bench takes the first term from each frame's own timing. The rest
       of the budget is read from mismatch runs once the change is built.
     - ``full_scale`` row of the linearity bench.
   * - R57
     - Test frames still start at vref, so at ff_70C side A rises to 1.3546 V (1.3631 V in
       high gain), above the 1.3488 V top of the window.
     - minor
     - Open. This predates the change. Plate A's rise to vth can move into the reset
       sample, so that side A runs from about vref − 241 mV up to vref.
     - ``test_gain`` and ``test_gain_hg`` rows (met).
   * - R58
     - ctr fell half a period after read-out, inside power-down, which puts 35 fC into the
       held vtl line (0.158 V high for the whole power-down) and 18 fC into each floating
       input.
     - minor
     - ctr falls while the channel is awake with reset closed, before pd rises.
     - ``logic_bench`` (ctr against the frame model on every path).
   * - R59
     - The proposal says that no charge reaches vbcp, vref or vbcn, but each input jumps
       about 67 mV at the step before the loop answers, and the outputs' 181 mV fall
       couples through the cascodes.
     - minor
     - The statement is corrected. The recovery is covered by the reset sample 15 us after
       the step, on the extracted bias.
     - ``frame`` and ``linearity`` rows on the extraction.
   * - R60
     - The CTIA loop gain in reset falls 2.3 to 5.1 dB against 0.3 to 0.6 dB of OTA gain,
       with no cause given; the mirror margin is tabulated at ff_70C only; high-gain noise
       may rise to about 112.4 e against 115 e; ss_0C full scale falls from 51.5 to
       47.7 fC.
     - minor
     - Open. The loop gain and margin are read on the extraction, and noise in high gain
       by ``noise_hg``.
     - ``loop_pm`` and ``noise_hg`` rows.
