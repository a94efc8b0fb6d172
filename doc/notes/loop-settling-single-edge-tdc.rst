Settling run over its time-out on the single-edge TDC
=====================================================

With the 56-stage single-edge TDC in the design, the loop bench's settling run at typical had not finished
after its 40-minute time-out (loop bench at typical, run by hand on one thread with two other benches on the
machine). The same deck on the 64-stage line TDC took 17.8 CPU minutes at typical in the previous landing's CI
check run.

Cause
-----

The settling run keeps the TDC on transistors for all 35 reference cycles, 357 ns with a 12.9 ps maximum step,
and a time point costs in proportion to the PSP devices that it evaluates. The single-edge TDC has 2157
transistors (56 arbiters with their latches, the two lines, the launchers and the mode multiplexers) against
about 990 in the line TDC, so every time point costs about 2.2 times as much. The behavioural oscillator's ckv
edges set most of the time points in both cases, and the TDC is idle between conversions, but ngspice
evaluates every device at every point.

Before that, the settling probe stopped on a singular matrix: gmin and source stepping drop nodesets, and the
56 decision latches came out at their metastable point. The loop decks now hold the latches with ``.ic`` at a
stored 0, and the probe and the settling run reach their operating point (see the loop description).

Fix
---

Not fixed yet. The rows that read the settling run (lock_corners, lock_start, settled, model_agreement) and
the transistor run behind it stay open in ``signoff/pending``. Ways to bring the run back under 40 minutes
are fewer stages where the range still holds at fast (the period conversion needs about 41 stages there),
an arbiter with fewer devices, and fewer cycles from a start nearer lock. None has been tried.
