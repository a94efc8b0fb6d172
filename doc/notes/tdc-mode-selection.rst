TDC modes swapped in the first netlist
======================================

Hand decks of a six-stage copy of the TDC, one a mode, showed the first netlist's mode logic wrong: the
select was span and zero instead of span or zero, and the switch into the second launcher passed fref
when zero was low. With both mended the lead of the stop line over the start line at the mux outputs is
304 ps in the period conversion and 3.3 to 5.0 ps in the zero conversion at typical, slow and fast with
3.2 GHz ckv (hand decks, schematic).

The period conversion reads 8 ps short of the ckv period there, and the zero conversion 4 ps long, so
the period that the logic takes as their difference is about 12 ps short (9 ps with the stronger clock
buffers of the current netlist). The second launcher fires about 7 ps earlier after the edge that
follows a capture than the first launcher does on the capture edge. The cause is not found.
