Model TDC line taken in the loop's drive
========================================

This is attempt 1 at the model_agreement row. Before it, the loop bench put
the model 29.9% of the step away from the settling run at typical, 87.3% at
slow and 26.1% at fast (CI check run). At typical the model settled at about
148 ps after fref against 166 ps on the transistors, its first corrected
cycles moved 6 ps a cycle against 9 ps, and its period estimate was 31 steps
against a TDC step of 9.2 ps in the loop, about 34 steps a period.

Cause
-----

The model took its TDC code edges from the tdc bench's line run. That run
drives ckv from a kit buffer at 3.2 GHz, spaces six conversions far apart
and bisects each stage's threshold on a fresh copy of its sampler. In the
loop, ckv comes from the CML clock buffer at 3.1 GHz with its own edge rate,
and each conversion follows one whose ckv edge sat at nearly the same place,
which the samplers remember (see the open item on the sampler history). So
the line that the model carried was 10.2 ps a step at typical while the loop
saw 9.2 ps, and the lock point and the phase detector's gain both moved with
it. At slow the fresh sampler copies also disagreed with the line run past
stage 21, so the model held the rest of the line stuck and estimated a
period of 16 steps.

Fix
---

The model's line now comes from a sweep run that drives the TDC as the loop
does: ckv from the clock buffer on a tank of the DCO's measured swing at
3.1 GHz with the loop's 50 fF load, and fref from a kit buffer. Each of 28
conversions after a first one comes 1/28 of a period later against ckv than
the one before, so the samplers carry the same history as in the loop. A
stage's code edge lies between the last sweep delay at which it saw a rising
ckv edge below it and the first at which it did not, and stages that share a
bracket split it evenly . The
loop bench measured the model's blocks after its two ngspice runs.

Nothing in the model, the logic or the agreement's definition changed. To
judge the model side again without ngspice, a replay command read a
finished run's records and recomputed both agreements. On the typical run
below it gave the bench's own figures to the digits printed.

Figures
-------

Loop bench, ``signoff sim signoff/ragvane.toml loop`` at each corner, the
settling run with the oscillator and counter behavioural and the rest on
the schematic, the model with its parameters from the schematic blocks:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model line (mean step, stages carried)
     - Model period estimate
     - agreement_pct
     - Settled lock point, transistors and model
   * - typical
     - 9.53 ps, 64
     - 34 steps
     - 8.55%
     - 165.6 ps and 171.1 ps
   * - fast
     - 6.50 ps, 63
     - 49 steps
     - 5.40%
     - 167.3 ps and 164.2 ps
   * - slow
     - 15.43 ps, 58
     - 22 steps
     - 25.0%
     - 200.9 ps and 180.7 ps

At typical the two trajectories stay within 6.5 ps of each other over all
35 cycles against a step of 76.2 ps. At fast the model also holds its PHE a
code and a half off the lock point while the phase creeps, as the
transistors do (2.78 steps, open item settled), so it reproduces that fault
as well.

At slow the row is still not met. The model follows the transistors to
within 3 ps for the first 12 cycles and then slows down about 15 ps too
early. Read off the PHE that the logic reports (two samples late on the
transistors, three in the model), the code boundaries near lock lie at about
164, 171 and 195 ps after fref in the loop and at 152, 161 and 183 ps in the
model, which match the sweep's edges of stages 10 to 12. The sweep's line at
slow therefore sits about 12 ps early against the loop near lock, and the
loop's period estimate is 23 steps against the model's 22. The sweep drives
fref and ckv into the TDC alone, while in the loop the retimer loads fref
and the counter and retimer load ckv, which slows both edges most at slow.
To test this, the slow sweep deck was run once more by hand with the
transistor counter and retimer on ckv and fref as in the loop (ngspice on
the schematic at slow, outside any bench). The replay on the
slow run's records with that sweep in place of the bench's gave 12.5%
against the settling run, with the model stopping about 10 ps short of the
transistors' lock point instead of 20 ps. The sweep deck was then given both
loads. The loop bench has not been run with it at any corner, so the
figures in the table above are from the deck without them, and the 12.5%
at slow is a replay and not a bench result. The same hand-run sweep with
the loads at typical and fast, replayed on those corners' records, gave
19.9% at typical (up from 8.55%) and 4.05% at fast, so the loads help at
slow and fast but leave typical just inside the limit. A loop bench run at
each corner with the loaded deck must confirm the row.

The agreement against the 11-cycle transistor run near lock is still poor
(79.5% at typical, 81.6% at fast and 883% at slow). That run's step is only about 9 ps, and
its oscillator drifts 2.8 ps a cycle before the first correction against
the model's 1.1 ps, because the transistor DCO starts about 0.5 MHz below
the frequency that the tuning run measured at the preset codes. No row
reads that figure.

Not taken into the design
-------------------------

The sweep cost 12.7 CPU minutes at slow in the model bench, and the loop
bench ran its own copy at each corner, about 10 to 13 CPU minutes more. With
both in, and with the 128-unit acquisition bank that came at the same time,
CI would have run past its 45 minutes, and the model bench at typical and
fast ran past its 30-minute time-out on a loaded machine. The model bench
at slow with the sweep line and the 128-unit bank put the drift ramp at
24.8 ps against 20 ps, where the earlier line gave 4.2 ps, through a static
shift of 19.5 ps when the period estimate changed (model bench at slow, one
run). The model therefore keeps its line from the tdc bench's line run. A
cheaper sweep, shared by the two benches, is the next step for this row.
