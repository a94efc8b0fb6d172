Count sample wrong at the wrap in the slow settling run
=======================================================

A 35-cycle settling run at slow (``signoff sim signoff/ragvane.toml loop --corner slow``, oscillator and
counter behavioural, the rest schematic) locked by cycle 26 and then lost 21 ps of wander in its last
ten cycles. At cycle 30 the count wrapped from 31 to 0, and the early count sample ``r`` read 16: the
four low bits had reached 0 but bit 4 was still 1. The logic took ``r`` (its TDC fraction put fref 0.59
of a cycle before the next rising edge), so its PHE read 16 cycles off for one sample and the filter
kicked the oscillator by about 2 MHz.

The cause is the margin between the counter and the falling-edge count flops of the retimer at slow.
The counter's outputs change 128 ps after a rising ckv edge (the behavioural counter is fitted to the
slowest bit's settling time and drives every bit through a 50 ps bridge edge), and the flops sample on
the following falling edge, a gate delay after it, about 48 ps later. The clock-path run gives a margin
of 31 ps at slow, and the flop's setup time takes most of it. The bench's own count check compares the
sample that the waveform's exact fraction selects, which was ``f`` in that cycle, so it reported no
count error.

Mended in the logic: the phase detector passes on only the fraction of a lone sample that jumps by whole
cycles from a PHE near zero (see the logic description, Count glitches), and the logic bench cases
count_glitch and count_glitch32 cover it. The thin margin itself remains at slow. A faster counter or a
later strobe for the count flops would remove it, and the phase bench (row phase_wrap) is the place to
measure it on transistors.
