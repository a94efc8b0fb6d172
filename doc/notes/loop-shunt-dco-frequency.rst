Loop DCO off frequency from the operating-point shunt
=====================================================

With the 128-unit acquisition bank, the transistor run of the loop bench at
typical ran its DCO at about 3082 MHz from the first cycle, while the tuning
deck had measured 3100.2 MHz at the same codes (PVT 68, acquisition 65,
tracking 29). The phase error grew 53 ps a cycle before the logic acted, and
the run's correction read 294.7 ps against 0.46 ps with 32 units. The
settling run, whose oscillator is behavioural, was not affected.

The bank controls in the loop matched the preset codes at 2 ns, and the
difference followed the deck option ``rshunt``. The tuning deck cut to 5 ns
gave 3098.9 MHz over 1.5 to 5 ns, 3082.9 MHz with ``rshunt=1e9`` added, and
3098.7 MHz with ``rshunt=1e12``. The whole loop deck with ``rshunt=1e12``
gave 3098.6 MHz over the same window and found its operating point (hand
runs of the loop bench's decks at typical, schematic). With 32 units the same
shunt had left the slow transistor run within 0.7 MHz of its tuning (loop
bench at slow, before this change).

The loop decks now use ``rshunt=1e12``, which still gives the floating TSPC
nodes a DC path.

At fast the cause is not settled. Over 1.5 to 5 ns the tuning deck gave
3094.7 MHz alone, 3074.6 MHz with 1 pS of shunt and 3093.9 MHz with 1 fS,
but the whole loop deck gave 3075.3 MHz with 1 fS, after its operating
point had needed source stepping. The DC operating point of the tuning deck
was the same with and without the shunt, so the shunt acts in the
transient, and at fast a second difference between the loop deck and the
tuning deck remains. The open items list it.

With the acquisition well tied, the transistor deck at slow found no
operating point with 1 pS: gmin and source stepping failed, and so did the
transient op (timestep too small), in the CI check run and again by hand.
Hand runs of the same start-probe deck found one at slow with 0.1 nS, 1 nS
and no shunt, and at typical and fast with 0.1 nS, so the transistor decks
now use 0.1 nS. The behavioural settling deck keeps 1 pS. How far 0.1 nS
pulls the transistor run's DCO from its tuning has not been measured.
