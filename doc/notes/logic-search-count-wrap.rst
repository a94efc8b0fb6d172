PVT search count wrapped beyond 400 MHz
=======================================

The search took each bit's frequency error as one difference of PHE over
four reference cycles. PHE wraps at 16 cycles, so that difference read right
only within 400 MHz of the target. The oscillator's band reaches about
350 MHz below and 510 MHz above its mid code at typical, so a target just
outside the band lies 400 MHz or more from the mid code, where the first
decision is made. The first decision then read the wrapped sign, every later
bit followed it, and the search ended at or near the wrong end of the bank,
mostly with a wrapped residual under the flag's limit.

In the logic bench, with the DCO model carrying the oscillator's own band
(``tests/cases/pvt_maps.py``) scaled so that its bottom lay 1% or 4% above
3.1 GHz, or its top 1% or 4% below 3.2 GHz, the flag stayed low in all four
cases, and at slow in both and at fast at FCW 31. The search ended at code
127 (115 at 4%) for the 3.1 GHz target and at code 0 for the 3.2 GHz
target; at fast with FCW 32 it ended at code 0 too, but flagged. The
existing bad_target case had passed because its mid code lay 350 MHz from
the target.

The count now adds the four steps of PHE from one sample to the next. Each
step is unambiguous within 1.6 GHz of the target, and the sum of four does
not wrap. The band_out cases raise the flag at code 0 or 127 and never raise
lock, at the three corners' bands. The patch ``bug_search_wrapped.diff``
puts the wrap back and the cases fail again (``test_case_faults.py``).

The same cases 1% inside the band showed two faults that this change does
not touch, kept as listed misses: the fixed limit flags a target inside the
band's top that the loop locks to, and near either end the K_DCO estimate
is invalid or off by more than 10%.
