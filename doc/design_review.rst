Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below is a failing case worked through the plan, the fix that the plan carries, and the test or run in this project that covers it. R1 to R13 come from the first review. S1 to S5 come from a second reading of the plan, in which nothing was simulated. L1 to L14 and V1 to V10 come from a reading of the first transistor loop and of the plan revised after it, and C1 to C18 and W1 to W5, at the end, from a reading of the corners work and of the plan revised after that.

"Not run yet" means that the part exists or is planned but no test or bench covers the case in this release. Each such case stands in ``signoff/pending`` with its reason.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - R1
     - A gain trim that freezes only the integrator settles at step/Kp whatever the oscillator gain, so 0.6x and 2x gains read alike and the filter is scaled 30x wrong.
     - serious
     - Hold the whole filter output during the ramps, DAC at the held code plus or minus 2 codes for 8 cycles, least-squares slope.
     - Built in the RTL. The ``logic`` bench's trim grid (oscillator gain 0.5x to 2x, TDC step 2 to 6 ps) trims within 6% in eight of nine cases; the case of 2x gain and a 2 ps step does not acquire with the binary TDC's weights and is listed (pll:spec:logic_bench).
   * - R2
     - Four binary-weighted band caps give steps from 4.9% to 15.4%, leaving holes between the top bands.
     - serious
     - band[3:0] is decoded in the logic to 15 thermometer units per ring node, each about 9% of the capacitance already switched in.
     - ``dco`` bench at every corner in CI (range_low, range_high, band_overlap) and the tuning-curve plot.
   * - R3
     - A four-step binary band search ends on the bracketing band, up to a whole band step from the target, beyond the fine range.
     - serious
     - Binary band decisions as exact signs over 64 cycles, the chosen band's end codes over 128 cycles, one retry to the next band before cal_fail.
     - Built in the RTL. ``logic`` bench cold starts at every ratio on seven block sets with no false retry or cal_fail, and the ``model`` bench's cold start at every ratio and corner (lock in 8.3 to 9.9 us, signoff sim 2026-12-21).
   * - R4
     - Half a reference cycle is too little for the filter's multiply, add and clamp at the slow corner.
     - serious
     - TDC code captured on the falling edge, retimed on the rising edge, DAC loaded one cycle later (two cycles of loop delay).
     - Built in ``rtl/pll_logic.sv`` and run in the ``loop`` bench. The flow slack rows are pending.
   * - R5
     - div2 on one ring stage only slows that stage by about 2 ps and breaks the phase spacing.
     - serious
     - A divbuf on every stage, three of them dummies.
     - Built in ``spice/dco.sp``. In the ``phases`` bench's worst typ sample the ring's differential crossings stay within 1.1 ps of an eighth of the period (schematic, 2026-12-22); the sampler-input errors come from the phase buffers (R10).
   * - R6
     - The ring's common mode on div2's MOS tail gates leaves both latches in triode and puts 1.5 V on thin oxide.
     - serious
     - divbuf couples into div2 through cap_cmim with an rppd bias.
     - ``div2`` bench at the three corners in CI, and the run at slow, -40 C, VCC 1.425 V recorded in ``doc/div2_crossing.md``.
   * - R7
     - An 8-bit DAC with a sub-code proportional gain limit-cycles at 13 to 22 ps, and 8-cycle frequency windows read 170 to 270 ppm.
     - serious
     - Fractional integrator bits, a first-order modulator on the DAC LSB, frequency error as a 16-cycle least-squares slope.
     - ``loop`` bench (lock_typ, lock_frequency_typ) at typ: 9.9 ps and 92 ppm over the last 16 cycles in the signoff sim run of 2026-12-20, rerun in CI. The case holds in part: the modulator's saw (9.9 ps of divider phase a DAC code a cycle) leaves the 16-cycle frequency figure little margin against 100 ppm. The cycles and settle benches are pending.
   * - R8
     - Warming by 13 K or a ratio write runs the DAC to a rail and nothing re-acquires.
     - serious
     - Loss of lock and a ratio write restart the sequence from the band search.
     - Built in the RTL. ``logic`` bench cases drift_rails_dac, frequency_jump and ratio_write lose lock and relock.
   * - R9
     - End bands had no margin at the slow and fast corners.
     - serious
     - Band centres from about 1.2 to 4.6 GHz at typ, fine range of at least 10.5%, divider counting to 4 GHz at fast.
     - ``dco`` bench at every corner, ``div2`` bench at 4 GHz.
   * - R10
     - One-device HBT pairs give about 4 ps on the worst phase pair.
     - serious
     - Four repeated npn13G2 instances a side in every ring, divbuf and phase-buffer pair.
     - Built, and not met. The ``phases`` bench's worst of 30 fixed-seed samples is 8.25, 10.66 and 8.17 ps at typ, slow and fast (signoff sim 2026-12-22, commits c616324 and aa040d1, schematic). The HBT pairs are not the main cause; the buffers' single-ended CMOS path and tail current are (``failures/phases-buffer-mismatch.md``).
   * - R11
     - The whole transistor loop takes 18 to 60 minutes a corner.
     - serious
     - The two-run alternative at every corner, the whole loop at typ only.
     - ``loop`` bench prints its CPU seconds (``loop_cpu_s`` for the transient, ``cpu_s`` with the DCO preset runs). The settle and cycles benches are pending.
   * - R12
     - Restarting the counter alone leaves the first divider edge anywhere in a div2 period.
     - minor
     - div2 and the counter restart together from the logic's div_rst, and the reset clears the prescaler.
     - ``divider`` bench: first edges after a release agree within 2 ps across ratios at every corner. The ``model`` bench's lock time includes the 128-cycle acquisition.
   * - R13
     - The plan gave the rsil spread as 11% where the kit's corners give 14%.
     - minor
     - Corrected in the plan.
     - None needed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - S1
     - The ring drifts about 7 codes per kelvin. With the target midway between bands only about 28 codes remain, so a few kelvin of self-heating rail the DAC, lock is lost and the lanes lose their clock while the band search repeats. Every row runs at one fixed temperature and cannot see it.
     - serious
     - Temperature tracking with a band hand-over that keeps the phase error inside the lock window, in the first release.
     - Not built yet. A model case ramping from -40 to 125 C and back while locked is pending.
   * - S2
     - A count error can keep a band whose top lies just under the target; the DAC search then cannot tell that it points past code 255, the loop rails and slips, and with no acquisition timeout neither lock nor cal_fail is asserted.
     - serious
     - Restart the divider at each count window, test code 0 or 255 before accepting a result, and send an acquisition timeout to the retry or cal_fail.
     - Built in the RTL. The ``logic`` bench's boundary_count cases (a count one off either way at a band boundary) lock with no cal_fail; the timeout is built but no case forces it.
   * - S3
     - Eight cycles of deterministic jitter see at most 17 ps of a 24 ps limit cycle with a 32-cycle period, so the row passes wherever the window falls.
     - serious
     - Measure the peak-to-peak edge error over at least 64 settled cycles of the settle bench at each corner and add the jitter within a reference cycle from the cycles bench.
     - The settle bench takes 80 settled cycles at every corner in CI (12.5, 8.1 and 49.9 ps at typ, slow and fast, CI run 2026-12-21; fast pending). The cycles bench ran at typ and fast in development runs (14.4 and 17.6 ps within its locked cycles) but is not in the configuration for its CPU time. Pending.
   * - S4
     - The gain trim fits phase points mostly outside the vernier range, where whole-buffer stages set the slope, while the locked loop sees the vernier step; a 25% gain error moves the bandwidth over 6 MHz.
     - serious
     - Centre each ramp on zero phase, fit only points inside the vernier range, and run the trim in the model on the measured TDC transfer.
     - Built in the RTL. The ``logic`` bench's trim_vernier_only case (coarse range half as steep) trims within 1%, and the ``model`` bench runs the RTL's trim on each corner's measured blocks.
   * - S5
     - With ideal supplies and the logic in d_cosim drawing nothing, supply coupling from the logic is zero by construction, and the spur row cannot see a dip of up to 130 mV.
     - serious
     - The top-level benches state a package of 0.2 ohm and 1 nH in series with each supply and draw the logic's 13 pC from VDD after every reference edge.
     - Built into the ``loop`` bench. The case held: with 100 pF on VDD the supply rang at 500 MHz by 0.26 V peak to peak and the ring's period moved by 15% (``doc/failures/loop-supply-ringing.md``). VDD now has about 0.9 nF with a damped part, and the same development run shows 22 mV and 1%. The spur and jitter rows of the cycles bench are pending.

