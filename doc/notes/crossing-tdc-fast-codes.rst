TDC codes at the fast crossings
===============================

At fast_hot_low the tdc bench gives a widest code of 14.9 ps over 369 ps, so the step and range rows
hold, but the even and odd codes alternate at about 12.6 and 3.9 ps on average, stages 9 and 53 have
negative widths (-4.9 and -2.7 ps), and four of the six conversions are right. The samplers of even and
odd stages catch rising ckv edges on opposite sides, and their balance moves with the corner, as the TDC
description says under Known problems. At typical the codes alternate by about 2 ps.

At fast_wcs the codes are even (6 to 8.5 ps), but small dips recur every seven or eight stages, and two of
them are negative (-1.2 ps at stage 12 and -0.6 ps at stage 56). The range counts only adjacent codes that
are positive, so it ends at 313 ps against 330 ps although the line spans 437 ps. The fast corner shows
one such code (-1.0 ps), which the TDC description puts down to the bench's saw-tooth. We did not check
that cause at fast_wcs.

Not mended. Both crossings are listed in signoff/pending.
