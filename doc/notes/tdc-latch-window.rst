TDC arbiters kept their previous decision near a threshold
==========================================================

The first arbiter latch was a pair of weak keeper inverters written by a stack of the grant and ``en``,
and ``en`` closed about 400 ps after the start edge had left the last stage. In the tdc bench's arbiter
copies at typical every copy kept the decision of its previous conversion over the whole 16 ps search
bracket, so the bench stopped with no threshold. The grant of a close decision rose late and slowly, and
the stack could not overpower the keeper before ``en`` closed.

With a latch of four NAND gates the copies flipped, but the thresholds still moved with the previous
decision: stage 5 flipped at a lead of 5.5 ps after a conversion that read 1 and at 1.5 ps after one that
read 0, and stage 6 at 6.5 and 0.5 ps (copies of the typical line run, leads in 1 ps steps, schematic).
Near balance the mutex takes about 300 ps to resolve, because its NAND gates have little gain at the
metastable point of about 0.55 V. Its imbalance grew about sixfold in 100 ps there. A stage that has not
resolved when ``en`` closes keeps its old decision, and the copies gave every stage the window of the
last one.

Fix
---

``en`` now follows fref, so every stage's latch stays open until fref falls, and the copies close each
latch as late after its own start edge as the line does, at most 1 ns. Both lines fall only after fref
has fallen, the start line after the reset pulse and the stop line after the next ckv edge, so ``en``
still closes before any request falls. The same sweep then reads the same flip, at 3.5 ps, after either
previous decision at stages 5, 6 and 30.
