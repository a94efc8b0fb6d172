Design review findings
======================

The plan was reviewed before any circuit existed, by reviewers who had only the requirements and the plan. The
findings below were worked by hand and with small discrete-time loop models; each changed the plan. A second
reading of the plan found four more cases (DR-14 to DR-17), which were entered as they held for the plan.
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
       period at every corner. Row phase_wrap needs the phase bench, which is pending.
   * - 5
     - The 64-cycle period average did not exist during the 42-cycle search. A low seed gives fractions up to
       1.34, and at fast a rising-to-falling pair gives about 22 ps of static error.
     - serious
     - The normaliser runs from reset on rising-to-rising pairs only, with a seed of 64 steps, and holds its
       estimate in lock.
     - Logic bench cases steps28 and steps52 (RTL with real-number models). Row static_phase_corners needs
       the phase bench, which is pending.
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
