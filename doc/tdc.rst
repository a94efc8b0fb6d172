Time-to-digital converter
=========================

The TDC measures the time from a rising fref edge to the ckv edges that follow it. It is a
64-stage vernier: fref starts an edge down a slow start line, ckv runs without a break down a faster
stop line, and at each stage a sampler records the level of the stop line at the moment the start edge
passes. Stage ``i`` therefore reads ckv at roughly ``t_fref + t0 + i * step``, where ``step`` is the
difference between a start stage and a stop stage. The 64 outputs are a snapshot of the ckv waveform
in which each rising ckv edge shows as a 0 to 1 step between neighbours, and the logic turns the
position of the first such step into the fraction of a cycle.

Lines
-----

Both lines are chains of single inverters. A start stage takes about 40 ps at typical and a stop stage
about 31 ps, which gives a step near 10 ps at typical and 7 ps at the fast corner. We use one inverter
a stage because an inverter with a fanout of one already takes 26 ps in this kit. Two-inverter stages
would have put stage 63 some 4.4 ns after fref at the slow corner, and the logic captures the outputs
about 5 ns after fref.

With single inverters the start edge falls at even stages and rises at odd ones. Even and odd stages
therefore have mirror-image samplers (``tdc_sample_even`` and ``tdc_sample_odd``), and each stage
samples the stop node one inverter further on, whose polarity suits its sampler. Odd samplers end with
an extra inverter so that every output reads ckv's true level.

Reset pulse and hold
--------------------

A sampler must hold its decision past the fall of fref until the next rising edge. We therefore do not
reset on fref's falling edge. Instead a NAND and a chain of five inverters turn each rising fref edge
into a low pulse on ``begin``, 160 ps long at typical and 110 ps at the fast corner, whose end is the
start edge, 210 ps after fref at typical. The pulse runs down the start line ahead of the start edge. While it passes a stage, that stage's sampler tracks the
stop line, and the start edge then cuts it off. The start inverters are skewed so that the reset edge
always travels a little faster than the start edge, and the pulse has grown to 430 ps by stage 63 at
typical.

Sampler
-------

