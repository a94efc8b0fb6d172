TDC holds its snapshot near the lock point in the phase bench
=============================================================

The phase bench at slow (``signoff sim signoff/ragvane.toml phase --corner slow,fast --samples 0``,
schematic) gave first edge 8, with nearly the same 64 bits, for every fine-run position from 185 to 211 ps
after a rising ckv edge. That is about two codes of fref movement that the logic never sees. The split between the last
positive and the first negative phase error therefore rests on two positions 16.6 ps apart, so the slow
static error is only known to within about 8 ps either way. At typical the nominal run gave first edges 16
and 14 at 179 and 186 ps, so code 15 never showed, and earlier runs with another fref spacing gave up to
4 ps more static error.

The cause is the sampler history of the TDC (see the note "TDC samplers remember their previous decision").
The fine run takes its positions alternately from either side of the crossing, as a loop that dithers
across the lock point does, so every conversion follows one a code or two away, which is exactly where a
sampler keeps its old decision. At slow the stop line also loses the ckv edge past about stage 40 in these
snapshots, so the two-edge readings are 18 to 22 steps and the logic's period estimate is 20 steps against
about 23 from the spacing of the first edges.

Not mended. The bench prints ``crossing_gap_ps``, the distance between the two positions about the split,
so a held snapshot shows up as a wide gap. The sampler and the stop line at slow are the TDC's open items.
