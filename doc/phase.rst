Phase bench
===========

The phase bench places fref at known positions against ckv and lets the logic read them. The TDC, retimer,
counter and ckv buffer are the project's transistor netlists, and the logic's own TDC decoder, period estimate
and phase detector decode what they give. From that we get the two figures that only the whole measuring chain
can show, where the loop would settle against ckv and whether the count and the fraction ever join a cycle off.
The bench runs at FCW 31 (3.1 GHz) and FCW 32 (3.2 GHz).

Circuit
-------

The tank is an ideal differential sine at FCW times 100 MHz, 1.0 V differential peak at 0.7 V common mode, as
the loop bench starts it. It drives the real buffer, and ckv from the buffer drives the counter, the retimer, the
56-stage TDC and 50 fF for the clock output, as in the loop. fref and the TDC's mode pins ``span`` and ``zero``
come from PWL sources through ``sg13g2_buf_1`` from the kit's standard-cell SPICE netlist. Each TDC output carries
3 fF, and ckr, r and f each drive an ``sg13g2_inv_1`` as logic inputs. The arbiters' latches and the launchers'
dynamic nodes get nodesets, because no source defines them at time zero.

Conversions
-----------

Each conversion has its own fref pulse. The arbiters' latches close as fref falls, so fref stays high until the
last stage has decided, and the bench fails if either line's edge at stage 55 comes less than 100 ps before fref
falls. The high time is 3.25 ns at typical, 4.6 ns at slow and 2.7 ns at fast, and fref is then low for at least
1.6 ns. At typical a span conversion's start edge reached stage 55 up to 2.9 ns after fref, and ckr fell 0.8 to
1.11 ns after fref did. The pulses are a whole number of ckv periods apart plus the wanted position, so a conversion
takes 15 ckv periods at typical.

The logic sets ``span`` and ``zero`` on the falling edge of ckr. The bench changes them 250 ps before the fref edge
of the conversion they belong to, while fref is low and after the last capture, and checks that each pin is at its
level both at the fref edge and at the capture.

The snapshot, r and f are read where ckr falls after each fref edge, as the logic captures them, and every bit is
taken at half the supply. Bits read between 30 and 70% of the supply are counted in ``unsettled_bits``. Each run
starts with one normal conversion that is not measured.

Positions
---------

