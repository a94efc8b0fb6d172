Relock with the launcher's lateness at slow
===========================================

Once the model's TDC carried the first launcher's lateness near a ckv edge,
the relock cases at slow with the reference back on a rising ckv edge, or
3 ps before one, and a 15 LSB frequency step either way before the gap
reached 20 ps only after 1.52 to 1.56 us, against the specification's
1.5 us (model bench, slow). With a clean launch the same cases take at most
1.09 us. These cases start from a preset, so the K_DCO estimate plays no
part.

The pull-in differs little with and without the table. What differs is where
the loop settles. At the lock point fref sits about half a period before
the edge, and there the launcher leaves 5 to 7 ps earlier than at the lead
where the tdc bench measures the thresholds. The loop therefore settles
about 7 ps off the lock boundary from which the phase error is taken, and
the overshoot of the pull-in, 35 to 40 ps, decays through 20 ps some 40
cycles later. The same offset raised the drift case's largest error to 18.9
and 19.3 ps at typical and slow.

No fix is made yet. The relock row at slow stands in the open items.
