TDC line run without an operating point at slow_cold
====================================================

At slow_cold the tdc bench stopped before its line run had started. ngspice gave up on dynamic and true
gmin stepping, source stepping and the transient op, and reported "timestep too small" at the initial
point (tdc bench at slow_cold, schematic, hand run). The same deck finds its operating point at the three
corners.

Cause
-----

With fref and ckv low at time zero, several TDC nodes have no DC path at all. Every launcher's ``qb``
sits between an off pmos and an off nmos until the next reset, and every arbiter's latch has two stacks
(``sm`` and ``rm``) whose devices are both off while ``en`` is low. Only the leakage of the off devices
defines these nodes, and with ss devices at -40 C that leakage is so small that the matrix is nearly
singular. The bench gave the latches and ``qb`` as nodesets, which gmin and source stepping drop. Even at
typical the operating point came out of source stepping with every latch at its metastable point
(0.58 V on both sides), and the first nanoseconds of the run then resolved them.

We tried the operating point of the line deck alone at slow_cold, by hand:

================================  ===========================================================
Deck options                      Result
================================  ===========================================================
nodesets (the bench as it was)    no operating point
nodesets, ``rshunt=1e9``          found, but ``qb`` at 1 mV, so both lines fire at time zero
nodesets, ``rshunt=1e12``         found, but ``qb`` at 0.38 V, the same fault
``.ic``, ``rshunt=1e12``          found by dynamic gmin stepping in 20 s, latches at a stored 0,
                                  ``qb`` at vdd and both lines low
================================  ===========================================================

Fix
---

Mended in the bench. The line deck and the arbiter copy decks now hold the latches (and, in the line
deck, every launcher's ``qb``) with ``.ic`` cards at the rest state and add a 1 pS shunt on every node,
as the loop decks do. A 1 pS shunt discharges a 3 fF node with a time constant of 3 us, against the 25 ns
of the line run. The copy decks take the same cards, although their own operating point was not tried
without them. The TDC netlist is unchanged. The three corners have not been run again on the changed
decks.
