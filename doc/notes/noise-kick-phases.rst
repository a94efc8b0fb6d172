Kicks bunching at one phase of the cycle
========================================

The first kick schedule placed the kicks 1.4 ns apart plus golden-ratio
fractions of a guessed 312.5 ps period. At slow it served, but at typical
(3.13 GHz at PVT code 64) each step of the schedule advanced the phase by
almost exactly five cycles, and the 20 kicks on ``tank_p`` covered less than
half a cycle. The ISF fit refused them, with a gap of 6.0 rad.

A short run of the same deck now measures the period first. The kicks fall a
whole number of periods apart, at least 1.4 ns, plus golden-ratio fractions
of the measured period, so they cover the cycle at any frequency. The
period run costs about 10 CPU seconds.

The fit still refuses a set of kicks that leaves a gap wider than a sixth of
the cycle, so a schedule that goes wrong again stops the run instead of
giving a figure.
