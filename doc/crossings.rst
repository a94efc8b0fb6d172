Crossings
=========

The blocks are designed and signed off at three corners, where slow devices
are hot and fast devices are cold, and the passives and supply go with the
devices. The specification's ranges also allow the other combinations. We
therefore run the block benches once at four crossings of those ranges, to
see whether a block stops working or misses a row there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Temperature
     - Supply
     - Resistors and capacitors
     - coil_q
   * - slow_cold
     - ss
     - -40 C
     - 1.14 V
     - wcs
     - 10
   * - fast_hot_low
     - ff
     - 125 C
     - 1.14 V
     - bcs
     - 8
   * - slow_bcs
     - ss
     - 125 C
     - 1.14 V
     - bcs
     - 8
   * - fast_wcs
     - ff
     - -40 C
     - 1.26 V
     - wcs
     - 10

The coil's Q follows the temperature as in the corners (10 at 27 C and below,
8 at 125 C). slow_bcs keeps the slow corner's supply and fast_wcs the fast
corner's. The kit's bipolar corner follows the devices, and no block uses a
bipolar.

Running them
------------

The crossings have their own configuration, ``benches/crossings.toml``,
with the same library as the project's and four benches: dco, tdc, phase and
clockpath. It is run by hand and never by CI, one bench at one crossing at a
time, each into its own folder, for example::

    signoff sim benches/crossings.toml tdc --corner slow_cold --out build/signoff/cross_tdc_slow_cold

No row of that configuration has samples, so the phase bench runs with
nominal devices, as ``--samples 0`` gives in the project's configuration.
The clockpath bench runs ``ragvane.clockpath.measure()`` on its own (see the
clock path description, Measurement). It lives in the crossings
configuration only, because no row of the project reads its figures.

The tdc bench holds fref high until the last stage has decided (see the TDC
description, Testbench), and the phase bench's TDC measurement uses the same
times. A crossing takes the high time of the corner whose line is about as
fast. We checked that with a chain of 40 start-line stages, each a start
inverter with its gate load and an arbiter's input inverter, in a deck run
by hand and not kept. The chain took 1.53 ns at typical, 2.13 ns at slow and
1.12 ns at fast:

.. list-table::
   :header-rows: 1

   * - Crossing
     - 40 stages
     - fref high
   * - slow_cold
     - 2.06 ns
     - 4.6 ns, as slow
   * - fast_hot_low
     - 1.41 ns
     - 3.25 ns, as typical
   * - slow_bcs
     - 2.13 ns
     - 4.6 ns, as slow
   * - fast_wcs
     - 1.12 ns
     - 2.7 ns, as fast

fast_hot_low has fast devices, but hot and at the low supply its line is
only 8% faster than at typical, so the fast corner's 2.7 ns would have left
about 0.6 ns between the last start edge and the latch closing. The runs
below confirm the choice with ``resolve_ns`` and ``latch_margin_ps``.

Results
-------

Every figure below is from the schematic, from one hand run of the named
bench at the named crossing with ``benches/crossings.toml``. The TDC and
phase figures are on the single-edge TDC with its first decision latch
of four NAND gates, before the keeper latch of the present design, and are
not run again with it. The DCO figures have the acquisition well tied to
the supply. They replace the figures of the line
TDC and of the floating well. An empty entry means that the run was not
made or stopped before it printed the figure.

TDC (tdc bench)
~~~~~~~~~~~~~~~

Codes are given as read (expected).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - Target
   * - step_ps
     - 14.94
     - 10.11
     - 15.16
     - 8.40
     - at most 20
   * - range_ps
     - 784.0
     - 529.1
     - 790.8
     - 426.2
     - at least 330
   * - mean_step_ps
     - 14.26
     - 9.62
     - 14.38
     - 7.75
     -
   * - narrowest_code_ps
     - 13.34
     - 9.30
     - 13.60
     - 7.08
     -
   * - first_threshold_ps
     - 17.02
     - -4.66
     - 18.29
     - -5.55
     -
   * - history_ps
     - 2.25
     - 0.00
     - 1.00
     - 0.00
     -
   * - normal_code
     - 6 (6)
     - 11 (11)
     - 6 (6)
     - 13 (13)
     -
   * - span_code
     - 22 (22)
     - 33 (33)
     - 22 (22)
     - 41 (40)
     -
   * - zero_code
     - 1 (0)
     - 1 (1)
     - 1 (1)
     - 1 (1)
     -
   * - zero_delay_ps
     - 16.68
     - 1.42
     - 23.06
     - -2.53
     -
   * - resolve_ns
     - 3.40
     - 2.40
     - 3.50
     - 1.98
     -
   * - latch_margin_ps
     - 1508
     - 1172
     - 1428
     - 1041
     -
   * - power_mw
     - 0.872
     - 0.995
     - 0.866
     - 1.227
     -
   * - conversions_ok
     - 3 of 3
     - 3 of 3
     - 3 of 3
     - 3 of 3
     - 3 of 3
   * - cpu_minutes
     - 10.08
     - 10.46
     - 11.34
     - 10.19
     -

