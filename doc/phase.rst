Phase bench
===========

The phase bench places fref at known positions against ckv and lets the logic read them. The TDC, retimer,
counter and ckv buffer are the project's transistor netlists, and the logic's own TDC decoder, period estimate
and phase detector decode what they give. From that we get the two figures that only the whole measuring chain
can show, where the loop would settle against ckv and whether the count and the fraction ever join a cycle off.

Circuit
-------

The tank is an ideal differential sine at 3.1 GHz (FCW 31), 1.0 V differential peak at 0.7 V common mode, as the
loop bench starts it. It drives the real buffer, and ckv from the buffer drives the counter, the retimer, the TDC
and 50 fF for the clock output, as in the loop. fref comes from a pulse source through ``sg13g2_buf_1`` from the
kit's standard-cell SPICE netlist (``libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`` under ``PDK_ROOT``).
Each TDC output carries 3 fF, and ckr, r and f each drive an ``sg13g2_inv_1`` as logic inputs.

We use 3.1 GHz because FCW 31 is the lower of the two targets and the one the loop bench runs. Its period is
longer than at 3.2 GHz, so the code near half a cycle lies further down the TDC line.

Positions
---------

A position is the delay of fref after the last rising ckv edge. Both are taken at half the supply, fref at the
TDC and retimer inputs (the kit buffer's output) and ckv at the buffer's output.

The bench runs two transients of the same deck, which differ only in the fref source, so a mismatch sample
draws the same devices in both. The sweep places 10 positions spread evenly through one ckv period. The fine run
then places positions about 5 ps apart across the two sweep positions where the phase error changes sign, taken
alternately from either end so that each conversion follows one on the other side of the lock point, as in a loop
that dithers across it. It ends with fref on a rising ckv edge and 2 and 5 ps either side of it. Every position is measured
from the waveforms rather than taken from the source, because ckv is still settling early in a run and the first
fine position can land a few picoseconds away from its target. Each run starts
with one conversion that is not measured, because the samplers start from the operating point's levels and the
first conversion can keep them near an edge.

To keep a run short, fref is high for 0.4 ns and comes about every five ckv periods. The retimer's ckr then falls
before the next fref edge, which the bench checks for every position. The TDC's next reset pulse enters the line
while its last stages are still deciding, so the bench does not read all 64 outputs at one instant. Each stage is
read 10 ps before the next reset pulse reaches its start node, which is the last moment it holds this
conversion's decision, and the bench fails if that comes less than 60 ps after the start edge passed the stage.
The start line's crossings are taken at stages 0, 16, 32, 48 and 63 and joined by straight lines. r and f are
read where ckr falls, as the logic captures them.

Decoding
--------

The snapshots and count samples go to ``benches/phase_decode.sv``, which runs ``rtl/tdc_decode.sv``,
``rtl/tdc_normalise.sv`` and ``rtl/phase_detector.sv`` in Icarus, wired as in the logic's top level, except
that the period estimate takes no high-time readings and takes two-edge readings only while it learns. The period
estimate learns from the sweep's snapshots from reset, repeated until its last refresh at 256 readings, as it
does before the search, and is then held as in lock. Every snapshot is then decoded with R_R's integer part at
zero, so ``phe_raw`` is the lock point less the oscillator phase, and the harness prints the first edge, the
fraction, which count sample the join took and the oscillator phase.

Static phase error
------------------

The logic's phase error with whole cycles removed is positive where ckv lags, and the loop then moves the ckv
edges earlier, so fref's position grows. Where it is negative the position shrinks. The loop therefore settles
where the error turns from positive to negative as the position grows. The bench takes that point from the fine
run as the split that leaves the fewest positions on the wrong side, midway between its two neighbours. It should
settle half a ckv period after a rising edge, so

``static_error_ps = settling position - T / 2``

in ps, with T the ckv period. A positive error means fref settles late against the middle of the cycle. The
figure is before any trim. It holds the lock point's offset from half a cycle (half a step for an even period
estimate), the TDC's offset and the widths of the codes near half a cycle. With the fine run's spacing of about
5 ps it is found to within 2.5 ps where the TDC shows every code, and otherwise to within half of
``crossing_gap_ps``.

