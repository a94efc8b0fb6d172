Phase bench misses the on-edge position at slow_cold
====================================================

At slow_cold the phase bench's run about a ckv edge put its first position 14.0 ps before the rising ckv
edge at FCW 31 and 15.9 ps before it at FCW 32, where it should have been on the edge
(``edge_placement_fcwN_ps``, phase bench at slow_cold, schematic, hand run). The positions 2 and 5 ps
either side of the edge landed within 1.4 ps of their targets. The bench passed its own checks and read
no wrap error, but the wrap count at slow_cold has no position within 5 ps of an edge on its late side.

Cause
-----

The buffer starts late at slow_cold (see the note "ckv starts late at slow_cold"), and once its
periods are steady the ckv edges still move against the tank for another two nanoseconds. In the
edges run at FCW 31 the rising ckv edges lie 29.1 ps late against the tank at 3.83 ns, 7.1 ps at
4.78 ns, 0.7 ps at 6.06 ns and within 1.4 ps from then on. The bench places its positions from the
sweep's last ckv edge, when the buffer has settled, and its first measured fref edge falls at 4.77 ns,
after one unmeasured conversion at 2.03 ns.

Fix
---

Not fixed. The first measured fref edge of both clock-path runs must come after ckv has settled against
the tank. An earliest fref edge of about 5 ns at slow_cold would do this, or a second unmeasured
conversion. Either change moves every position of the runs at the three corners as well, so it needs
runs there.