The TDC meets both of its rows at every crossing, and every whole conversion
read where its thresholds put it. The figures follow the line's speed.
slow_cold and slow_bcs lie within 0.3 ps of step and 16 ps of range of the
slow corner (15.19 and 799.0 ps), fast_wcs within 0.5 ps and 4 ps of the
fast corner (7.92 and 422.3 ps), and fast_hot_low lies between typical and
fast. The latch enable closes 1.04 to 1.51 ns after the last start edge, and
the last output settles 0.72 to 1.20 ns before fref falls, so the high times
leave margin at every crossing.

The largest threshold shift with the previous decision is 2.25 ps at
slow_cold, against 1.0 ps at slow, or a sixth of a code. At slow_cold the
zero conversion also lies 0.34 ps below the threshold of stage 0 (16.68
against 17.02 ps), so it may read code 0 or 1. It read 1, which the bench
accepts within its 1 ps margin. The head inverter's stagger keeps the zero
conversion about 5 ps inside code 1 at slow and slow_bcs, but not at
slow_cold.

The first slow_cold run found no operating point for its line run (see the
note "TDC line run without an operating point at slow_cold"). The bench was
mended, and the figures are from the mended bench at every crossing. The
first slow_bcs run was ended after 4.4 minutes by a signal from outside the
bench (ngspice exit code -15), and the figures are from its second run. Each
run took 10.1 to 11.3 CPU minutes, against the 3 minutes of the bench's
budget (open item tdc_cpu).

Phase (phase bench)
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - Target
   * - static_error_fcw31_ps
     - -13.64
     - 2.79
     - -30.03
     - 5.74
     - -30 to 30
   * - static_error_fcw32_ps
     - -19.55
     - -2.65
     - -21.01
     - 7.54
     - -30 to 30
   * - crossing_below_fcw31_ps
     - 147.61
     - 163.13
     - 131.25
     - 166.12
     -
   * - crossing_below_fcw32_ps
     - 136.68
     - 153.61
     - 135.22
     - 162.85
     -
   * - period_estimate_fcw31_steps
     - 22.500
     - 33.000
     - 22.000
     - 41.000
     -
   * - period_estimate_fcw32_steps
     - 21.500
     - 32.000
     - 21.000
     - 39.500
     -
   * - edge_placement_fcw31_ps
     - 13.90
     - 0.71
     - 0.22
     - 1.29
     -
   * - edge_placement_fcw32_ps
     - 15.87
     - 0.61
     - 1.00
     - 1.66
     -
   * - wrap_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - simulated_positions
     - 74
     - 74
     - 74
     - 74
     -
   * - unsettled_bits
     - 0
     - 0
     - 0
     - 0
     -
   * - tdc_zero_delay_ps
     - 16.68
     - 1.42
     - 23.06
     - -2.53
     -
   * - tdc_span_offset_ps
     - 12.70
     - -6.91
     - 16.98
     - -9.00
     -
   * - cpu_minutes
     - 9.22
     - 11.00
     - 9.31
     - 10.89
     -

The static error stays inside 30 ps at slow_cold, fast_hot_low and fast_wcs,
and no position at any crossing joined count and fraction a cycle off. At
slow_bcs the error at FCW 31 is -30.03 ps, 0.03 ps outside the limit, with
-21.01 ps at FCW 32. The slow corner gives -30.7 and -22.3 ps, and its
figure is not yet understood (open items static_phase_corners and
phase_composition_gap). slow_bcs has the slow corner's devices,
temperature and supply, and its errors lie within 1.3 ps of slow's, so it
most likely shares that open cause. slow_cold lies at -13.6 and -19.5 ps, fast_hot_low at +2.8
and -2.6 ps and fast_wcs at +5.7 and +7.5 ps. Each run took 9.2 to 11.0 CPU
minutes, most of it in the TDC measurement.

