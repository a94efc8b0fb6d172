Phase bench
===========

The phase bench places fref at known positions against ckv and lets the logic read them. From that we get
the two figures that only the whole measuring chain can show: where the loop would settle against ckv, and
whether the count and the fraction ever join a cycle off. The bench runs at FCW 31 (3.1 GHz) and FCW 32
(3.2 GHz).

A conversion of the 56-stage TDC on transistors is a 5 ns transient of about 2,700 devices, so a bench
that simulates every conversion costs over an hour a sample. We therefore split the chain in two. The clock
path (tank source, ckv buffer, counter, retimer and fref) is simulated at every position. The TDC is
measured once at the corner and sample by the tdc bench's own measurement, and each snapshot is then
computed from the delay that the clock path gives and the TDC's thresholds. The logic's decoder, period
estimate and phase detector read the computed snapshots with the simulated count samples, exactly as
they would read the transistor TDC.

Why the TDC can be computed
---------------------------

For a delay D from fref to the first rising ckv edge after it, stage k of the TDC reads 1 when its
threshold lies above D, so the snapshot is ``0...0 1...1`` with its first 1 where the thresholds pass D.
The single-edge TDC keeps no state from one conversion to the next. Every arbiter starts each conversion
from the same idle state, and the tdc bench measures each threshold twice, once after a conversion that
read 1 at that stage and once after one that read 0. The largest difference between the two sets is its
``history_ps`` figure, 0.0 ps at typical and fast and 0.5 ps at slow (tdc bench, schematic, one run a
corner). A snapshot computed from the thresholds is therefore the one the transistors would give, to within
that figure at every threshold, whatever conversions came before.

The thresholds are ``measure()`` of ``benches/tdc.py``, run inside this bench on the same corner and sample.
It gives three things:

================  ========================================================================
Item              Use here
================  ========================================================================
``thresholds``    the 56 thresholds in seconds of D, measured after a conversion that read 1
``zero_delay``    the D that a zero conversion reads, whatever the position of fref
``span_offset``   a span conversion reads one ckv period plus this offset
================  ========================================================================

A normal conversion reads D itself. A span conversion reads the ckv period that follows the first rising
edge after fref, plus ``span_offset``, and a zero conversion reads ``zero_delay``. For example, at typical
with the thresholds of the tdc bench, fref 93.5 ps before a ckv edge gives a first 1 at stage 10.

Two things are not simulated in this composition. The launcher's push-out when fref falls within its
aperture is not modelled, so at the positions next to a ckv edge the snapshot is that of a launcher that
fires on the first edge after fref. The join there takes the count sample whose edge lies at least a
quarter cycle from fref. The push-out can reach most of a period, and the bench does not show how the
join reads it. Also the tdc bench drives ckv through a kit buffer, while here ckv comes from the ckv buffer,
and a difference of slew at the TDC pins would shift every threshold by the same small amount. Both
benches take D at half the supply on the TDC's own pins.

Clock-path deck
---------------

The tank is an ideal differential sine at FCW times 100 MHz, 1.0 V differential peak at 0.7 V common
mode, as the loop bench starts it. It drives the ckv buffer, and ckv drives the counter, the retimer and
50 fF for the clock output. fref comes from a PWL source through ``sg13g2_buf_1`` from the kit's
standard-cell netlist. ckr, r and f each drive an ``sg13g2_inv_1`` as logic inputs.

The TDC itself is not in the deck, but its load on fref and ckv is. The bench copies the TDC's input
inverters on both pins, and the inverters that they drive, line by line from the tdc subcircuit of the
netlist under test into a small subcircuit ``tdc_pins``. A change to the TDC's input stage therefore
reaches this deck without an edit, and a missing device fails the bench. The second inverters carry
their own wire load only, because the launchers behind them hardly reach back to the pins.

Each conversion has its own fref pulse, high for 1.1 ns and then low for at least 1.5 ns, which leaves
room for ckr to fall before the next fref edge. The pulses are a whole number of ckv periods apart plus
the wanted position. The count samples r and f are read where ckr falls after each fref edge, as the
logic captures them, at half the supply. Bits read between 30 and 70% of the supply are counted in
``unsettled_bits``. Each run starts with one conversion that is not measured.

A position is the delay of fref after the last rising ckv edge, and D is the rest of that ckv period.
Both are taken at half the supply on the TDC's pins, fref at the kit buffer's output and ckv at the ckv
buffer's output, and every position is measured from the waveforms rather than taken from the source.

Each FCW has two runs of the same deck, which differ only in the fref source, so a mismatch sample
draws the same devices in both. The sweep places fref at 32 phases spread evenly through one ckv period,
at (k + 1/2) T / 32. The edge run then places fref on a rising ckv edge and 2 and 5 ps either side of
it, using the sweep's ckv edges and the fref buffer's delay. The two FCWs and the TDC measurement run
side by side.

Decoding
--------

The snapshots go to ``benches/phase_decode.sv``, which runs ``rtl/tdc_decode.sv``, ``rtl/tdc_normalise.sv``
and ``rtl/phase_detector.sv`` in Icarus, wired as in the logic's top level. The harness takes the FCW as a
plusarg.

The period estimate learns from a normal and a span conversion at each of the sweep's 32 phases, with a
zero conversion before every eighth phase. All three conversions at a phase take that phase's simulated
delay, ckv period, r and f. The normaliser uses a span only where the two normal conversions before it
place fref between a quarter and three quarters of the period and the one after it agrees. In the
learning file each span is therefore framed by the normal conversion at its own phase, twice before it
and once after, as a loop in lock at that phase would see it. Spans near a ckv edge are refused as in the
logic, so about half of the 32 are used. The harness repeats the file until the plain mean holds 16
readings, and then holds the estimate as in lock.

