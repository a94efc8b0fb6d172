Lock point offset, second attempt at the static phase error
===========================================================

With nominal devices the phase bench put fref 21.5 ps late at typical, 16.1 ps
at slow and 16.4 ps at fast (schematic). At typical, with a period estimate of
32 steps of 10.08 ps, that splits into three parts. The lock point sits half a
step past half a cycle for an even estimate (5.0 ps), the first-edge code
rounds the edge's delay up by another half step (5.0 ps), and the TDC itself
adds 11.3 ps, of which 4.9 ps is ckv reaching the stop line after the start
edge reaches the start line and the rest codes that run short of the
estimate's step. At fast (47 steps, odd) there is no rounding part, 3.4 ps
from the first edge and 13.0 ps from the TDC. Slow could not size anything,
because its estimate reads 20 steps against about 23 and held snapshots hide
codes near the lock point.

We tried a phase detector that takes the lock code as
``(P (128 - LOCK_OFFSET) - 128) / 256`` with a fixed offset of 9/256 cycle
(11.3 ps at 3.1 GHz, the same for every part), together with a phase bench
whose fine run reaches two 5 ps steps past either end of the sweep's bracket.
It met the static phase row: nominal -9.4, -23.0 and 2.3 ps at typical, slow
and fast, and ten mismatch samples at typical with a mean of -5.8 ps and a
sigma of 5.1 ps, so -21.2 to 9.5 ps (phase bench, schematic).

It was not kept, because it made the loop worse. In the loop bench at typical
the logic's PHE held +11/256 cycle over the last ten cycles of the settling
run while the phase crept 0.46 ps a cycle, 1.55 TDC steps from the lock point
against 0.55 before (loop bench, typical, schematic). The logic bench's drift
case locked from cycle 52 instead of by cycle 35, because on its 40-step grid
the new boundary gives PHE +3 and -4 rather than +3 and -3. The largest supply
step held within 20 ps fell from 5.1 to 4.2 mV in the model at typical, and
the slow static figure moved by up to 30 ps between runs with other fine-run
spacings, which leaves no margin at -23 ps. The offset has to wait until the
TDC's held snapshots and the held PHE in lock are mended, since both decide
where the loop really settles.