At slow_cold the first position of the run about a ckv edge landed 14 to
16 ps before the edge, where it should have been on it, because ckv is
still settling against the tank after its late start (see the note "Phase
bench misses the on-edge position at slow_cold"). Its wrap count therefore
holds no position within 5 ps of an edge on the late side. The other
crossings placed every position within 1.7 ps of its target, as typical
does within 2.9 ps.

DCO (dco bench)
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - Target
   * - fmin_ghz
     - 2.7507
     - 2.7000
     - 2.8020
     - 2.6927
     - at most 3.08
   * - fmax_ghz
     - 3.6503
     - 3.5716
     - 3.7007
     - 3.5613
     - at least 3.22
   * - overlap_mhz
     - 197.72
     - 310.27
     - 287.45
     - 219.59
     - at least 0
   * - fit_error_mhz
     - 12.14
     - 0.84
     - 1.82
     - 2.96
     -
   * - swing_min_v
     - 0.575
     - 0.955
     - 0.930
     - 0.704
     - at least 0.8
   * - swing_max_v
     - 0.910
     - 1.096
     - 1.093
     - 0.899
     - at most 1.1
   * - core_current_ma
     - 2.84
     - 7.23
     - 5.57
     - 3.80
     - about 5.5
   * - acq_mhz_per_unit
     - 2.009
     - 2.981
     - 2.806
     - 2.211
     - about 2.4
   * - trk_khz_per_unit
     - 37.2
     - 70.3
     - 60.2
     - 49.4
     - about 60
   * - pvt_lsb_mhz
     - 4.40
     - 3.00
     - 3.40
     - 3.85
     - about 4
   * - pushing_mhz_per_v
     - -57
     - -214
     - -240
     - -82
     -
   * - cpu_minutes
     - 9.71
     - 8.89
     - 6.85
     - 9.99
     -

The three range rows (dco_low, dco_high, pvt_overlap) hold at every
crossing, with at least 198 MHz of overlap. The swing falls below
0.8 V at slow_cold (0.575 V) and fast_wcs (0.704 V), where the tail current
is 2.84 and 3.80 mA against 4.8 to 5.2 mA at the three corners (see the note
"DCO swing short when cold on high resistors"). Both are lower than on the
32-unit bank with the well floating (0.637 and 0.765 V), because the larger
bank reaches lower frequencies, where the tank's parallel resistance is
lower.

At slow_cold the units also shrink with the current. An acquisition unit
is 2.01 MHz and a tracking unit 37.2 kHz, so a unit is worth 53.9 tracking
LSB. Half of that is above the logic's carry limit of 26 LSB (see the logic
description), so a carry at slow_cold lands beyond the opposite limit. At
the other crossings a unit is worth 42.4 to 46.6 LSB. The fit error at
slow_cold is 12.1 MHz, well inside the overlap.

At fast_hot_low and slow_bcs the supply pushing is -214 and -240 MHz/V against -109 to -158 MHz/V
at the three corners, and the swing reaches 1.096 V, 4 mV under its limit.

Clock path (clockpath bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - Target
   * - ckv_start_ns
     - 4.03
     - 0.48
     - 1.21
     - 0.45
     -
   * - buffer_duty
     - 0.468
     - 0.515
     - 0.524
     - 0.506
     -
   * - buffer_mw
     - 2.53
     - 3.15
     - 2.60
     - 3.82
     - 3.5 at typical
   * - ckv_rise_ps
     - 39.3
     - 30.7
     - 43.5
     - 23.4
     -
   * - counter_settle_ps
     - 116.0
     - 88.0
     - 124.6
     - 70.2
     - at most 150
   * - counter_margin_ps
     - 40.3
     - 68.3
     - 31.6
     - 86.0
     -
   * - counter_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - retimer_errors
     - 0 of 14
     - 0 of 14
     - 0 of 14
     - 0 of 14
     - 0
   * - ckr_runts
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ckr_delay_ps
     - 83.8
     - 53.4
     - 86.4
     - 42.8
     -
   * - cpu_minutes
     - 0.63
     - 0.62
     - 0.62
     - 0.73
     -

The clock path works at every crossing. At slow_cold the buffer gives a
steady ckv only from 4.03 ns, later than the old 4 ns probe run, which is
why the bench now waits for ckv before it places any window (see the note
"ckv starts late at slow_cold"). The counter margin at slow_bcs is as thin as
at the slow corner (31 ps).

After that change the clockpath bench was also run at the three corners,
from a temporary configuration that holds them and was not committed. It
gave the figures of the clock path description's results table, except the
CPU time, within 0.01 of duty, 1 ps of timing and 0.01 mW (typical, slow and
fast, schematic). The buffer
starts steadily at 0.50, 1.53 and 0.45 ns there.

The clock path cells and the clockpath bench have not changed since these
runs, so they were not run again.

Open items
----------

What fails at a crossing is listed in ``signoff/pending`` under keys of the
form ``crossing_BLOCK_CROSSING``. No block netlist was changed for the
crossings.
