TDC samplers remember their previous decision
=============================================

With a stop line that carried ckv to stage 64 at every corner (attempt 2 in the TDC description), the
first conversion read after a warm-up conversion was wrong at typical, slow and fast, while the other
five were right.

The cause is in the samplers, which this tree's netlist shares. A sampler only tracks the stop line while
the reset pulse passes its stage and is never set to a fixed state, and its node ``s`` needs about 60 ps
at typical to swing through the clocked inverter. A ckv edge that arrives late in tracking leaves the
stage at its old decision or near mid-rail, so the result within a few codes of an edge depends on the
previous conversion. The bench's conversions move the edge about six codes each time, which hides it.

Not mended yet. Five sampler changes were tried (listed in the TDC description) and none removed the
dependence. The next step is a sampler whose state is erased before either clock device opens, with a
bench conversion whose previous snapshot is the inverse of its own.
