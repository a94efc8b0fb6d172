Acquisition bank of 2 MHz units, second attempt
===============================================

The first attempt's trial had shown that 128 acquisition units of about
2 MHz hold the drift ramp, and that the preset start then locked too late.
We took that trial's unit (5.4 um by 0.32 um, fixed tank capacitor 0.64 pF,
nominal step 2 MHz in the logic and the model) and worked on the preset
start in the logic bench, where three failures came up.

The preset start first. We added a preset tracking code, so that the preset
leaves only half a tracking LSB of frequency error instead of up to half an
acquisition unit. That alone brought preset31 to cycle 49 and preset32 to
cycle 39, against the bound of 35. The traces showed why. The short
acquisition integrates the 60 ps phase step of the start, and after the
hand-over the loop sits one or two tracking LSB off frequency, so the phase
creeps between 7 and 8.5 ps against the 8 ps bound for tens of cycles while
gear 2's integrator takes the rest out at a few hundredths of an LSB a
cycle. Putting the acquisition gear's rounding on the tracking bank as well
made it worse (cycles 63 and 48), and we took that back out. What mended it
was to stop the integrator for the preset acquisition, which then only
pulls the phase, while the preset codes hold the frequency. Every preset
case of the logic bench (preset31, preset32, preset_slow, count_glitch,
count_glitch32, drift) now locks from cycle 31.

The calibration-failure limit was then set to half the new span, 128 MHz,
and the bad_target case (mid code at 3.45 GHz) was no longer flagged. Its
search stopped at PVT code 0, 127 MHz above the target, just inside the
limit, while the bank at its end reached only 101 MHz of that, because the
unit shrinks toward the slow end of the band. The limit is now 102 MHz, as
it was for the first attempt.

The dco bench measured 39 tracking LSB per acquisition unit at typical
(2.07 MHz against 53 kHz), more than twice the carry limit of 16 LSB. A
carry would then land past the opposite limit and carry straight back, so
we raised the limit to 24 LSB before running the model. No run has shown
that chatter, because none ran with 2 MHz units and a limit of 16.

This is the second attempt at the drift and drift_restarts rows (the first
was the 128 units of 1.55 MHz). The dco bench then ran at the three corners
(schematic). It held dco_low, dco_high and pvt_overlap with a unit of 2.070,
1.996 and 2.255 MHz, which is 38.9, 37.2 and 37.1 tracking LSB, and a supply
pushing of -96, -122 and -82 MHz/V at typical, slow and fast. The swing at
slow fell to 0.788 V at PVT code 0 with both fine banks large (2.68 GHz),
12 mV under its 0.8 V bound. The 5.4 um varactors drift more than the 4 um
ones, so the span from cold and low supply to hot and high supply grew to
114.6, 106.1 and 113.9 MHz.

The model bench (model with its parameters from the schematic, one run at
each corner) met drift at 17.4, 4.2 and 10.6 ps with no restart, against
164, 162 and 162 ps and 14, 18 and 11 restarts with 32 units. The bank ran
from code 64 or 65 to at most 118, so about 10 units are left. At typical
the peak is a lock-point jump when the period estimate changes, and no
longer a hand-off between banks. The other model rows hold their limits,
but relock got slower (1.19 us at typical and 1.12 us at fast, against 0.97
and 0.79 us), because a gap's pull-in can carry the acquisition bank one
2 MHz unit the wrong way and the loop then waits on the tracking bank's top
end for about 35 cycles until it carries back. The peaking at fast went
from 0.34 to 0.63 dB and the jitter estimate at fast from 0.91 to 1.14 ps,
which we have not traced.

The loop bench at typical (schematic, oscillator and counter behavioural in
the settling run, 49.1 CPU minutes) met lock_typical with 2.95 ps of wander
from a start of 75.8 ps, and settled 0.545 steps from the lock point, with
no count error and 15.18 mW. The 32-unit bank gave 1.96 ps, 76.2 ps and
0.55 steps. The transistor run did not follow. Its phase error grew by
about 53 ps a cycle over all 11 cycles (162 to 724 ps), so the DCO ran some
16 MHz off the 3100.17 MHz that the preset codes (PVT 68, acquisition 65,
tracking 29) gave alone, and correction_ps read 294.7 ps against 0.46 ps
with 32 units. The rise is there from cycle 1, before the logic's first PHE, and after
the realignment at cycle 6 the PHE rose steadily.
The agreement against the settling run went from 29.9% to 56.1%. That run's
oscillator is behavioural, and it read 56.1% again after the fix below (CI
check run), so the worse agreement does not come from the transistor run's
offset and is not traced.

The offset was the loop decks' operating-point shunt (note on the shunt and
the DCO frequency). With 1 pS in place of 1 nS the transistor run at
typical kept within 2 ps a cycle of its start, as with 32 units. At fast
the transistor run still started 20 MHz low (3078.9 against 3098.5 MHz over
5 to 10 ns), which the shunt explains only in part (same note), so the
transistor run's correction at fast says little for now.
