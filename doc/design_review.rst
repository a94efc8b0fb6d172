Design review findings
======================

The plan was reviewed before any circuit existed, by reviewers who had only the requirements and the plan. The
findings below were worked by hand and with small discrete-time loop models; each changed the plan. A second
reading of the plan found four more cases (DR-14 to DR-17), which were entered as they held for the plan. The first
closed loop was then reviewed in the same way, with further reviews of the changed plan and of the loop bench's
waveforms (DR-18 to DR-30). The logic, the model and the corners were then read as a design review, with Icarus
mutants of the RTL, a synthesis to the kit's slow library and short hand decks, and a further reviewer worked the
single-edge TDC and the pipelined loop by arithmetic (DR-31 to DR-49).
The last column names the test or run that covers each finding, and says plainly where that test is not built yet.
Every item that is not covered yet also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - DR
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Gains sized on the open-loop crossover (alpha 210) give a closed-loop -3 dB point of 3.0 MHz once the
       latency is counted, above the 2.6 MHz limit at nominal K_DCO.
     - serious
     - Size alpha and rho on the closed-loop -3 dB point with the real two-cycle latency. Scale the gains by a
       K_DCO estimate after every PVT search.
     - ``model/gains.py`` and its tests compute bandwidth and peaking at 0.8, 1.0 and 1.2 of nominal K_DCO
       (:doc:`loop_gains`). The bandwidth and peaking rows need the model bench, and the K_DCO estimate is
       not built. Both are pending.
   * - 2
     - A ripple counter settles 60 to 300 ps after a ckv edge at slow while ckr is clocked on the same edge, so at
       FCW 31 a sample meets every carry within 32 cycles.
     - serious
     - Synchronous 5-bit counter with TSPC flip-flops, sampled on falling ckv edges, half a period from its
       transitions.
     - Row lock_count on the transistor loop. The loop bench prints the counter's settling time and sampling
       margin at every corner.
   * - 3
     - ckr comes 0.3 to 0.9 ns after fref, but at slow the last vernier stages resolve 2.5 ns after fref, so the
       logic read most of tdc_q from the previous conversion.
     - serious
     - Arbiters hold until the next conversion. tdc_q and the count samples are captured on the falling edge
       of ckr, about 5 ns after fref. The two cycles of latency enter the gain design.
     - The tdc bench decodes whole conversions read at the capture instant and prints the latest resolution
       time. Row model_agreement needs the model and is pending.
   * - 4
     - With fref 2 ps before a ckv edge the TDC reports that edge while the retimer catches the next, so the
       joined phase is a cycle high. In the PVT search this decides a bit wrongly in 1 to 12% of cold starts.
     - serious
     - Retime fref on both ckv edges, sample the count on each, and take the sample whose edge the TDC fraction
       places at least a quarter cycle from fref.
     - Built in the retimer and the phase detector. The retimer check in the loop bench sweeps fref across a
       period at every corner. Row phase_wrap (phase bench, schematic, RTL decoder in Icarus) found no
       position a cycle off at any corner or in ten mismatch samples at typical.
   * - 5
     - The 64-cycle period average did not exist during the 42-cycle search. A low seed gives fractions up to
       1.34, and at fast a rising-to-falling pair gives about 22 ps of static error.
     - serious
     - The normaliser runs from reset on rising-to-rising pairs only, with a seed of 64 steps, and holds its
       estimate in lock.
     - Logic bench cases steps28 and steps52 (RTL with real-number models). Row static_phase_corners (phase
       bench, schematic) is met at every corner, 16.1 to 21.5 ps. Row static_phase is not met (mean plus three
       sigma 39.4 ps over ten samples at typical) and is pending. A fixed lock offset met it
       but settled the loop worse and was not kept (note on the second attempt at the static phase error).
   * - 6
     - The search can end 250 MHz off target, so PHE is about 15 cycles when acquisition starts and the
       acquisition bank sits at its end stop for hundreds of cycles.
     - serious
     - Drop whole cycles from R_R at the end of the search.
     - Logic bench cases cold31 and cold32, and the model bench's cold_lock figure.
   * - 7
     - Setting R_R to the measured phase after a gap can leave the lock point 3 ps from the retimer's edge, and
       each flip of that flop makes PHE jump a whole cycle.
     - serious
     - Realign whole cycles only and keep R_R's fraction at the lock point.
     - Logic bench cases gap, gap_negative and the four gap_worst cases (reference back at 0.45 and 0.49
       cycle of either sign), and the model bench's relock figure.
   * - 8
     - Warming in lock moves the tank about 90 kHz/K, which uses up the tracking half-range after 9 to 21 K.
     - serious
     - Overflow of the tracking integrator beyond 16 LSB steps the acquisition bank by one unit.
     - Logic bench cases drift, drift_cold and drift_cold_down, with the overflow on the measured unit
       ratio. The ramp over the corner's measured drift is DR-18's.
   * - 9
     - An FCW write during the search leaves the code 54 MHz off with no flag, and an FCW change in tracking
       leaves the loop 100 MHz off.
     - serious
     - Shadow FCW until a calibration starts, restart at PVT on an FCW change or sustained loss of lock, and
       raise the calibration flag from the residual error at the final code.
     - Logic bench cases fcw_search, fcw_search29, fcw_search61, fcw_change, registers and bad_target, and
       row logic_bad_target.
   * - 10
     - At an 11 ps step a code sits on the lock point in about one alignment in nine. PHE then reads zero across
       a whole step and the phase wanders 11 ps peak to peak (2.65 to 2.85 ps rms).
     - serious
     - Put the lock point on a TDC code boundary, recomputed when the period estimate changes.
     - Built in the phase detector. The jitter row (worst of nine grid alignments, model) is pending.
   * - 11
     - 60 reference cycles at 6 ps steps with about 1,500 MOSFETs take 30 minutes at best, at the bench's
       time limit.
     - serious
     - Run 35 reference cycles from a phase error of at least 60 ps. Use the two-run scheme at any corner that
       still takes over 30 minutes.
     - The loop bench prints its time per step and run time. Rows lock_typical, lock_start and lock_corners.
   * - 12
     - The dco bench as 256 separate transients costs 42 minutes a corner, and CI on 2 cores exceeds 120 minutes.
     - serious
     - One deck per fine-bank end steps the PVT code every 6 ns from a preset tank amplitude.
     - Replaced by DR-19: the dco bench now takes every code from one small-signal deck. It prints its CPU
       minutes, and CI prints every bench run's CPU minutes.
   * - 13
     - A fixed 4 mA tail gives 0.69 V of swing at slow with Q 8 and asks for 1.18 V at fast, against 0.8 to
       1.1 V.
     - minor
     - 5.5 mA nominal with the swing held by the bias, and a 2-bit tail trim as the fallback.
     - The dco bench prints the least and greatest swing at every corner.
   * - 14
     - A typical DCO that free-runs at 3.1002 GHz with its first edge 250 ps after fref gives no two-edge
       reading for many cycles, because the TDC spans 512 ps against a 322 ps period. Waiting costs a full sweep
       of 5 us, and keeping the 64-step seed gives a 95 ps static error.
     - serious
     - Average only valid two-edge readings, and budget their number at the fast corner. Sweeping the PVT code
       during normalisation, so that the interval covers a whole cycle, is the remaining fix.
     - The normaliser sweeps the PVT code while no two-edge reading comes. Logic bench cases start_3100 and
       start_3100_fast.
   * - 15
     - The PVT bank is frozen in tracking. Locked at -40 C and warmed to 125 C, the tank may drift only about
       15 ppm/K before the acquisition bank reaches its end and the sequencer restarts the search.
     - serious
     - Measure the drift at fixed codes over temperature and supply, size the acquisition bank for it plus the
       PVT residual, and ramp both in lock in a model run.
     - The case holds. At fixed mid codes the schematic DCO moves +35.8 MHz at -40 C and -28.3 MHz at
       125 C against 27 C, and about 10 MHz for 5% of supply, while a loop locked at mid-code has 9.7 MHz of
       fine range left either way (dco bench schematic, run by hand at tt). The bank sizing, or PVT tracking
       in lock, and the model ramp are pending.
   * - 16
     - Locked with the tracking integrator at +15 LSB, a gap that ends at +0.49 cycle needs about 17 cycles to
       fall below a quarter cycle, so the 16-cycle loss timer restarts the PVT search.
     - serious
     - Suspend the loss timer for 150 cycles after a reference gap, and report relock as the worst over
       starting phases of both signs and integrator positions up to 16 LSB.
     - Built in lock detect. The gap cases of the logic bench start at plus and minus 0.49 cycle with the
       integrator moved by a 0.9 MHz step, and none restarts. The model bench's relock figure takes the worst
       over the same conditions.
   * - 17
     - The lock flag is clocked by ckr, so it reads 1 for the whole of a reference outage, and a return at
       0.3 cycle never drops it.
     - serious
     - Clear lock asynchronously from the reference-loss detector, keep status readable while ckr is stopped,
       and set lock only after a fresh 64 cycles in the window after a gap.
     - Built in the reference monitor and lock detect. The gap cases of the logic bench check the lock flag's
       fall within the gap and its rise only after 64 fresh cycles.
   * - 18
     - Locked at -40 C at mid codes and warmed to 125 C, the tank falls about 64 MHz while the banks left in lock hold 9.7 MHz either way, so the search restarts under a running SoC. A PVT re-centring step with a nominal compensation leaves up to 7.4 MHz at the major carries.
     - serious
     - The loop follows the whole temperature range and 5% of supply in lock without a restart, with every hand-off between banks under 0.5 MHz and the overflow on the measured unit ratio. The model ramp settles the bank sizes.
     - Rows drift and drift_restarts on the model bench (project's own rows). With 32 units the ramp reached 164 ps with 16 restarts at typical. A first attempt at 128 units of 1.55 MHz still broke the ramp at typical (160.8 ps, one restart). The design now has 128 acquisition units of about 2 MHz with a 0.64 pF fixed capacitor and a preset tracking code, which met both rows at every corner (17.4, 4.2 and 10.6 ps, no restart, model bench, one run a corner) and holds the dco rows. Swing at slow, relock and fast peaking are pending items (note on the 2 MHz units, pending item bank_sizes).
   * - 19
     - The dco bench cost 29 CPU minutes a corner against 13, and CI took 58 minutes with a third of the rows built.
     - serious
     - The dco bench takes every PVT code from small-signal AC at the tank's bias and pins the frequency with transients at five codes. CI prints every bench run's CPU minutes.
     - The dco bench takes 4.0 to 5.1 CPU minutes a corner and prints its fit error. ``make signoff`` prints the CPU table from every run's log (``ragvane/cputable.py``).
   * - 20
     - The TDC bench fails at slow (the stop line loses the ckv edge), one whole conversion in six is wrong at fast, and the typical widest code is 19.1 ps against a 10.2 ps mean.
     - serious
     - A TDC that works at every corner, every whole conversion right and every code positive.
     - Rows tdc_step and tdc_range, pending. Four attempts are recorded in the TDC description. Attempt 2 carried ckv to stage 64 at every corner but still read one conversion in six wrong and stopped the loop from locking at fast, and it found that the samplers keep their previous decision. Attempt 1's netlist stays. At slow the model bench carries the first 22 stages of its line and holds the rest stuck, which gives the model rows a figure there (pending item model_slow_line). Attempt 4 erased the samplers before they track. It removed the history in the tdc bench at typical and fast, but its longer reset pulse moved the start edge and the loop did not lock at fast, so it was not kept (note on the sampler erase).
   * - 21
     - Near the lock point the codes averaged 6.5 ps against 8.1 ps, so the phase detector was 1.24 times too steep.
     - serious
     - The model quantizes with the measured code edges at each corner, and the line is made uniform near the lock point or its gain normalised.
     - The model bench reads the TDC's code edges from the tdc bench's line run at the corner, and bandwidth and peaking come from the model's measured transfer. Attempt 2's line gave a lock gain of 1.02 but was not adopted (pending item tdc_gain_in_loop). A line from a sweep of consecutive conversions in the loop's drive brought model_agreement to 8.55% and 5.40% at typical and fast (25.0% at slow), but cost about 12 CPU minutes a corner in two benches, so it was not taken in (note on the model's line in the loop's drive).
   * - 22
     - A preset start at fast locks only after 107 cycles because the normaliser keeps its 64-step seed.
     - serious
     - Hold the period estimate across gaps and presets, and sweep the PVT code while waiting for readings.
     - Logic bench cases start_3100 and start_3100_fast. preset_fast is still a listed miss: a start from reset has no estimate to hold, and a period preset needs a port that the cosim wrapper does not carry yet.
   * - 23
     - The PVT bank's pull-ups add loss at the top code, and the 0.26 um tail upconverts flicker.
     - minor
     - Show both in the noise budget at slow, and change the circuit where either costs over a tenth of the jitter budget.
     - ``make noise`` at slow, top and mid codes (estimate from device noise): the pull-ups cost 0.019 ps and the tail's flicker 0.030 ps, so neither needs a change. The budget found the bias noise at 0.38 to 0.40 ps instead (pending item bias_noise).
   * - 24
     - The DCO moves -173 MHz/V, so a 14 mV supply step breaks lock and restarts the search.
     - serious
     - State the largest step and fastest ramp held within 20 ps, realign and stay in tracking on a loss with the banks in range, and reduce the pushing.
     - Logic bench cases loss_in_range and loss_at_end. The dco bench prints the pushing: -96, -122 and -82 MHz/V at typical, slow and fast with the 128-unit bank. The model's supply cases hold only 4 to 6 mV (pending item supply_steps). A filtered bias took a tenth off the pushing but cost the loop its settling at typical, so it was not kept (note on the filtered bias).
   * - 25
     - A 32-cycle K_DCO estimate is off by up to 34% at slow.
     - serious
     - Three 64-cycle slope counts, within 10% at slow.
     - Logic bench cases kdco_low, kdco_high, kdco_low_slow and kdco_high_slow print the estimate's error (within 1.1%), and the bandwidth row.
   * - 26
     - The TDC step moves about 10% for 5% of supply, so a held period estimate shifts the lock boundary 19 to 36 ps.
     - serious
     - Refresh the estimate in lock where two rising edges fit, and bound the shift where they cannot.
     - Logic bench cases supply_step and supply_step_fast print the static shift (9.4 and 0.1 ps). The model's drift ramp prints drift_static_shift_ps.
   * - 27
     - The CPU budget left out samples, faults, drawn checks and the TDC's real cost, and the settling run ran over its cap under load.
     - serious
     - Cost every run and shorten the settling run to 25 cycles.
     - CI's CPU table, written down in the CI cost description (336.5 CPU minutes and 50 minutes of wall time in the CI check run with the 128-unit bank, over the 45-minute budget and pending as ci_time, longest single run 30.4 minutes). The settling run is back at 35 cycles, because at slow 25 cycles missed lock_corners (26.1 ps), as the loop description records.
   * - 28
     - The fixed-code drift was measured with coil_q held at 10.
     - serious
     - Measure the drift with coil_q following temperature and size DR-18's fix on that.
     - The dco bench prints the drift at fixed codes with Q following temperature at every corner (57 to 64 MHz over temperature). At fixed codes a lower Q raises the frequency a little, because the smaller swing outweighs the coil's loss.
   * - 29
     - At fast lock_corners passed while the logic's PHE held +0.137 cycle and the phase crept.
     - serious
     - Judge a run settled only when the PHE sits within one TDC step of the lock point over the last ten cycles.
     - Row settled (project's own) on the loop bench, with settled_phe_steps and phase_slope_ps_per_cycle printed. With the 128-unit bank it is met at typical and fast (0.55 and 0.64 steps) and fails at slow (1.52 steps, CI check run), so it is pending. Its first attempt, the sampler erase, was not kept (note on the sampler erase).
   * - 30
     - The settling run took 46.9 minutes alone at 44.5 ms a step, and ``make loop`` exited 1 for want of agreement_pct.
     - serious
     - Find where the settling deck spends its time and mend it, and let the main job end with exit 0 when the loop locks.
     - The profile (note on the settling run's time) found the PSP devices, the TDC above all, and not the behavioural parts. A 25th-cycle step with xtrtol 7 and no bank drivers cut the per-step cost. The loop bench now prints agreement_pct. ``make loop`` is plain ``signoff sim`` and exits 1 until every loop row is met at typical.
   * - 31
     - The acquisition bank's n-well floated in every simulation: on its 132-node instance line ngspice took the node ``vdd`` for the header's parameter of the same name and made a floating node ``xdco.{vdd}`` for all 256 bulks.
     - serious
     - Supplies first on every long instance line, and the deck runner fails when ngspice's expanded listing holds a node name with a brace. Every acquisition figure measured again and the gains, unit ratio, carry limit and calibration limit sized again.
     - Tests of the deck runner with a 122-node line, supplies last (fails) and first (runs). The dco, model and loop benches at every corner in CI (note on the floating acquisition well).
   * - 32
     - The TDC cannot work at slow: its stop line carries the free-running ckv, whose low pulses vanish past stage 44, its samplers remember the previous conversion, and the stop line draws 4.6 mW.
     - serious
     - A vernier on single edges with matched launchers, mutex arbiters set before every conversion and latched, and the period from the TDC's own span and zero conversions.
     - tdc bench at typical, slow and fast with the keeper latch: widest code 10.93, 15.24 and 8.18 ps, history 0.0, 1.0 and 0.0 ps, every whole conversion right, 0.997 mW at typical (hand runs, schematic; TDC description, Results). At the four crossings, run with the NAND latch before it, widest code 8.40 to 15.16 ps and range 426 to 791 ps, every whole conversion right (tdc bench at each crossing, hand runs, crossings description); the crossings are not run again with the keeper latch (open item crossings_single_edge).
   * - 33
     - Most of the 18 ps average static error is the decode: the lock boundary half a code late for an even estimate, an edge between stages read as the later one, and a TDC zero that is the remainder of three large delays.
     - serious
     - The boundary nearest half a period for odd and even estimates, the edge read between its stages, and the zero from matched launchers.
     - static_phase_corners, worse of FCW 31 and 32: -4.9 ps at typical and 6.1 ps at fast, -32.5 ps at slow (open) (CI check run of this landing, keeper latch); static_phase has no figure yet, because all ten mismatch samples stop in the TDC measurement (open items phase_copy_mismatch and phase_composition_gap).
   * - 34
     - The phase bench's static error is a midpoint across skipped codes from the fine run alone, at FCW 31 only, with the period learnt from three snapshots at fast.
     - serious
     - Both runs' positions and the worse end of the bracket, FCW 32 as well, the period from at least 32 phases, and the loop bench's settled position beside it.
     - The phase bench runs FCW 31 and 32, learns the period from 32 evenly spread phases and prints the worse end of the bracket (phase description). The loop bench prints settled_position_ps: -20.4 ps at typical and -57.5 ps at slow against the phase bench's -4.9 and -32.5 ps (previous landing's CI check run, keeper latch; in this landing's the settling runs passed their time-out), gaps of the size of the open item phase_composition_gap. Fast has no settled position, because its settling run exceeded its time-out (note on the settling run over its time-out).
   * - 35
     - The model's tracking cases start from a preset, which skips the K_DCO estimate, so the slow bandwidth is judged with the gain scales at 1.
     - serious
     - The tracking cases start from the state that a cold start leaves.
     - The bandwidth and peaking rows take the worst of 64 cold starts a corner. The relock, jitter and spur cases still start from a preset (open item model_cases_preset).
   * - 36
     - The model's TDC keeps no state, and at slow it carries only the first 22 stages of the line.
     - serious
     - Thresholds measured on whole conversions in loop order, and no model figure where the line is not carried whole.
     - The model takes the 56 thresholds that the TDC measurement gives at the corner; model bench rows met at typical, slow and fast (drift 13.1, 15.5 and 10.1 ps).
   * - 37
     - Four relock and gap cases cannot fail: a -3 ps return never applied, the integrator not where the cases say, returns far from half a cycle, and no failure without the loss-timer suspension.
     - serious
     - Relock cases 1, 3 and 321 ps from a ckv edge and at half a cycle, the integrator at 0 and near the carry limit either way, each shown failing against a mutant.
     - Not covered yet (open item relock_cases).
   * - 38
     - The logic misses 100 MHz by a factor of two to four at the kit's slow library.
     - serious
     - Pipeline decode, fraction, PHE, filter and encoder, with the decoder as a tree, and size the gains again for the latency.
     - Not covered yet (open item logic_timing and the flow rows).
   * - 39
     - The FCW cases cannot fail, because the bench judges lock against the TDC and never the frequency.
     - serious
     - Every lock case checks the final frequency against FCW times the reference.
     - Not covered yet (open item logic_case_faults).
   * - 40
     - A target outside the PVT bank raises the flag and then loops through restarts.
     - serious
     - The flag holds until reset or an FCW write and no automatic restart runs while it is set; a 1000-cycle case.
     - Not covered yet (open item logic_case_faults).
   * - 41
     - The reference-loss flag enters the running ckr domain asynchronously and reads 0 from power-up with no reference.
     - medium
     - Synchronised release, valid flags cleared asynchronously, and a reference absent from reset reported.
     - Not covered yet (open item logic_case_faults).
   * - 42
     - The model's agreement cannot catch an error of the DCO model, because the settling run's oscillator is fitted to the same runs.
     - medium
     - Report the model against the transistor run as well.
     - The loop bench prints transistor_agreement_pct beside agreement_pct on the same cycles; no row reads it.
   * - 43
     - The oscillator's phase noise is about 38 dB above the tank's limit, because the bias reaches the tail mirror unfiltered.
     - medium
     - Filter the bias and judge it on the noise budget and the dco bench.
     - Not covered yet (open items bias_noise and noise_corners).
   * - 44
     - The drift case ramps with the units fixed at their room values and only from cold to hot.
     - medium
     - Units and tracking gain that follow temperature, a hot lock cooled to -40 C, and the bandwidth at the ramp's ends.
     - Not covered yet (open item model_drift_units).
   * - 45
     - The DCO crossings were run on the 32-unit bank, and their configuration sat in ``signoff/``.
     - minor
     - Run the crossings again with the bank as designed, and keep their configuration out of ``signoff/``.
     - The configuration is ``benches/crossings.toml``. dco, tdc and phase benches run at every crossing with the 128-unit bank, the well tied and the single-edge TDC (crossings description, hand runs); the swing and phase misses are open items crossing_*.
   * - 46
     - The gains sized for two cycles give up to 2.96 MHz at three cycles and 1.2 of nominal K_DCO.
     - serious
     - Size the gains on the latency read back from the synthesised netlist, aimed at about 1.93 MHz.
     - Not covered yet (open item logic_timing).
   * - 47
     - The largest fraction before a wrap misjudges the period by 20% low to 9% high.
     - serious
     - The period from the TDC's own span and zero conversions, skipping those within a quarter cycle of an edge.
     - Logic bench cases period31 and period32 at the three corners' steps and preset_span_off, with the deliberate-bug patches tests/cases/bug_no_skip.diff and bug_whole_steps.diff.
   * - 48
     - After a 10 us gap at FCW 31 the pipeline's stale sample hides eight whole cycles from the realignment.
     - serious
     - A valid bit through the pipeline, and the realignment waits for the first fresh normal conversion.
     - Not covered yet. The logic waits for the first normal conversion after a gap; the pipeline is not built (open item logic_timing).
   * - 49
     - Holding the oscillator phase in a period-conversion cycle kicks PHE a whole cycle at FCW 31.
     - serious
     - Hold PHE and do not step the filter in those cycles.
     - Logic bench case quiet31 and its deliberate-bug patch tests/cases/bug_no_hold.diff.
   * - 50
     - An estimate end inside the launcher's aperture moves the tracking K_DCO estimate up to 42%.
     - serious
     - Ends only in the cycle's second half, on their neighbours' line.
     - Logic cases aperture* and guard* with bug patches; row kdco_estimate.
   * - 51
     - A target just outside the band goes unflagged: the search's four-cycle count wraps at 400 MHz.
     - serious
     - Sum four single-sample steps, each unambiguous within 1.6 GHz.
     - Logic cases band_out* with bug patches, band_in*.
