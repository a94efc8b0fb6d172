Search restarted with every bank in range
=========================================

The first loss handling called a bank at its end stop when the tracking word
sat at 0 or 64. In the logic bench a 4 MHz frequency step in lock
(``loss_in_range``) threw PHE to about 0.3 cycle, and gear 2's proportional
term alone (135.9 times 77/256, about 41 LSB) drove the tracking word into
its clamp. The loss that followed therefore restarted the search, although
the acquisition bank had 8 units left either way.

A clamped tracking word is a transient of the proportional term, not a
loop out of range. The end stop is now the acquisition bank at 0 or 32 with
the tracking integrator beyond the carry limit in the same direction, so that
the overflow cannot go on. The same step now gives four losses, each
realigned in tracking, and lock again from cycle 565. A 30 MHz step
(``loss_at_end``) still reaches the end stop and restarts the search.
