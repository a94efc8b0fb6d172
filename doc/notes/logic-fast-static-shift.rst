Static shift at the fast corner
===============================

The logic bench case ``supply_step_fast`` locks at 6.1 ps steps and then
raises the TDC step by 12%, as a supply falling from 1.26 to 1.14 V does. In
lock the first rising edge sits near half a period, about 26 stages in, so
the second one (53 stages later) never reaches the last stage, and the
period estimate could not be refreshed. It stayed at 53 against a true 46,
and the lock point moved 26.8 ps, nearly all of the 30 ps static-phase
bound.

The falling edge after the first rising one still fits. The normaliser now
learns a duty-cycle correction from snapshots that hold both edges before
tracking, and in tracking, wherever a whole window of 64 snapshots brought
no two-edge reading, it moves the estimate from twice the high time plus
that correction, with a margin of a step and a half. In the same case the
estimate now goes from 51 to 45 (true 46) and the static shift is 0.1 ps.
At 8 and 11.5 ps steps two rising edges fit in lock, so this path never acts
there.