Each sampler is a clocked inverter with its clock devices at the rails, followed by a keeper (an
inverter and a weak feedback inverter). The nmos clock device of an even stage is driven by that stage's
start node, which falls with the start edge, and its pmos clock device by the next start node. Odd
stages are the mirror image. A rising ckv edge that reaches the sampler in time pulls its internal node
through the side whose clock closes first, and the keeper regenerates whatever level the node holds
when both clocks are off. Like a sense amplifier it ends in a regenerative latch, which holds the
decision statically until the next reset pulse, but the decision itself is taken by rail-driven clock
devices rather than by input devices biased near mid-rail (see the note "TDC StrongARM arbiters
decided late and unevenly").

The sampler's clocked devices are never driven from the stop line directly. A small inverter in each
sampler takes the stop node, so the stop line sees the same gate load whether the sampler is tracking or
closed. Without it a stop edge that overtook tracking samplers ran up to 4 ps a stage late, and the
thresholds depended on where the ckv edges sat along the line.

Falling ckv edges are caught by the other side of each sampler, whose clock closes one start stage
later, so they show one start stage late in the snapshot (four codes at typical). The logic uses rising edges only, for the
fraction and for the period estimate.

Ports
-----

======================  =========  ==============================================================
Port                    Direction  Function
======================  =========  ==============================================================
``fref``                in         reference clock, the rising edge starts a conversion
``ckv``                 in         oscillator clock, full-swing CMOS, runs continuously
``q0`` ... ``q63``      out        ckv level at about ``t_fref + t0 + i * step``, full-swing CMOS
``vdd``, ``vss``        supply     1.2 V supply and ground
======================  =========  ==============================================================

Every output drives a logic input, a load of about 3 fF. The outputs change only after the next
rising fref edge, when the reset pulse reaches their stage, and every output has settled by 3.4 ns
after fref at typical.

The block holds 986 MOSFETs: 130 on each line (a dummy stage at the end of each included), 10 in an
even sampler, 12 in an odd one, and 22 in the reset pulse and the ckv input.

Testbench
---------

``benches/tdc.py`` drives fref and ckv (3.2 GHz) from pulse sources with 40 ps edges behind kit
buffers and loads each output with 3 fF. One line run holds six conversions, 13 1/6 ckv periods apart,
so that the ckv edges meet fref at six phases. Each conversion is read just before the next fref, after
its own fref has fallen, and the last one at 5 ns, the logic's capture instant.

The threshold of a stage is the fref-to-ckv-edge delay at which its output flips. The bench finds all
64 at once by bisection on copies of the samplers. Each copy is driven by its stage's clock and stop
waveforms from the conversion whose stop edge came closest to that stage's flip, and each run moves
every copy's stop waveform by its own amount. A copy starts 20 ps after its stage begins to track, so
it sees the same history as in the line. The code widths are the differences of adjacent thresholds.
The bench prints the widest code over the longest run of codes that are all positive and under 20 ps
(``step_ps``) and the span of that run (``range_ps``). Each whole conversion is then decoded against
the thresholds and counts as correct when every rising ckv edge in range shows within one code of where
the thresholds put it and every output is within 10% of a rail.

The start line runs a few picoseconds faster or slower with the ckv phase, because the clock devices'
gate load depends a little on the data. A copy moved away from its own conversion's timing therefore
carries an error that grows with the move. With six conversions the move is at most 26 ps, and the
measured codes show a saw-tooth of about 4 ps that resets where the bench changes from one conversion
to the next. The widest code printed is inflated by that error, and a phase sweep of the whole line
would settle it but costs several hours a corner.

Results
-------

Schematic, from the signoff command bench ``tdc`` (``signoff sim signoff/ragvane.toml tdc --corner
NAME``). A dash means the run gave no value.

==================  =======  ======  ======  ==========================================
Figure              typical  slow    fast    Notes
==================  =======  ======  ======  ==========================================
step_ps             19.1     --      8.98    widest code over the range
range_ps            644      --      400     span of codes under 20 ps
mean_step_ps        10.2     --      6.83
narrowest_code_ps   0.62     --      -1.0    a saw-tooth dip of the measurement
offset_ps           -9.7     --      -0.9    threshold of stage 0 (``t0``)
resolve_ns          3.33     --      2.38    last output settled after fref
power_mw            4.82     --      5.44    100 MHz reference, ckv at 3.2 GHz
conversions_ok      6 of 6   --      5 of 6
cpu_minutes         4.7      --      4.3     CPU time of the bench, one thread
==================  =======  ======  ======  ==========================================

The slow run stopped with an error because ckv no longer reaches the end of the stop line (see below),
so the bench finds no stop edge to follow.

Known problems
--------------

At the slow corner the stop line does not carry ckv to its end. In the slow run ckv enters ``stop0``
with a 52% duty cycle, and the error grows by about 4% a stage: the high time is 164 ps at ``stop0``,
171 to 176 ps at stage 16, 189 to 204 ps at stage 32 and up to 528 ps at stage 40, and the low pulses
vanish between stages 44 and 48. A stop stage takes about 42 ps at the slow corner, so a half period of 156 ps is not long enough for
a node to settle before the next edge, and a short pulse comes out shorter. A stop pmos 1.5 to 2 times
the nmos did not change this. With the bench's ckv trimmed to give a 49% duty cycle at ``stop0`` the
clock reaches stage 64, but from stage 40 on a low pulse is still lost now and then. The line needs
faster stop stages at the slow corner, because holding the input duty cycle within a picosecond would
tie the TDC to the buffer and would still not be enough.

The even and odd samplers catch rising ckv edges on opposite sides, and the balance between them moves
with the corner. The odd sampler's pmos is widened so that the codes alternate by about 2 ps at
typical, but a phase sweep of a 16-stage version of the line at the slow corner showed codes alternating between
about -20 ps and 48 ps in its first 12 stages, a drift of the pmos strength near mid-rail, which is
2.7 times weaker than the nmos at the slow corner against 1.4 times at typical.

The block is over its budget in three ways: 986 MOSFETs against about 900, 4.8 mW at typical and 5.4 mW at
the fast corner against about 3 mW (the stop line toggles at 3.2 GHz through 65 inverters and 64
sampler inputs), and a bench that takes 4.7 to 5.1 CPU minutes at typical against 3.

The samplers also do not forget their previous decision, a fault that was found on a later netlist with
the same samplers (see the attempts below). A sampler is never set to a fixed state. It only tracks the
stop line while the reset pulse passes its stage, and its node ``s`` takes about 60 ps at typical to
swing between the rails through the clocked inverter's two-device stack. When the side that can record
the new level has been open for less than that before a ckv edge, the stage keeps its old decision or is
left near mid-rail. Within two to five codes of an edge the result therefore depends on the previous
conversion. In the bench's six conversions the rising edge moves about six codes down the line from one
conversion to the next, so the stages ahead of an edge held 0 before as well, which hides the fault. Two
conversions at the same phase in a row, as in a locked loop, can hold a bubble in place two codes ahead
of the edge (hand decks at typical, schematic). The logic's three-tap vote removes a single bubble but
cannot move an edge that shows two codes late.

Attempts at whole conversions
-----------------------------

Every figure below is schematic, from ``signoff sim signoff/ragvane.toml tdc --corner NAME`` unless it
says hand deck. The netlist in this tree is attempt 1.

**Attempt 1** is the line described above (results in the table): six of six conversions right at
typical and five of six at fast, with a narrowest code of -1.0 ps at fast, and no figures at slow because
the stop line loses ckv past stage 44.

**Attempt 2** widened the stop inverters to 3.0/4.5 um and the last pmos of the ckv taper to 2.3 um,
which held the stop line's high time between 155 and 159 ps from ``stop0`` to ``stop64`` at every
corner, made the odd start edges faster so that the reset pulse stays under a ckv period, and gave the
bench a warm-up conversion and thresholds corrected for the start line's speed at each ckv phase. It
gave a widest code of 10.8 ps over 556 ps at typical and 11.2 ps over 373 ps at fast, and a code width
near the lock point within 5% of the mean (lock gain 1.02 and 1.05). But the first conversion read
after the warm-up was wrong at every corner, which is how the sampler history above was found, and the
bench stopped at slow in the threshold search of that conversion. The stop line drew 9.2 mW at typical
and 10.5 mW at fast. The loop bench at fast with this netlist (settling run of 25 cycles, hand run of
``signoff sim signoff/ragvane.toml loop --corner fast`` on a merged tree) did not lock: the wander over
the last ten cycles was 195 ps and the logic's PHE jumped by whole cycles, while the same tree with
attempt 1's netlist locked with 7.2 ps. The cause of that loss of lock was not found, so attempt 2 was
not adopted.

**Attempt 3** started from attempt 2 and tried five sampler changes, none of which made every
conversion right: the even keeper loop on its own node (five of six at typical, 12.4 ps over 558 ps,
worse at slow and fast in hand decks), a reset pulse two inverters longer (bubbles at slow), a
two-device preset of ``s`` at the start of tracking (the result still depended on the previous
conversion), and two sizes of an equalizer between ``s`` and the keeper's other node, which the clocked
inverter overpowered because both act in the same window. A sampler whose state is erased before
either clock device opens, for example a sense amplifier with a symmetric reset that sees the stop line
only after the reset, is the next step. Its bench needs conversions whose previous snapshot is the
inverse of their own.
