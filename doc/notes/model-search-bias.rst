Drift ramp ran out of acquisition range in the warming direction
================================================================

The first drift ramp at typical, with today's bank sizes and the first
loop's drift numbers, locked at -40 C and 5% low supply and restarted the
search 18 times on the way to 125 C.
The acquisition bank reached code 32 after a few MHz of drift, well before
its nominal 8 MHz from mid. The PVT search ends at the highest code that is
not too fast, so the acquisition bank starts above mid by up to one PVT step
(4 to 7.4 MHz), and warming lowers the frequency, so the loop needs more
acquisition code in exactly the direction that the search has already used.
Ramps at a tenth of the drift failed the same way, and at 4% of it they held.

This is not mended here, because no bank size within today's logic ports
covers the drift (see the sizing in the loop model's documentation). The
sizing of the wider acquisition bank counts a whole PVT step of the range as
used by the search on one side.