Wraps
-----

For each position the bench also works out the oscillator phase at fref from the waveforms, as the count after
the next rising ckv edge less the fraction of a cycle from fref to that edge. The count is read off the counter
just before each rising edge. ``wrap_errors`` counts the positions, in both runs, where the logic's oscillator
phase misses that by half a cycle or more, which rounds to a whole cycle off.

Other figures
-------------

==========================  ================================================================================
Figure                      Meaning
==========================  ================================================================================
``settle_after_edge_ps``    settling position
``crossing_gap_ps``         distance between the two fine-run positions about the split
``misplaced_positions``     fine-run positions on the wrong side of the split (0 for a clean step)
``positions``               positions decoded in both runs
``edge_placement_ps``       largest distance of an edge position from its 0, 2 or 5 ps
``period_steps``            the logic's period estimate in TDC steps
``unsettled_bits``          TDC outputs and count bits read between 30 and 70% of the supply
``fref_buffer_ps``          delay of the kit buffer
``cpu_minutes``             CPU time of the bench and its ngspice runs
==========================  ================================================================================

Cost
----

Both runs use trap with a 20 ps maximum step. On the first typical sweep, with 16 positions, a 5 ps step put the
ckv edges 2.3 ps and fref 0.2 ps earlier and took 2.0 times as long. The static error itself was not compared
between the two steps. Python and Icarus take a few seconds of a run.

Results
-------

The figures below are from the schematic. Typical comes from the nominal run that
``signoff sim signoff/ragvane.toml phase --corner typical --samples 10`` makes beside its samples, and slow and
fast from ``signoff sim signoff/ragvane.toml phase --corner slow,fast --samples 0``.

=======================  =======  ======  ======  ===========================================================
Figure                   typical  slow    fast    Notes
=======================  =======  ======  ======  ===========================================================
static_error_ps          21.5     16.1    16.4    limit -30 to 30 ps (row static_phase_corners)
settle_after_edge_ps     182.8    177.3   177.7
crossing_gap_ps          7.5      16.6    4.0     at slow first edge 8 from 185 to 211 ps
wrap_errors              0        0       0       limit 0 (row phase_wrap)
positions                23       23      23
edge_placement_ps        1.2      0.4     1.2
period_steps             32       20      47      slow reads short, see below
unsettled_bits           0        0       0
fref_buffer_ps           71.5     94.7    55.2
cpu_minutes              1.82     1.33    2.22    slow and fast ran side by side
=======================  =======  ======  ======  ===========================================================

Under mismatch the ten samples at typical (same command, seeds 1 to 10) gave these static errors in ps:

======  =====  =====  =====  =====  =====  =====  =====  =====  =====
1       2      3      4      5      6      7      8      9      10
======  =====  =====  =====  =====  =====  =====  =====  =====  =====
20.9    0.9    19.1   20.6   24.1   16.1   14.8   25.5   23.4   17.6
======  =====  =====  =====  =====  =====  =====  =====  =====  =====

The mean is 18.3 ps and the sigma 7.0 ps, so mean plus three sigma is 39.4 ps and row static_phase is not met
(see the note "Static phase error too wide under mismatch"). A second attempt, a fixed lock offset in the phase detector, met the row but
settled the loop worse and was not kept (see the note "Lock point offset, second attempt at the static phase
error"). Every sample had 0 wrap errors over its 23
positions, and each took 1.7 to 2.3 CPU minutes, two at a time.

At slow the stop line loses the ckv edge past about stage 40, so the two-edge readings are short and the logic's
period estimate is 20 steps against about 23 from the spacing of the first edges. The TDC also kept nearly the
same snapshot over every fine position from 185 ps on (see the note "TDC holds its snapshot near the lock point in
the phase bench"), so the slow figure is known only to within about 8 ps either way. Neither produced a wrap
error.

The static error depends by several picoseconds on the order and spacing of the conversions, because the
samplers keep their previous decision near an edge. Earlier runs of the bench while it was built, with fref
every five or six ckv periods and other sweep and fine spacings, gave 25.5 and 21.2 ps at typical, 8.3 to
10.0 ps at fast and 15.5 and 21.0 ps at slow. The table gives the runs of the bench as it stands.
