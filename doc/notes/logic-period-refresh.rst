Period estimate toggling in lock
================================

The first refresh of the period estimate in tracking moved the estimate one
step towards the rounded mean of every 64 fresh readings. In lock at 8 ps
and 3.1 GHz the estimate then toggled between 40 and 41, each change moved
the lock point, and ``cold31`` stayed within one step of the lock boundary
only from cycle 769 instead of 510. The ``drift`` case failed outright.

In lock the first rising edge sits on a stage boundary by design and reads
one of two stages, while the second edge, about 40.3 steps later, always
reads the same stage. The readings are then 40 and 41 in equal numbers, and
their mean of 40.5 rounds either way on a single reading.

The estimate now moves only when the sum of 64 readings is at least 64 times
the estimate plus one, or at most 64 times the estimate minus one, so the
half-step bias of lock cannot move it. A real step change still does: with
the TDC step raised from 8 to 8.94 ps in lock the estimate moves from 40 to
37, against a true 36.
