Crossings
=========

The blocks are designed and signed off at three corners, where slow devices
are hot and fast devices are cold, and the passives and supply go with the
devices. The specification's ranges also allow the other combinations. We
therefore run each block's shortest bench once at four crossings of those
ranges, to see whether a block stops working or misses a row there.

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
with the same library as the project's and three benches: dco, tdc and
clockpath. It is run by hand and never by CI, one bench at one crossing at a
time, for example::

    signoff sim benches/crossings.toml dco --corner slow_cold

The clockpath bench runs ``ragvane.clockpath.measure()`` on its own (see the
clock path description, Measurement). It lives in the crossings
configuration only, because no row of the project reads its figures.

Results
-------

Every figure below is from the schematic, from one run of the named bench at
the named crossing with ``benches/crossings.toml``. An empty entry means that
the run stopped before it printed the figure.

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
     - 2.8498
     - 2.9483
     - 3.0150
     - 2.8045
     - at most 3.08
   * - fmax_ghz
     - 3.4588
     - 3.5031
     - 3.6004
     - 3.3868
     - at least 3.22
   * - overlap_mhz
     - 6.99
     - 19.48
     - 14.77
     - 10.77
     - at least 0
   * - fit_error_mhz
     - 0.72
     - 0.19
     - 0.19
     - 0.54
     -
   * - swing_min_v
     - 0.637
     - 1.031
     - 0.990
     - 0.765
     - at least 0.8
   * - swing_max_v
     - 0.855
     - 1.099
     - 1.083
     - 0.871
     - at most 1.1
   * - core_current_ma
     - 2.85
     - 6.86
     - 5.45
     - 3.80
     - about 5.5
   * - acq_mhz_per_unit
     - 0.378
     - 0.732
     - 0.609
     - 0.484
     - about 0.5
   * - trk_khz_per_unit
     - 41.0
     - 89.7
     - 71.1
     - 57.9
     - about 60
   * - pvt_lsb_mhz
     - 4.65
     - 4.07
     - 4.36
     - 4.39
     - about 4
   * - pushing_mhz_per_v
     - -35.7
     - -170.6
     - -179.8
     - -67.5
     -
   * - cpu_minutes
     - 2.65
     - 2.47
     - 2.67
     - 2.88
     -

The three range rows (dco_low, dco_high, pvt_overlap) hold at every
crossing. The least margin is at slow_bcs, where the lowest frequency is
65 MHz under its limit. The swing falls below 0.8 V at slow_cold and
fast_wcs, where the tail current is lowest (see the note "DCO swing short
when cold on high resistors"). The supply pushing at fast_hot_low and
slow_bcs is larger in size than the -90 to -118 MHz/V of the three corners.

TDC (tdc bench)
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - Target
   * - step_ps
     -
     - 14.94
     -
     - 8.41
     - at most 20
   * - range_ps
     -
     - 368.95
     -
     - 313.45
     - at least 330
   * - mean_step_ps
     -
     - 8.30
     -
     - 6.93
     -
   * - narrowest_code_ps
     -
     - -4.94
     -
     - -1.16
     -
   * - offset_ps
     -
     - -4.15
     -
     - -1.40
     -
   * - resolve_ns
     -
     - 3.19
     -
     - 2.16
     -
   * - power_mw
     -
     - 4.41
     -
     - 5.49
     -
   * - conversions_ok
     -
     - 4 of 6
     -
     - 5 of 6
     -
   * - cpu_minutes
     - about 1.3
     - 3.10
     - about 1.5
     - 3.08
     -

At slow_cold and slow_bcs the bench stopped because the stop line lost the
ckv edge from 1.33 ns before stage 56 and stage 49. Those two runs print no
CPU time, and their entries are the wall time of the one-thread run. At
fast_hot_low the step and range rows hold, but two codes are negative. At
fast_wcs negative codes cut the range to 313 ps. The notes "TDC stop line at
the slow crossings" and "TDC codes at the fast crossings" give the causes.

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

Open items
----------

What fails at a crossing is listed in ``signoff/pending`` under keys of the
form ``crossing_BLOCK_CROSSING``. No block netlist was changed for the
crossings.