Review of the first loop and of the revised plan
------------------------------------------------

L1 to L14 come from a reading of the first transistor loop, V1 to V10 from a reading of the plan revised after it. Nothing was simulated for either reading, so each case is marked with the run that showed it, where one did.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - L1
     - div stays high about 4 ns and the sign compare re-arms after ref falls, so lags of several hundred picoseconds to 4 ns read zero error or the wrong sign.
     - serious
     - div is now a pulse one low phase of the counter clock wide (0.47 ns at N = 16, 0.33 ns at N = 22 at typ), gated by the clock. The nine-compare TDC with once-a-cycle re-arm and a done bit is drawn but not in the loop (doc/failures/tdc-nine-compare.md).
     - Shown on the binary TDC at typ in a development run: +3.5 ns read full scale negative with the 4 ns div, -3.0 ns read full scale positive with a 0.5 ns div (doc/failures/tdc-div-width-sign.md). The half-clock pulse then proved too narrow for the binary TDC's first stage at slow, where the loop never corrected (settle and cycles development runs, doc/failures/tdc-narrow-div.md). spice/tdc.sp now takes ref and div as edges: each sets a latch of kit cells, and one pulse after the fall of ref clears both, so the search re-arms once a cycle whatever the width of div (doc/failures/tdc-edge-inputs.md). The ``tdc`` bench drives the counter's narrowest pulse, 0.3 ns, and reads lags of plus and minus 0.8, 3.5 and 3.9 ns with div 0.3 and 0.48 ns wide at every corner; no reading had the wrong sign (signoff sim, 2026-12-21), but two cases near half a period read a small code of the right sign instead of full scale (listed as tdc_sign_sweep). The ``divider`` bench checks the pulse width at every ratio and corner (row divider_pulse, pending at fast and 4 GHz).
   * - L2
     - The binary TDC jumps 8 codes at zero, has flats of 5 to 10 ps and reverses 2, 3 and 7 times.
     - serious
     - Sub-binary steps with fixed weights, restoring buffers and unit-inverter pipes in the nine-compare TDC.
     - Not fixed. The nine-compare TDC is not monotonic near zero at typ (development runs, doc/failures/tdc-near-tie-release.md). The loop keeps the binary TDC, whose decisions are now summed with weights fitted to its stage steps, which cut the rms distance of its reading from a line from 12.6, 20.7 and 9.4 ps to 5.3, 7.3 and 3.8 ps at typ, slow and fast (development sweeps, doc/failures/tdc-binary-weights.md). With the edge inputs the flat at slow fell from 40.5 to 13.0 ps, but the reversals remain (3, 3 and 7 at typ, slow and fast in the CI run of 2026-12-21), because the stage decisions themselves return after single points; tdc_monotonic stays pending, and the widest flat and the step across zero are now rows of their own (tdc_flat, tdc_zero_step), pending too.
   * - L3
     - Seven of eleven leaf cells had no estimated wire capacitance.
     - serious
     - Kit cparasitic on the internal nets of ring_stage, divbuf, refbuf, bias, phase_buffer, div2, cml2cmos, counter and div_tspc_clear, symmetric on matched nets. The binary TDC has none yet.
     - ``dco`` and ``divider`` benches at every corner in CI. The binary TDC's wire estimates are listed (tdc_wire_estimates); the periphery bench ran again at every corner with the estimates (doc/periphery.md, 2026-12-22).
   * - L4
     - No mismatch run of the TDC.
     - serious
     - A 30-sample run with the widest flat and reversals as rows.
     - ``make tdc-mismatch`` runs 30 fixed-seed samples of the 1 ps sweep at typ outside CI, about 9 CPU minutes a sample on the binary TDC; only a 2-sample trial has run (doc/tdc_bench.md). Listed (tdc_mismatch).
   * - L5
     - 3.11 / 2.74 / 4.03 MHz a code, twice the budget.
     - serious
     - Band units grown for 9% steps and a smaller DAC on complementary lines: 0.078% (1.91 MHz) a code at typ, band steps 7.8 to 9.2%, least fine range at least 1.45 times the largest band step at typ, slow and fast.
     - ``dco`` bench at every corner in CI, own rows dco_fine_ratio and dco_gain. The spur and tone rows of the cycles and settle benches are pending.
   * - L6
     - steer_ref is VDD/2 from undecoupled rhigh, so VDD ripple reaches the tuning and the fine range falls a third when cold.
     - serious
     - Complementary DAC lines replace steer_ref.
     - dco bench at slow, -40 C, VCC 1.425 V outside CI (doc/dco_crossings.md): fine ratio 1.26 against 1.35, listed (dco_crossing_slow_cold).
   * - L7
     - Ground had no package path, so the damper was sized for 1 nH, not 2 nH.
     - serious
     - VSS reaches the board through 0.2 ohm and 1 nH like VDD and VCC, and the decoupling is damped for the 2 nH loop.
     - Held-open runs of the ``loop`` bench record the ripple and the period modulation (doc/supply_ripple.md); the loop bench prints them in CI.
   * - L8
     - The counter ran only at M = 10; a slow M = 11 operating point failed; nodes reached 1.66 V on sg13_lv devices.
     - serious
     - ``divider`` bench at every ratio, 2.0 and 2.75 GHz, and 4 GHz at fast, with the TDC as load; keepers on the counter; the reset clears the prescaler.
     - Counts met at every corner (divider_count). The largest device voltage is still 1.66 V at fast after three attempts (divider_lv_voltage, pending).
   * - L9
     - The untrimmed high gear peaks about 15 dB at fast.
     - serious
     - High gear pre-scaled from the local gain of the calibration counts.
     - ``logic`` bench (high_gear check, 1.4 to 2.3 dB on every block set) and the ``model`` bench (row high_gear_peaking: 1.42, 1.94 and 1.53 dB worst at typ, slow and fast in the CI run of 2026-12-21).
   * - L10
     - The lock window of 5 half steps never let lock assert.
     - serious
     - Plus or minus 10 ps converted with the trimmed step.
     - ``logic`` bench (lock_window check at every ratio and corner, and two cases of a preset start with a written window). The acquisition's hand-over to the trim now has its own register, and the settle bench writes the window converted from a TDC sweep at its corner. The lock line still did not rise in the settle bench, because the TDC's reading near zero jumps by more than the window (doc/failures/settle-lock-window.md). Pending (settle_lock).
   * - L11
     - The frequency rows compare div with ref only.
     - minor
     - phase0 or the oscillator's cycles are counted against N in the loop and settle benches.
     - Rows lock_ratio_typ and settle_count.
   * - L12
     - The capture on the falling edge of ref races the TDC's re-arm.
     - minor
     - The nine-compare TDC latches its outputs on the falling edge of ref (3.5 ns of hold at typ in a development run). The binary TDC's inputs are cleared 0.16 to 0.29 ns after that edge, and its code then holds until the next search.
     - The ``tdc`` bench prints hold_ns, the least time the code holds after the capture edge (1.37, 1.93 and 1.00 ns at typ, slow and fast in the CI run of 2026-12-21). The flow's clock insertion delay is not known yet, so no row holds it. Listed (tdc_hold).
   * - L13
     - The dco code fell back to ideal sources; the loop bench ignored the worker limit; labels and notes disagreed with the netlists.
     - minor
     - A missing cell fails; the loop bench honours PHEASANT_WORKERS; labels corrected from operating points; repeated labels removed; the stale .nodeset note corrected; the lane_load_wire tool row restated.
     - Unit test of the missing-cell case (tests/test_dco.py).
   * - L14
     - The loop bench stopped while the edge error still trended by -0.74 ps a cycle.
     - minor
     - The bench prints the trend over the last 16 cycles and the one before. The drift of the CI run of 2026-12-21 came from a Gear closed run after a trap preset (Gear runs the ring 0.19% slower, 2.6 DAC codes) and a false phase0 edge from the die's bounce on the logic's drives; the preset and closed run now share one method, the drives sit on the die ground, and the reference's ramp corners are kept off the time-step grid (doc/failures/loop-gear-preset.md, loop-die-ground-bridges.md, loop-trap-breakpoint.md).
     - ``loop`` bench at typ in CI: 7.20 ps and 8.97 ppm with a trend of 0.07 ps a cycle over the last 16 of 36 closed cycles, phase0 exactly N periods a cycle (CI run of 2026-12-21).
   * - V1
     - A hand-over corrected by a counted band step is tens of codes off.
     - serious
     - Bounded re-acquisition with the lock flag held, refined corrections.
     - Not built yet (temperature_tracking).
   * - V2
     - The DAC's gain varies 0.5 to 1.4 along its curve, so the bandwidth leaves 3 to 6 MHz while tracking.
     - serious
     - Background sign-LMS gain normalisation.
     - Not built yet (temperature_tracking).
   * - V3
     - A fine-range floor of 10.5% at a 10% step gives 4.8% overlap at slow.
     - serious
     - Band step near 9% and fine range at least 1.35 times the largest step.
     - ``dco`` bench, rows band_overlap and dco_fine_ratio.
   * - V4
     - An unresolved late compare flips the sign of a large error.
     - serious
     - Done bit and the rule of full scale with the sign compare's sign; one more DTC stage.
     - Built in the RTL and covered by the logic bench's unresolved_late case and the fault fault_logic. The binary TDC in the loop has no done output (doc/failures/tdc-nine-compare.md).
   * - V5
     - A 4 CPU-hour CI with a 40-minute loop takes about 140 minutes on 2 cores.
     - serious
     - Every bench prints cpu_s and .ci/run prints them and the total; the dco bench steps bands and codes in a few transients.
     - .ci/run output.
   * - V6
     - A 32-cycle count resolves only 3.1%.
     - serious
     - Binary band decisions over 64 cycles, end codes over 128.
     - ``logic`` bench (no_false_retry, boundary_count cases).
   * - V7
     - The first hand-over's correction can be 3% off.
     - serious
     - Band step from the 128-cycle end-code counts, refined by each hand-over.
     - Not built yet (temperature_tracking).
   * - V8
     - A high-gear pre-scale from counts far apart is off by 0.67 to 1.49.
     - serious
     - Local gain from the two end codes and the interpolated code.
     - ``logic`` bench high_gear check; ``model`` bench row high_gear_peaking.
   * - V9
     - A hand-over with the wrong gain scale limit-cycles without loss of lock.
     - serious
     - Stored scale for the landing end; loss of lock on a limit cycle beyond the window for 64 cycles.
     - Loss of lock on a limit cycle is built; the rest is not built yet (temperature_tracking).
   * - V10
     - A fine range of 1.12 band steps leaves 27 codes of overlap.
     - serious
     - At least 1.35 times the largest band step; 0.08% a code at typ.
     - ``dco`` bench rows dco_fine_ratio and dco_gain.

