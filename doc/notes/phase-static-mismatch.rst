Static phase error too wide under mismatch
==========================================

Ten mismatch samples of the phase bench at typical (``signoff sim signoff/ragvane.toml phase --corner typical
--samples 10``, schematic) gave static errors from 0.9 to 25.5 ps, a mean of 18.3 ps and a sigma of 7.0 ps.
Mean plus three sigma is 39.4 ps, over the 30 ps of row static_phase. With nominal devices the same run gave
21.5 ps.

Most of the mean is in the design. The lock point sits half a step past half a cycle, and the TDC's own offset
and the codes just below half a cycle add about a step and a half at typical. The spread comes from the TDC
thresholds near the lock point. In sample 2 code 15 is about 18 ps wide in both runs, so the boundary the loop
settles on lies 17 ps before its nominal place, and in sample 1 the phase error jumps three codes between two
positions 7.4 ps apart. The sampler history (see the note "TDC holds its snapshot near the lock point in the
phase bench") widens the spread further, because a conversion near the boundary can keep the previous one's
decision.

Not mended. A lock point one step earlier would take about 10 ps off the mean at typical, but three sigma of
7 ps alone spends 21 ps of the limit, and the row is before trim. The thresholds near half a cycle need smaller mismatch (larger sampler and line
devices) and a sampler without memory, which belong to the TDC's open attempt.
