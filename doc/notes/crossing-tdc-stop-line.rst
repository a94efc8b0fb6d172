TDC stop line at the slow crossings
===================================

At slow_cold and slow_bcs the tdc bench stops with an error: the ckv edge that enters the stop line at
1.33 ns is lost before stage 56 (slow_cold) and stage 49 (slow_bcs), so the bench finds no stop edge to
follow and prints no figure.

This is the fault that the TDC description gives for the slow corner, where the edge is lost past stage
44. A stop stage with slow devices is too slow for a half period of 156 ps, so the duty error of ckv grows
along the line until the low pulses vanish. The bench's recorded line run shows it at both crossings.
At slow_cold the high time at the even stop nodes is 167 ps at stage 0, 190 ps at stage 32 and 400 ps at
stage 48, and at slow_bcs 163, 192 and 840 ps. The cold crossing gets further down the line than the hot
ones, but not to its end.

Not mended. The line needs faster stop stages with slow devices, as at the slow corner, and the
crossings are listed in signoff/pending.
