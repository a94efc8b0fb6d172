Threshold search missed the slow line's flips
=============================================

The first model bench run at slow with the line carried in part stopped in the TDC threshold search
(``stage 0: no single flip in its search window``). The search bisects each stage's sampler copy within
70 ps of a guess 55 ps before the stage's start edge, which holds at typical and fast. At slow a scan of
the copies in 20 ps steps showed stages 0 to 20 flipping about 90 ps before the guess, outside the
window, and the copies of stages 31 and 33 reading high across two whole periods, but for one step at
stage 31.

A stage whose window holds no single flip is now scanned over two periods first, and its flip is searched
within one scan step of the end of the high run found there. A run of high reads shorter than half the
longest is skipped, because stage 15 to 20 copies read high for one or two scan steps in the middle of
the low phase. A stage whose copy never reads low for two steps running is held stuck with all those
after it.

The thresholds of stages 22 to 30, which the usual window finds, put the second rising edge of three
conversions two to three stages before where the line run itself shows it, and a fourth conversion
shows an edge at stage 23 that they do not explain. So on a line that sticks, the model carries the
stages only as far as every conversion of the line run agrees with the thresholds within one code,
which is 22 stages at slow. A line that does not stick (typical and fast) is carried whole, as before.