Review of the corners work
--------------------------

C1 to C16 come from a reading of the logic, model and corners work with probe decks beside a clean-clone CI run, W1 to W5 from a reading by arithmetic of the plan revised after it, and C17 and C18 from later readings of the crossings and the documents. C9 to C16, W4 and W5 belong to the cycles bench in CI and the block repairs at the crossings. The cycles bench of C9, the parallelism of C10, the divider repairs of C11 and C12 and the crossing starts of C15 are done, C14 is measured, and C13 and W4 have a trial design that is not in this release. Where a row names the CI run, it is the clean-clone run of commit f45d97f on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - C1
     - The binary TDC releases the later path on a raw sense node with no freeze and no default, so near a tie both paths go on in part and single codes of plus and minus 55 half steps appear within a picosecond of zero.
     - serious
     - Not fixed in the loop. Seven nine-compare designs with frozen selects and defaults were drawn (tdc_coarse and tdc_vernier, commits 22c75c6, d5e6dc8, 0079167, 8eeb4c3, 59f929b, b0b2ff4 and 7ef07ac). The last four used a faster compare and cheaper freezes (a select latch, a second arbiter, a release gate, select-gated step branches), but every stage still took 250 to 440 ps at typ, and none resolved within 3 ns of the later edge at slow (3.7 ns and more, or not before capture). The compare's decision of a 1 to 2 ps residue sets that floor (doc/failures/tdc-nine-compare.md). The loop keeps the binary TDC.
     - The ``tdc`` bench prints every stage's residues from saved edges for twelve lags within plus or minus 9 ps after either sign (doc/tdc_bench.md). tdc_monotonic, tdc_flat and tdc_zero_step stay pending with the CI run's figures.
   * - C2
     - Vernier steps move by 4 to 9 ps with the path that the stage before released, and coarse steps by 5 ps with direction.
     - serious
     - Not fixed (see C1). The drawn designs still showed 2 to 5 ps of dependence in the coarse stages.
     - Row tdc_step_dependence from the stage table: 4.65 and 4.13 ps at typ and fast in the CI run (pending).
   * - C3
     - Weights fitted by least squares on nearly collinear decisions put the sign step at 143 ps against 200 ps measured, a jump of -5 to +11 half steps at zero.
     - serious
     - scripts/tdc_weights.py writes rtl/tdc_weights.svh from the measured step of each compare and one direction constant (TDC_OFFSET), which the logic and every bench add. It refuses the binary TDC's step file, because that TDC's stage 3 never decides 0 near zero, so the binary TDC keeps its fitted weights.
     - Row tdc_zero_step: 26.4 and 17.1 ps at typ and fast in the CI run (pending). Unit tests of the generator.
   * - C4
     - The tdc bench's 25 ps largest time step moves stage residues by up to 6.8 ps against a 5 ps run.
     - serious
     - Small steps (about 2.8 ps) only in the 3 ns after each reference edge, held by two isolated RC dummies driven over the window, 25 ps elsewhere; edges found by a cubic through four points (doc/failures/tdc-bench-cost.md).
     - The bench compares ten stage cycles with a 1 ps run and fails above 0.2 ps: 0.159 ps at typ, 0.319 ps at fast in the CI run, where a binary TDC compare sits within a fraction of a picosecond of its tie (row tdc_time_step, pending). Its CPU (1294, 1361 and 1241 CPU s at typ, slow and fast in the clean-clone run of c236a40) is far over the plan's 300 s a corner (pending tdc_bench_cpu).
   * - C5
     - The lock rule needs 64 consecutive codes inside the window, and the 256-cycle limit turns a loop that holds into cal_fail with the divider held.
     - serious
     - Lock after 64 cycles with at most two codes outside the window (a third restarts the count); 256 cycles for the acquisition and 256 from the trim to lock, one restart from the divider restart, then cal_fail in a hold state with the loop closed and tracking (rtl/pll_lock_detect.sv, rtl/pll_sequencer.sv).
     - ``logic`` bench case no_lock_kept_closed (restart, cal_fail, loop tracking within 19.5 ps). The settle bench's lock line: not asserted at any corner on the binary TDC (pending settle_lock).
   * - C6
     - The model's lock time comes from an ideal TDC, a typed-in 3.0 ns resolve time and band curves extrapolated to N = 16 and 22.
     - serious
     - The ``model`` bench measures every band that brackets one of the four ratios' frequencies and the TDC's decisions and done from -300 to 300 ps with the resolve time of each point at its corner, and runs the RTL's cold start on them.
     - On the binary TDC's measured decisions the cold start ends in cal_fail at every ratio at typ and at N = 16, 20 and 22 at slow, and locks within 10.06 us at fast (doc/failures/model-cold-start-measured-tdc.md). The model rows that need a lock stay pending.
   * - C7
     - The logic bench's rail case never rails the DAC, and no case uses a measured TDC.
     - serious
     - tests/cases/tdc_transfer_{typ,slow,fast}.csv from the tdc bench (scripts/tdc_transfer.py, run named in each header); cold and preset starts on each; drift_rails_dac reaches code 255 while locked, then loses lock and relocks.
     - ``logic`` bench: 57 failed checks, all but one from the binary TDC's transfers, on which the loop does not lock (doc/failures/logic-measured-tdc-no-lock.md); pending.
   * - C8
     - The band search keeps the highest band below the target, so codes end at 198 to 246.
     - serious
     - Of the two bands that bracket the target, the one whose code lies nearer mid-code, judged on the half counts with the DAC's curvature.
     - Every ``logic`` bench cold start checks its code within 64 to 192. One case misses: with a fine range of 1.49 band steps a target midway between two bands lies about 90 codes from mid-code in both (doc/failures/logic-narrow-range-centring.md).
   * - C9
     - The cycles bench's runs start a ring period from lock and compare a model started from rest.
     - serious
     - Each candidate code is held through the divider release in its own held-open run until two adjacent codes bracket the target, and the closed run holds the lower one, so its restart offset is measured at that code; the bench fails on a start error over 20 ps. The model starts at the step from the closed run's own state (edge error, the two DAC codes in flight, integrator fraction and modulator residue replayed through the RTL filter) on the corner's measured TDC transfer with the modulator on (doc/failures/cycles-start-in-lock.md, cycles-model-from-rest.md).
     - ``cycles`` bench in CI at every corner: start errors of -7.7, -19.0 and -9.6 ps, count and sign met, model agreement 14.7, 30.3 and 33.5%, spur and jitter pending (clean-clone run of 25b8c57, 2026-12-22).
   * - C10
     - signoff runs with a fixed -j 6 and two workers a bench whatever the core count.
     - serious
     - The Makefile takes signoff's -j from nproc and PHEASANT_WORKERS as one for every four cores.
     - The CI run prints its CPU by bench; no run on 2 cores yet.
   * - C11
     - The counter's b flop leaves an island between two off devices, 1.67 V across an sg13_lv device at fast.
     - serious
     - The counter is rebuilt of transmission-gate flops and pass muxes whose off branch ties the output to a rail, so no node lies between two series devices and none is dynamic. The remaining overshoot comes from driven nodes pushed past a rail by feed-through; the kit's own sg13g2_inv_1, sg13g2_dfrbp_1 and sg13g2_nand3_1 read 1.390, 1.479 and 1.552 V under the same measure at fast (scripts/kit_cell_overshoot.py, doc/failures/div-counter-overshoot.md).
     - ``divider`` bench at every corner: 1.280, 1.250 and 1.354 V at typ, slow and fast (signoff sim of 1b5b420, 2026-12-22); the fast figure stays pending.
   * - C12
     - div's width follows cml2cmos's short low phase at fast.
     - serious
     - cml2cmos is two equal converters, one a polarity, that set and clear a latch, so its output has a balanced duty, and div, one low phase of that clock, is near half its period wide (doc/failures/div-pulse-duty.md).
     - ``divider`` bench at every corner: div 0.52 to 0.56 of the counter clock, no pulse outside 0.35 to 0.65 (signoff sim of 1b5b420, 2026-12-22). The tdc, model and cycles benches take the new narrowest and widest div, 0.38 and 0.55 ns.
   * - C13
     - The DAC units mirror a diode of another length, so the DAC's share of the tail moves 6.5 to 13.1%.
     - serious
     - Not fixed in this release. A trial design gave each ring stage a DAC reference of the units' own length fed from a servo-held current: the fine ratio was 1.54 or more at every corner and at slow and -40 C, but the range margins shrank (2.782 GHz highest at slow, 1.943 GHz lowest at fast) and the crossings stopped on the bench's settling check (doc/failures/dco-swing-servo.md).
     - ``dco`` bench at slow and -40 C outside CI (signoff sim of 3cd09f5, 2026-12-22): fine ratio 1.31 against 1.35, read with the settling check lifted; dco_crossing_slow_cold pending.
   * - C14
     - The bias is near PTAT, so the ring's swing runs 0.23 to 0.54 V and an HBT's base-collector junction is forward biased by 0.54 V at slow.
     - serious
     - The dco bench prints each ring stage's differential amplitude on the band nearest 2.5 GHz and the largest base-collector forward bias of every HBT in ring_stage, divbuf and phase_buffer, with own rows dco_swing_low, dco_swing_high and dco_forward_bias. In the ring the forward bias is 1.35 to 1.57 times the least swing, so the two rows cannot both be met by the ring current alone (doc/dco_swing.md, doc/failures/dco-swing-forward-bias.md).
     - ``dco`` bench (signoff sim of 3cd09f5, 2026-12-22): least swing 0.201, 0.296 and 0.135 V and largest forward bias 0.525, 0.605 and 0.443 V (divbuf) at typ, slow and fast; pending.
   * - C15
     - The div2 and tdc decks find no operating point at slow and -40 C.
     - serious
     - The div2 and tdc decks start from a half-cosine supply ramp (0.5 ns for the TDC, 2 ns for div2), a failed DC solve stops a bench with that reason, and cml2cmos's first inverters got wider NMOS devices, so that div2 divides at slow and -40 C up to 2.75 GHz (doc/failures/bench-cold-operating-point.md, div-cml2cmos-cold.md). The passives crossings run in crossings/pll_crossings.toml.
     - div2, divider and tdc benches at four crossings (doc/crossings.md, 2026-12-22): div2 met at all four, the divider misses once at slow and -40 C and on the sg13_lv voltage at ff_wcs, the tdc misses its near-zero rows at slow and -40 C and stops at fast, 125 C and low supplies (crossings, tdc_crossings pending).
   * - C16
     - Pending reasons quote superseded figures, one run name carries two sets of figures, and a fault patch no longer applies.
     - minor
     - Every figure in the README and the pending list names its run by date and commit; the pending list was set from the CI run's report item by item. tests/faults/fault_circuit_model.patch applies again, as a change to the ring stage's generator, but it has no [[fault]] entry, because no model row passes at typ on the clean tree and the slips tried either stopped the model bench or moved no row (pending fault_circuit_model).
     - Reading of this release.
   * - C17
     - At slow process, -40 C and low supplies the phase buffers pass no edge at 2.5 and 2.75 GHz.
     - serious
     - Gain stages with a resistor-set PMOS current, MN3/MP3 self-biased (doc/failures/periphery-duty-slow.md).
     - ``lanes`` bench, row lane_edges, at every corner and crossing (doc/crossings.md).
   * - C18
     - The README and pending call cold-start lock met at fast, and list the model as not run at slow and -40 C.
     - minor
     - Both misses written where the row is reported.
     - Reading; ``logic`` bench run of 2026-12-23.
   * - W1
     - A default at the last compare moves a code edge by its whole undecided window, and a 4 ps step at typ is 6.6 ps at slow.
     - serious
     - In the drawn designs: the finest step repeated, a long last deadline. Not in the loop.
     - tdc bench at slow (rows pending).
   * - W2
     - One weight a compare cannot express a step that depends on the decision before.
     - serious
     - The stage table holds each stage's step after a 1 and after a 0 of the stage before.
     - Row tdc_step_dependence (pending).
   * - W3
     - After the trim nothing bounds the time to lock, and two in a row counts an alternating code as lock.
     - serious
     - 256 cycles from the trim to lock, one restart, then cal_fail with the loop kept closed; at most two outliers in 64 cycles.
     - ``logic`` bench case no_lock_kept_closed.
   * - W4
     - A swing held against rsil with a DAC fed from an rppd reference moves the DAC's share by 0.77 to 1.33.
     - serious
     - Not fixed in this release. The trial servo of C13 fed the DAC and the tail from one servo-held current and kept the gain a code within 0.072 to 0.079% at every corner, but held the least swing at 0.18 to 0.24 V, under the 0.28 V row, and the ring's forward bias at 0.26 to 0.34 V (doc/failures/dco-swing-servo.md).
     - Trial ``dco`` runs at three corners and two crossings (2026-12-22), not in this release's tree.
   * - W5
     - 17,732 CPU s was read beside other runs; the quiet clean-clone run took 7,517.
     - serious
     - Budgets held on the clean-clone run, CPU printed by bench.
     - Clean-clone CI run of ef57a0f (2026-12-22): 23,531 CPU s by the benches' own figures and 22,812 s of user time by the shell's, 52 minutes of wall time on 8 cores, over the plan's 17,600 and its five-hour limit; the tdc (5,684 s), cycles (5,318 s), loop (2,398 s) and phases (1,403 s) benches are over their lines (pending ci_cpu). No run on 2 cores.
