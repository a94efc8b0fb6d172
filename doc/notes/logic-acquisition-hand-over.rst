Hand-over to tracking with 1.6 MHz acquisition units
====================================================

With the acquisition bank widened to 128 units of 1.6 MHz, the preset cases
of the logic bench fell out of their 35-cycle bound (preset31 locked from
cycle 81, preset32 from cycle 58). In the 8 cycles of a preset acquisition
the proportional term pulls the phase in by holding the bank one unit off,
and the old hand-over froze the bank there. One unit is now about 27
tracking LSB, past the carry limit of 16, so tracking gear 1 ran into the end
of its bank before the carry came, and gear 2 took tens of cycles to clear
the rest. With 0.5 MHz units the same unit was 8 LSB and tracking took it in
at once.

Lengthening gear 1 alone did not help (16 and 20 cycles both failed some
preset cases). At the hand-over to tracking the acquisition bank now keeps
its integrator's level, rounded, without the proportional term, and the
tracking integrator starts from the rounding residue in tracking LSB, so
tracking gear 1 takes over the proportional action. A preset start stays
14 cycles in gear 1 rather than 10. The preset cases then lock from cycle 31
and every other case of the logic bench passes as before.