Every normal conversion is then decoded with that estimate and R_R's integer part at zero, so ``phe_raw``
is the lock point less the oscillator phase. The harness prints the first edge, the fraction, which count
sample the join took and the oscillator phase for each one.

Static phase error
------------------

The logic's phase error with whole cycles removed is positive where ckv lags, and the loop then moves the
ckv edges earlier, so fref's position grows. Where it is negative the position shrinks. The loop therefore
settles where the error turns from positive to negative as the position grows.

The bench first finds the two sweep positions about that crossing. Fine positions 1 ps apart between them
are not simulated: their D follows from the position and the ckv period, their snapshots from the
thresholds, and they take r and f from the nearest sweep position, which lies in the same half of the ckv
cycle. The sweep and fine positions together then give the split that leaves the fewest positions on the
wrong side. The last position before the split and the first after it bracket the crossing, and where
several splits tie the bracket runs over all of them. The loop can settle anywhere in the bracket, so the
bench reports the end that lies farther from half a period:

``static_error_fcwN_ps = worse bracket end - T / 2``

in ps, with T the ckv period. A positive error means fref settles late against the middle of the cycle.
Where the logic's first edge moves by more than one code between the two bracket ends the bench fails
rather than guess. ``static_error_ps`` is the FCW figure of larger magnitude, with its sign. The figure is
before any trim.

Wraps
-----

For each simulated position (the sweep and the edge run) the bench also works out the oscillator phase at
fref from the waveforms, as the count after the next rising ckv edge less the fraction of a cycle from fref
to that edge. The count is read off the counter just before each rising edge. ``wrap_errors`` counts the
positions, at both FCWs, where the logic's oscillator phase misses that by half a cycle or more, which
rounds to a whole cycle off. The fine positions borrow their count samples, so they are left out.

Failures
--------

The bench fails, and prints no figure, where any of these holds:

* a snapshot's D lies beyond the last threshold, so the logic would find no edge
* the TDC measurement fails, for example on a code that is not positive
* an fref edge has no single ckr pulse before the next one, or the runs hold another number of fref edges
  than were placed
* an fref edge lacks a rising ckv edge before it or two after it
* the harness cannot build, reads a garbled line, or learns no period
* the phase error never changes sign, or no single crossing leaves three quarters of the positions on
  their side
* the first edge skips a code across the crossing

Figures
-------

================================  ============================================================================
Figure                            Meaning
================================  ============================================================================
``static_error_ps``               worse of the two FCW figures, limit -30 to 30 ps
``static_error_fcwN_ps``          worse bracket end less half a period at FCW N
``crossing_below_fcwN_ps``        bracket end before the split
``crossing_above_fcwN_ps``        bracket end after the split
``misplaced_positions_fcwN``      positions on the wrong side of the split (0 for a clean step)
``period_steps_fcwN``             the logic's period estimate in whole TDC steps
``period_estimate_fcwN_steps``    the same with its fraction
``span_readings_fcwN``            span readings in the estimate's mean
``edge_placement_fcwN_ps``        largest distance of an edge position from its 0, 2 or 5 ps
``wrap_errors``                   limit 0
``positions``                     normal positions decoded, both FCWs
``simulated_positions``           of those, positions simulated in the clock path
``unsettled_bits``                r and f bits read between 30 and 70% of the supply
``tdc_zero_delay_ps``             the TDC measurement's zero delay
``tdc_span_offset_ps``            the TDC measurement's span offset
``fref_buffer_ps``                delay of the kit buffer on fref
``cpu_minutes``                   CPU time of the bench and its ngspice runs, the TDC measurement included
================================  ============================================================================

The run folder also holds ``thresholds.txt`` (one threshold a line, in seconds of D) and, for each FCW,
``positions{N}.csv`` with every decoded position and the learning and decode files.

Results
-------

From the CI check run of this landing (``.ci/run`` on a clean clone, 8 cores), schematic, nominal devices, with the
TDC's keeper latch.

==============================  ===============  ===============  ===============
Figure (FCW 31, FCW 32)         typical          slow             fast
==============================  ===============  ===============  ===============
static_error_fcwN_ps            -4.87, 1.48      -32.50, -23.24   6.14, 1.81
crossing_below_fcwN_ps          156.46, 156.78   128.77, 132.99   166.52, 157.13
crossing_above_fcwN_ps          157.42, 157.72   129.69, 133.95   167.47, 158.07
misplaced_positions_fcwN        1, 1             3, 0             1, 0
period_estimate_fcwN_steps      30, 29           22, 21           41, 40
span_readings_fcwN              16, 30           16, 30           30, 17
wrap_errors                     0                0                0
unsettled_bits                  0                0                0
tdc_zero_delay_ps               0.02             23.46            -2.53
tdc_span_offset_ps              -7.92            17.57            -8.98
cpu_minutes                     9.28             10.35            10.03
==============================  ===============  ===============  ===============

``static_error_ps`` is -4.87, -32.50 and 6.14 ps, so slow misses the -30 to 30 ps of static_phase_corners. All ten
mismatch samples at typical stopped in the TDC measurement, an arbiter copy finding no flip within 8 ps of the
line's lead (open item phase_copy_mismatch), so static_phase has no figure.

The clock-path runs took about 1.5 CPU minutes for each sweep and 0.2 for each edge run, and the TDC
measurement the rest. The full deck with the transistor TDC (16 phases, schematic, typical) had put the
crossing at 137.8 to 143.8 ps at FCW 31 with the NAND latch, about 13 to 20 ps earlier than here. The two have not been compared
conversion by conversion, so the cause of that gap (the ckv slew at the TDC pins, which differs between
the tdc bench and this deck, is one candidate) is open, and until it is found the composed figures should
not replace the full deck's.

