TDC launchers with unequal loads
================================

The normal conversion's zero rests on the reference launcher and the first ckv launcher having the same
clock-to-output delay. In the first netlist the reference launcher drove the start mux and two dummy mux
inputs, all selected, while the first ckv launcher drove one selected input, one idle input and the
switch into the second launcher. The reference path was 3.2 ps slower to its output and 4.2 ps slower
through the mux (hand deck at typical, schematic), because a selected mux input carries the Miller
charge of a switching output.

Fix
---

Each launcher output now sees one selected mux input, one idle mux input and one switch into a
flip-flop input: a dummy mux whose select follows the mode, and a dummy switch into an inverter sized as
the flip-flop's input. The clock-to-output and mux delays of the two paths then agree within 1.1 and
2 ps, with the reference path the faster (same hand deck). The input buffers still differ by about
7 ps between fref and ckv, which is not traced.