A position is the delay of fref after the last rising ckv edge. Both are taken at half the supply, fref at the
TDC and retimer inputs (the kit buffer's output) and ckv at the buffer's output. Every position is measured from
the waveforms rather than taken from the source.

Each FCW runs two transients of the same deck, which differ only in the fref and mode sources, so a mismatch
sample draws the same devices in both. The two FCWs run side by side.

The sweep places 32 phases spread evenly through one ckv period, at (k + 1/2) T / 32. At each phase it runs a
normal conversion and then a span conversion, and a zero conversion comes before every eighth phase, so the sweep
holds 32 normal, 32 span and 4 zero conversions.

The fine run places positions about 5 ps apart inside the two sweep positions where the phase error changes sign,
taken alternately from either end so that each conversion follows one on the other side of the lock point, as in
a loop that dithers across it. It ends with fref on a rising ckv edge and 2 and 5 ps either side of it.

Decoding
--------

The snapshots go to ``benches/phase_decode.sv``, which runs ``rtl/tdc_decode.sv``, ``rtl/tdc_normalise.sv`` and
``rtl/phase_detector.sv`` in Icarus, wired as in the logic's top level. The harness takes the FCW as a plusarg.

The period estimate learns from the sweep's zero and span conversions, as the logic learns from reset. The
normaliser uses a span only where the two normal conversions before it place fref between a quarter and three
quarters of the period and the one after it agrees. In the learning file each span is therefore framed by the
normal conversion at its own phase, twice before it and once after, as a loop in lock at that phase would see it.
Spans near a ckv edge are refused as in the logic, so about half of the 32 are used. The harness repeats the file
until the plain mean holds 16 readings, and then holds the estimate as in lock.

Every normal conversion of both runs is then decoded with that estimate and R_R's integer part at zero, so
``phe_raw`` is the lock point less the oscillator phase. The harness prints the first edge, the fraction, which
count sample the join took and the oscillator phase.

Static phase error
------------------

The logic's phase error with whole cycles removed is positive where ckv lags, and the loop then moves the ckv
edges earlier, so fref's position grows. Where it is negative the position shrinks. The loop therefore settles
where the error turns from positive to negative as the position grows.

The bench takes the normal positions of the sweep and of the fine run together and finds the split that leaves
the fewest positions on the wrong side. The last position before the split and the first after it bracket the
crossing, and where several splits tie the bracket runs over all of them. The loop can settle anywhere in the
bracket, so the bench reports the end that lies farther from half a period:

``static_error_fcwN_ps = worse bracket end - T / 2``

in ps, with T the ckv period. A positive error means fref settles late against the middle of the cycle. Where
the logic's first edge moves by more than one code between the two bracket ends, the TDC skips a code across the
crossing and the bench fails rather than guess. ``static_error_ps`` is the FCW figure of larger magnitude, with
its sign. The figure is before any trim.

Wraps
-----

For each normal position the bench also works out the oscillator phase at fref from the waveforms, as the count
after the next rising ckv edge less the fraction of a cycle from fref to that edge. The count is read off the
counter just before each rising edge. ``wrap_errors`` counts the positions, in both runs and at both FCWs, where
the logic's oscillator phase misses that by half a cycle or more, which rounds to a whole cycle off. The edge
positions are included.

Figures
-------

==============================  ============================================================================
Figure                          Meaning
==============================  ============================================================================
``static_error_ps``             worse of the two FCW figures, limit -30 to 30 ps
``static_error_fcwN_ps``        worse bracket end less half a period at FCW N
``crossing_below_fcwN_ps``      bracket end before the split
``crossing_above_fcwN_ps``      bracket end after the split
``misplaced_positions_fcwN``    positions on the wrong side of the split (0 for a clean step)
``period_steps_fcwN``           the logic's period estimate in TDC steps
``edge_placement_fcwN_ps``      largest distance of an edge position from its 0, 2 or 5 ps
``wrap_errors``                 limit 0
``positions``                   normal positions decoded, both FCWs
``span_conversions``            span conversions in each sweep
``zero_conversions``            zero conversions in each sweep
``unsettled_bits``              TDC, r and f bits read between 30 and 70% of the supply
``last_stage_ns``               latest arrival of a line edge at stage 55 after fref
``fref_buffer_ps``              delay of the kit buffer
``cpu_minutes``                 CPU time of the bench and its ngspice runs
==============================  ============================================================================

Results
-------

The one run so far is from the schematic at typical with nominal devices. It is not a signoff run, because the
bench does not finish within signoff's 10-minute time-out for the phase bench. ``benches/phase.py`` was run by
hand with the header and netlist that ``signoff sim signoff/ragvane.toml phase --corner typical --samples 0``
had written, with 16 phases in the sweep (16 spans, 2 zero conversions) instead of 32 to fit the time. The sweep
decks stopped just short of their last capture, so their last span conversion was left out (15 spans used), and
the fine runs were made with fref low for 1.6 ns where the sweeps had 1.35 ns.

==============================  =========  =========  ==================================================
Figure                          FCW 31     FCW 32     Notes
==============================  =========  =========  ==================================================
static_error_fcwN_ps            -23.5      -14.9      static_error_ps = -23.5, limit -30 to 30 ps
crossing_below_fcwN_ps          137.8      141.3      first edges 33 and 31, fine run
crossing_above_fcwN_ps          143.8      146.5      first edge 31 (sweep) and 29 (fine)
misplaced_positions_fcwN        1          1          the sweep position next to a ckv edge
period_steps_fcwN               30         29         29.12 steps at FCW 32, zero 1 half step at both
edge_placement_fcwN_ps          2.7        1.5
wrap_errors                     0                     over 49 positions, limit 0
unsettled_bits                  0
last_stage_ns                   2.91                  a span conversion's start edge at stage 55
==============================  =========  =========  ==================================================

The ngspice runs took 27.4 and 28.4 CPU minutes for the two sweeps (170 and 165 ns) and 8.9 and 9.1 minutes for
the two fine runs (55 and 51 ns), 74 minutes in all against the specification's 2 minutes a sample and corner.
A PSP MOSFET step costs the same whether the device switches or not, and the 56 arbiters make the TDC about 2,700
devices, so the deck runs at about 10 CPU seconds a simulated nanosecond, and a short deck at typical spent about
3 minutes outside the transient. With 32 phases a sweep is about 69 conversions, roughly 60 CPU minutes at each FCW.

Both FCWs settle early against half a period. At FCW 31 the crossing lies between 137.8 and 143.8 ps, where
the first edge moves from half step 33 to 31 across the lock boundary at 32. The zero conversion reads half step
1, the bottom of the line.

Not yet run: slow, fast, FCW sweeps of 32 phases, and the 10 mismatch samples. At slow the operating point failed
in a short deck of the same bench (timestep too small, trouble with node ``xbuffer.ref``), with and without the
nodesets, with the tank starting 90 degrees later and with more gmin and source steps. At fast a short deck of five
conversions ran through and the last stage's start edge came 2.2 ns after fref in a span conversion.
