Settling run over its time-out on the single-edge TDC
=====================================================

With the 56-stage single-edge TDC in the design, the loop bench's settling run at typical had not finished
after its 40-minute time-out (loop bench at typical, run by hand on one thread with two other benches on the
machine). The same deck on the 64-stage line TDC took 17.8 CPU minutes at typical in an earlier CI check run.

Cause
-----

The settling run keeps the TDC on transistors for all 35 reference cycles, 357 ns with a 12.9 ps maximum step,
and a time point costs in proportion to the PSP devices that it evaluates. With the NAND latch the TDC had 2528
devices of the settling deck's 2763 (expanded listing of the settling deck), so it set nearly all of the cost.
The behavioural oscillator's ckv edges set most of the time points, and the TDC is idle between conversions,
but ngspice evaluates every device at every point. The 35 cycles cannot be cut, because a preset start goes
through 8 cycles of acquisition and 14 of the first tracking gear before the final gear's ten judged cycles.

Attempts
--------

1. Step control, on the settling deck cut to 37.3 ns (three fref edges), typical, hand runs with five or six
   other runs on the machine. A 25th of a ckv cycle (12.9 ps) took 3303 points, 13972 iterations and 251 s of
   transient. A 16.1 ps step took 2912 points with 403 rejected and 273 s, a 32.3 ps step 2592 points with 887
   rejected and 277 s, and a 100 ps step 2586 points with 897 rejected and 285 s. vntol 1e-4 with abstol 1e-10
   took 265 s, and gear integration of second order took 375 to 407 s at 12.9 to 64.5 ps. None beat trap at a
   25th, so the step is kept.
2. Fewer devices in the arbiter. The decision latch became a keeper written through ``en`` (note "TDC
   transparent latch" for the step in between), which takes the TDC from 2528 to 2080 devices. The loop bench at
   typical then finished: the settling run took 34.0 CPU and 34.5 wall minutes, and the transistor run 30.7 and
   31.2, with other benches on the machine (``signoff sim signoff/ragvane.toml loop --corner typical``, hand
   run). It met lock_typical (wander 4.16 ps), lock_start (91.5 ps), lock_count (0), power (11.45 mW) and settled
   (0.60 TDC steps), and missed model_agreement (23.2%, transistor run 180%). Slow and fast were not run.

Fix
---

Not fixed. In the CI check run of this landing the settling run finished at typical 39.0 minutes into its
40-minute time-out and at slow after 35.3 minutes, once most other benches had ended, and at fast it had not
finished after 40 minutes. The loop rows stay open in ``signoff/pending`` until the run has margin. The next step
is fewer stages with a larger step (about 42 stages with a 20% larger step still cover a period with the
launcher's push-out at fast and keep the widest code under 20 ps at slow), which takes the TDC to about 1600
devices but changes the logic's tdc_q width, the model and every bench.
