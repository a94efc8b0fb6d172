Loop model
==========

The loop model runs the real logic in Icarus around the real-number models
of ``model/``, with every model parameter taken from block simulations at
the corner. It is the only place where cold lock, relock, the closed-loop
transfer, jitter and the drift after lock are measured, because those runs
are thousands of reference cycles long. ``benches/model.py`` is the signoff
command bench ``model``. At each corner it measures the blocks on the
schematic through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, writes the
model's parameter files, compiles ``tests/rtl/tb_loop.sv`` with the models
and the RTL, and runs the cases below on two workers.

Parameters from the blocks
--------------------------

Every call into another block's measurement goes through
``ragvane/blockfit.py``:

.. list-table::
   :header-rows: 1

   * - Model parameter
     - Measurement at the corner
     - Plusarg or file
   * - PVT code map, 128 frequencies with the fine banks at mid
     - DCO transients (``ragvane/tuning.py``) at code 64 and at the seven
       codes one bit away from it, eight 6 ns windows in one deck
     - ``dco_pvt_map``
   * - acquisition and tracking gains
     - DCO transients with each fine bank at both ends, PVT code 64, in a
       second deck run beside the first
     - ``dco_acq_hz``, ``dco_trk_hz``
   * - 56 TDC thresholds
     - the tdc bench's measurement (``measure()`` in ``benches/tdc.py``):
       one line run of whole conversions and the arbiter copies
     - ``tdc_edges``
   * - the first launcher's lateness near a rising ckv edge
     - ``ragvane/launch.py``: the TDC's front end with fref stepped through
       the last 120 ps before an edge (see below)
     - ``tdc_launch``, ``tdc_launch_period_ps``
   * - counter settling
     - clock-path runs (``ragvane/clockpath.py``)
     - ``counter_settle_ps``
   * - ckr delay in ckv cycles
     - clock-path runs: the retimer's two cycles plus its measured delay,
       rounded up to whole cycles
     - ``ckr_cycles``
   * - oscillator device noise
     - ``oscillator_noise()`` of ``ragvane/noise.py``
     - ``dco_noise_dbc_hz``, ``dco_flicker_hz``
   * - fixed-code drift against temperature and supply
     - ``drift()`` and ``pushing()`` of ``ragvane/tuning.py``, with the
       coil's Q following temperature as the corners do
     - schedule file

The PVT map is built from eight frequencies, because each bit of the binary
bank adds its own capacitance and the tank capacitance goes as 1/f². So the
map keeps each bit's own weight and the uneven steps at the major carries
(4 to 7.4 MHz on the schematic) without a run per code. The TDC model reads
the ckv level at each measured code edge, so the loop sees the local TDC
gain at the lock point and not the mean step (DR-21). A measured line may
read an edge up to 50 ps before fref, and it may hold a code that is not
positive, which the model reads as a one-stage bubble and the bench counts
(``model_tdc_bad_codes``).

The thresholds hold for the lead at which the tdc bench takes its normal
conversion, fref 0.3 of a period before a ckv edge. Closer to the edge the
first launcher puts the stop edge out later, and just before the edge it
launches on the following one. ``ragvane/launch.py`` measures this on the
TDC's front end (input buffers, reset pulse, mode selection, launchers, muxes,
head and the first four stages with their arbiters), with ckv from the ckv
buffer on a 3.1 GHz tank sine, loaded by the clock-out pad, the counter, the
retimer and the TDC as in the loop, and fref from a kit buffer fed with 50 ps
edges. fref is placed 240 and 180 ps and then every 4 ps from 120 to 0 ps
before a rising ckv edge, one conversion at a time after a first one that is
not read. The table gives the stop line's lateness at each lead against its
launch at the tdc bench's lead, and the model's normal conversion reads its
delay plus the lateness at its own lead, interpolated between the measured
ones. A lateness of more than half a period is a launch on or near the
following edge, which moves with the period at FCW 32. The loop bench's
agreement run takes no table, so its model launches cleanly at every lead.

The TDC step against supply is not measured per corner. The model scales the
measured edges by the ratio that the plan review measured on the project's
TDC at tt (10.17 ps at 1.20 V, 11.37 ps at 1.14 V and 9.25 ps at 1.26 V,
Ragvane plan review, Review of the first loop, DR-26).

Figures
-------

Each figure is defined here once. The phase error is the time from a
reference edge to the next rising ckv edge, less the lock boundary that the
logic's period estimate sets (the testbench's ``lock_error_ps``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``bandwidth_mhz``
     - -3 dB frequency of the measured closed-loop transfer in tracking gear
       2, after a cold start, the worst of 64 starts: 32 start phases, the
       first rising ckv edge (i + 0.5)/32 of a cycle after the first
       reference edge, at FCW 31 and 32. From cycle 900 the reference edges
       are modulated by 2.5 mean TDC steps at 0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4.5
       and 6 MHz, one tone after the other. Each tone settles for 100 cycles
       and is read over two of its periods and at least 200 cycles. The
       transfer is the ratio of the oscillator's lag to the reference tone,
       each fitted by least squares with an offset and a slope, and the -3 dB
       point is interpolated in log frequency after the last tone above half
       power. The worst start is the one farthest from the specification's
       2 MHz. A start that leaves gear 2 during a record, or whose transfer
       does not fall through -3 dB within the tones, counts as 0 MHz and
       99 dB. The bench also prints ``bandwidth_lowest_mhz`` and
       ``bandwidth_highest_mhz``
   * - ``peaking_db``
     - largest gain of the same transfers, 0 when none exceeds 1
   * - ``kdco_trk_error_pct``
     - largest error of the tracking K_DCO estimate against the model's
       gain at the final codes over the same 64 cold starts, in percent
       (``kdco_acq_error_pct`` for the acquisition bank). A start without a
       valid estimate counts as infinite
   * - ``cold_lock_us``
     - worst time, from the first reference edge, after which the phase
       error stays under 20 ps in tracking gear 2 until the tones start at
       cycle 900, over the same 64 cold starts. A run that has not settled by
       then counts as 9 us.
   * - ``relock_us``
     - worst time from the reference's return after a 10 us gap (codes held)
       until the phase error stays under 20 ps in tracking. The reference
       returns half a cycle (0.49) late or early, on a rising ckv edge, or
       3 ps before or after one. Each return is run with the integrator at
       mid and with a frequency step of 15 tracking LSB either way before
       the gap. A run that never settles counts as 6.01 us.
   * - ``jitter_ps``
     - random jitter, an estimate from seeded device noise in the model:
       rms time error of the oscillator against the ideal FCW phase,
       integrated from 10 kHz to 50 MHz, worst of nine alignments of the TDC
       grid to the lock point (see Jitter)
   * - ``spur_dbc``
     - reference spur: the sideband at 100 MHz from the carrier, worst of
       nine runs of the model without device noise at the same nine
       alignments, each 2,048 cycles after 600 of lock. The noise floor
       would otherwise fill the spur's bin. The model holds only the loop's
       own code pattern, not the coupling of the reference into the tank,
       so this is the spur that the loop's updates make and no more. The
       bench also prints the line at 50 MHz (``spur_half_dbc``)
   * - ``drift_phase_error_ps``
     - largest phase error from the start of the drift ramp to its end
   * - ``drift_restarts``
     - restarts of the PVT search during the drift run
   * - ``drift_static_shift_ps``
     - largest shift of the lock point during the ramp in tracking, between
       the code boundary that the logic's period estimate picks and the one
       that the true period would give (DR-26)
   * - ``supply_step_mv``
     - largest supply step, both signs, that leaves the phase error under
       20 ps with no restart, by six halvings between 0.5 and 60 mV (0 if
       0.5 mV breaks it)
   * - ``supply_slew_us``
     - shortest linear ramp of 5% of the supply, both signs, that does the
       same, by six halvings in ratio between 0.5 and 100 us. When no ramp
       up to 100 us holds, the bench prints ``supply_slew_held = 0`` and no
       slew
   * - ``loop.agreement_pct``
     - printed by the loop bench: the largest gap between the transistor
       run's per-cycle phase error and the model's from the same codes and
       start phase, in percent of the transistor run's initial step (see
       Agreement)

The bench also prints three figures of the launch table:
``launch_aperture_ps``, the largest lead at which the stop edge leaves more
than 5 ps late, ``launch_next_edge_ps``, the largest at which it leaves more
than half a period late, and ``launch_late_ps``, the largest lateness under
half a period. It prints the model's parameters (``model_*``), the drift span
and the acquisition codes seen in the ramp, and the CPU minutes of each block
measurement and of the whole bench, itself and its children.

Cases
-----

Jitter
~~~~~~

The oscillator model takes a seeded phase kick every nanosecond. The white
part is a random walk whose variance per step is ``L(1 MHz) * (1 MHz)^2 * T``
in cycles², which gives ``L(f) = L(1 MHz) (1 MHz / f)^2``. The flicker part
comes from five first-order sections of frequency noise with poles at 1 kHz
to 10 MHz, one per decade and of equal variance. Their sum follows 1/f
between the poles and meets the white part at the flicker corner. The TDC takes its own seeded delay noise when the noise function
gives ``tdc_rms_ps``, and the reference a white edge jitter from
``reference_dbc_hz``.

In integer-N lock the TDC sees nearly the same interval every cycle, so the
jitter depends on where the lock point falls against the code grid (DR-10).
Each of the nine runs therefore scales the TDC edges so that the period
moves by a ninth of a mean step against the grid, from -4/9 to +4/9. A run
starts from preset codes, locks for 600 cycles and records 20,480 cycles
(204.8 us) of the time error, eight samples per reference cycle, so the
spectrum reaches 400 MHz and the reference spur falls on a bin.

The spectrum has 4.9 kHz bins (Hann window, trend removed), so 10 kHz is the
second bin and its main lobe spans about the lowest two bins. Each bin counts
by its overlap with the band. The bench also prints the same integral from
20 kHz (``jitter_from_20khz_ps``). Where the two agree, the bottom of the
band holds nothing that a longer record would resolve differently. At
typical they differ by 5 fs in 0.715 ps, because the loop high-passes the
oscillator's noise with its 2 MHz corner.

Drift ramp
~~~~~~~~~~

The drift case starts cold at -40 C and 5% low supply, where the oscillator
is fastest, and locks from a cold start. From cycle 1000 it ramps to 125 C
and 5% high supply over 50,000 cycles (500 us), holds for 300 cycles and
ramps back. The oscillator follows the fixed-code drift measured at the
corner, against the corner's own temperature and supply, and the TDC edges
follow the supply. This span (cold and low to hot and high) is the widest
that the ranges allow.

165 K in 500 us is far faster than any die warms. The rate is set by the run
length. A frequency ramp r leaves a steady phase error of ``r T / (rho
K_DCO)`` cycles in the type-II loop, which is 4.6 ps for 93.5 MHz in 500 us
at typical, so the case mainly tests the hand-offs between banks.

Supply cases
~~~~~~~~~~~~

A supply case locks from a cold start at the corner's condition, so that the
K_DCO estimate has measured the unit ratio that a carry into the
acquisition bank gives back (a preset start keeps the nominal ratio). At
cycle 1000 it moves the supply (the oscillator by the measured pushing and
the TDC edges by the scale above), either as a step or as a linear ramp. The
phase error is judged from cycle 1000 to 600 cycles after the move ends.

Agreement
---------

``ragvane.modelrun.agreement(codes, start_fraction, parameters,
transistor_ps, folder, fcw=31, release_ps=5000.0)`` returns the largest gap
between a transistor loop run and the model, in percent of that run's initial
step:

* ``codes`` holds the run's preset ``pvt`` and ``acq`` codes, and its
  measured ``frequency`` at them where known. The model's PVT map is moved
  by a constant so that its frequency at those codes equals it.
* ``start_fraction`` is the share of a ckv cycle from the first reference
  edge to the next rising ckv edge (``START_FRACTION`` of the loop bench).
* ``parameters`` is a ``modelrun.Parameters`` at the run's corner,
  ``blockfit.model_parameters(blocks)`` of ``blockfit.measure_blocks()``, as
  the model bench builds it. Device noise is left out.
* ``transistor_ps`` is the run's per-cycle phase error, a list or the path
  of its ``<run>_cycles.csv``.

The model runs a preset start from the same codes and phase, with reset
released ``release_ps`` after time zero and the first reference edge at
10 ns, for as many cycles as the transistor run. Its per-cycle phase error
is taken as the loop bench takes it, the time from reference edge n to the
ckv edge FCW·n after the first one at or after the first reference edge.
The initial step is the transistor run's first error less the mean of its
last ten (the loop bench's start error), and the gap is the largest absolute
difference over all cycles.

Bank sizes for the drift (DR-18)
--------------------------------

The loop must follow the whole temperature range and 5% of supply either way
after lock without a restart, with every hand-off between banks leaving well
under 0.5 MHz uncorrected. Of the three ways that the plan names, we take a
wider acquisition range, built from coarser acquisition units that the
tracking bank absorbs with the unit ratio measured after the search:

.. list-table::
   :header-rows: 1

   * - Bank
     - Before
     - Now
   * - acquisition
     - 32 units of 0.49 MHz (15.6 MHz)
     - 128 units of 2 MHz (265 MHz), thermometer, 7-bit code, mid 64
   * - tracking
     - 64 units of 59 kHz, carry at 16 LSB
     - 64 units of 53 kHz, carry at 24 LSB, and a carry gives back about 39 LSB
   * - PVT
     - 7 bits, 4 to 7.4 MHz per step
     - unchanged

The runs behind it are the sizing cases of the bench ``model_sizing``
(``benches/model.py sizing``), which scale the drift and find the largest share that the ramp of
the drift case holds (no restart, phase error under 20 ps), by five halvings
between 2% and the whole drift. Each leg of their ramps takes 200 us rather
than 500 us, to keep the searches short, which only adds steady error.
They were run once at typical, outside signoff, with the typical block
measurements of the model bench and the first loop's fixed-code drift as
inputs (+35.8 MHz at -40 C and -28.3 MHz at 125 C against 27 C, -8.6 MHz for
the coil's Q falling to 8, -173 MHz/V), because the fixed-code drift
function is not yet on this tree. From cold and 5% low supply to hot and 5%
high supply the drift spans 93.5 MHz.

.. list-table::
   :header-rows: 1

   * - Acquisition units (model)
     - Largest drift held
     - Above it
   * - 32 of 0.49 MHz (today)
     - 8.1% (7.6 MHz), 13.6 ps
     - 10.5 MHz: a restart, 161 ps
   * - 32 of 1.59 MHz (27 tracking LSB)
     - 26.5% (24.8 MHz), 14.3 ps
     - 27.6 MHz: a restart, 161 ps

The bench ``model_sizing`` was then run once at typical by ``signoff sim
signoff/ragvane.toml model_sizing --corner typical`` on the copy of the tree
with the fixed-code drift function (see Results), so on the drift measured
on the schematic, which spans 80.4 MHz. It took 19.1 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Acquisition units (model)
     - Largest drift held
     - Above it
   * - 32 of 0.49 MHz (today)
     - 11.2% (9.0 MHz), 13.4 ps
     - 11.5 MHz: a restart, 165 ps
   * - 32 of 1.59 MHz (27 tracking LSB)
     - 32.6% (26.2 MHz), 13.6 ps
     - 28.7 MHz: a restart, 161 ps

The same 1.59 MHz units, from a cold start so that carries give back the
measured ratio, hold a supply step of 3.3 mV and a 5% supply ramp of 17.6 us
or longer (17.6 us gave 16.5 ps, 16.2 us gave 23.5 ps), where today's banks
hold no 5% ramp at all because the move is out of their range. These two are
the DR-24 figures that the datasheet takes once the bank is drawn, at
typical and with the first loop's pushing of -173 MHz/V.

With 1.59 MHz units every carry between the banks stayed within 14.3 ps, so
the measured ratio takes out all but a small part of each coarse unit. The
drift held is about half the span less the search's residual, because the
PVT search ends up to one PVT step below the target, and warming, which
lowers the frequency, then needs acquisition code on the side that the
residual has used (see the note on the drift ramp). So the acquisition span
must hold twice the drift plus a PVT step on each side, 2 x (93.5 + 7.4) MHz,
about 202 MHz, which is 127 units of 1.6 MHz, and we round up to 128. The
drift measured at typical on the schematic spans 80.4 MHz (see Results),
which leaves 14 MHz a side, and the span is to be checked against the drift
measured at every corner before the bank is drawn.

The other two ways fail on these runs. Today's banks hold 8.1% of the
drift on the first loop's numbers and 11.2% on the measured drift, so a
smaller tank temperature coefficient would have to cut the tank's drift
about ninefold, while the coil's loss alone (8.6 MHz when hot) is about what
they hold. A PVT re-centring step in tracking would have to
leave well under 0.5 MHz of each 4 to 7.4 MHz step uncorrected, so the
logic would have to measure every step that it crosses to a few percent in
lock, which the K_DCO estimate can only do with the loop open. No logic does
that, so no run shows it.

The coarse model runs above keep the 32-unit port, and the K_DCO scale then
sits at its clamp of 0.5, so their acquisition gear ran 1.6 times its
nominal gain.

128 units of 2 MHz
~~~~~~~~~~~~~~~~~~

The bank now has 128 units of 5.4 um (2.07 MHz at typical) on a 7-bit code
with its mid at 64, and the logic's acquisition port, gains (nominal 2 MHz
per unit, ``model/gains.py``) and carry limit of 24 tracking LSB follow it.
Units of 4 um (1.55 MHz) were tried first and did not hold the ramp, because
the bank's own varactors widen the drift (see the note on the 128-unit
attempt). The table comes from ``signoff sim signoff/ragvane.toml model
--corner typical`` (and ``slow``, ``fast``), one run each, so from the model
with its parameters measured on the schematic at the corner. The jitter is
an estimate from the device noise measured at the corner. The column for
32 units gives the CI check run's figures where it has them, and otherwise
those of the open items and of the runs described below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - 32 units (typical, slow, fast)
     - Limit
   * - ``drift_phase_error_ps``
     - 17.4
     - 4.2
     - 10.6
     - 164, 162, 162
     - 20
   * - ``drift_restarts``
     - 0
     - 0
     - 0
     - 14, 18, 11
     - 0
   * - ``drift_span_mhz``
     - 114.6
     - 105.7
     - 114.7
     -
     -
   * - acquisition codes in the ramp
     - 64 to 118
     - 64 to 116
     - 65 to 114
     -
     - 0 to 128
   * - ``drift_static_shift_ps``
     - 14.0
     - 18.1
     - 9.1
     -
     - counts against 30 (static phase)
   * - ``bandwidth_mhz``
     - 1.81
     - 2.34
     - 2.07
     - 2.33, 2.57, 2.58
     - 1.4 to 2.6
   * - ``peaking_db``
     - 0.68
     - 0.38
     - 0.63
     - 0.64, 0.38, 0.34
     - under 2
   * - ``cold_lock_us``
     - 4.70
     - 6.07
     - 5.89
     - 4.66, 6.03, 5.68
     - 8
   * - ``relock_us``
     - 1.19
     - 0.97
     - 1.12
     - 0.97, 1.02, 0.79
     - 1.5
   * - ``jitter_ps`` (estimate)
     - 0.97
     - 1.44
     - 1.14
     - 0.97, 1.43, 0.91
     - 2.5
   * - ``spur_dbc`` (quiet model)
     - -144.8
     - -133.8
     - -150.2
     - typical -146.1, slow -134.0, fast -147.8
     - -45 (stretch)
   * - ``spur_half_dbc`` (quiet model, 50 MHz)
     - -80.0
     - -56.3
     - -68.3
     - typical -63.3, fast -63.1
     -
   * - ``supply_step_mv``
     - 5.15
     - 6.08
     - 4.22
     - 5.1 at typical, 4.2 at fast
     -
   * - ``supply_slew_us``
     - 9.8
     - 9.8
     - 12.6
     - 10.7 at typical, 12.6 at fast
     -
   * - ``cpu_minutes``
     - 21.7
     - 24.4
     - 21.1
     - 12.3, 13.8, 12.2
     -

Every drift row is met at every corner. The ramp's peak is no longer at a
hand-off between banks. At typical the 17.4 ps comes at cycle 36,753, where
the period estimate moves from 33 to 32 steps and the lock point jumps by
12 ps on top of about 5 ps of tracking error. Four more changes between 33
and 32 steps up to cycle 39,697 give 15.8 to 17.2 ps. Within 50 cycles of
any of the 108 carries in the ramp the error stays under 12.8 ps. At slow the estimate holds
at 17 steps through the ramp, because the model carries only the first 22
stages, and the peak is 4.2 ps. At fast the peak of 10.6 ps does follow a
carry. From a cold lock at acquisition code 64 or 65, warming uses 49 to 54
units of the 64 on that side, which leaves 10 to 14 units (21 to 32 MHz).

Relock got slower at typical and fast. The slowest case at typical is a
gap with the reference back 0.49 cycle late and no frequency step. The
pull-in drives the tracking integrator past -24 LSB, the acquisition bank
carries down one unit, and the loop then needs the tracking code near 61 of
64. The proportional kicks hold the tracking bank at its top for about 35
cycles while the integrator climbs back to +24 LSB and carries up again, so
the case reaches 20 ps only 119 cycles after the gap. With 0.49 MHz units a
wrong carry cost 8 LSB, and with 2 MHz units it costs 39. The peaking at
fast nearly doubled, and the jitter estimate at fast rose from 0.91 to
1.14 ps, where the bias term dominates the oscillator noise (-96.0 dBc/Hz
at 1 MHz against -118.9 dBc/Hz for the tail's flicker noise next). We have
not traced either further, and both are listed in the open items.

The loop bench at typical on the same netlists gave an agreement of 56.1%
against the settling run, against 29.9% with 32 units, while its
transistor run drifted off the preset frequency (see the note on the 2 MHz
units).

The bench took 21.1 to 24.4 CPU minutes a corner, against 12.2 to 13.8 with
32 units, with other simulations loading the machine. Nothing was run unloaded
to split the rise between the load and the larger bank. Cheaper DCO and
counter models, a noise step of one reference cycle, and the first PVT window
standing in for the drift's room run and the noise's start period later
brought ``signoff sim signoff/ragvane.toml model --corner typical`` on the
schematic blocks from 35.7 to 24.7 CPU minutes (the TDC line 11.4 and 8.4 of
these) on a loaded machine, with every figure but the jitter unchanged (see
CI cost, section Model bench). The same command at slow then took 34.6 CPU
minutes, of which the TDC line took 13.2 and the Icarus cases with the bench's
own Python 7.2.

Results
-------

Every figure below comes from the model, with its parameters from the schematic blocks measured at the corner,
in the CI check run of this landing (``.ci/run`` on a clean clone, 8 cores), with the first launcher's lateness
near a ckv edge in the model's TDC. The jitter is an estimate from the device noise that ``oscillator_noise()``
measured at the corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - ``bandwidth_mhz`` (worst of 64 cold starts)
     - 1.86
     - 2.13
     - 1.92
     - 1.4 to 2.6
   * - bandwidth over the 64 starts
     - 1.86 to 2.03
     - 1.90 to 2.13
     - 1.92 to 2.05
     -
   * - ``peaking_db``
     - 0.74
     - 0.71
     - 0.75
     - under 2
   * - ``kdco_trk_error_pct``, ``kdco_acq_error_pct``
     - 2.24, 0.18
     - 4.47, 0.17
     - 2.18, 0.17
     - 10 (tracking)
   * - ``cold_lock_us``
     - 5.32
     - 6.37
     - 5.47
     - 8
   * - ``relock_us``
     - 1.04
     - 1.56 (open)
     - 1.09
     - 1.5
   * - ``jitter_ps`` (estimate)
     - 1.05
     - 1.13
     - 1.17
     - 2.5 at slow
   * - ``spur_dbc`` (quiet model)
     - -144.7
     - -140.1
     - -149.7
     - -45 (stretch)
   * - ``drift_phase_error_ps``, ``drift_restarts``
     - 18.9, 0
     - 19.3, 0
     - 12.2, 0
     - 20, 0
   * - ``cpu_minutes``
     - 32.0
     - 33.7
     - 33.4
     - 12 (budget)

At the lock point fref sits about half a period before a ckv edge, where the launcher leaves 5 to 7 ps earlier
than at the tdc bench's lead. The loop therefore settles that far off the lock boundary from which the phase
error is taken, which raises the drift case's largest error and makes the relock at slow miss its row with the
reference back on a ckv edge (open item, note on relock with the launcher's lateness at slow). The bench takes
32 to 34 CPU minutes a corner against its budget of 12, of which about 9 to 10 are the TDC measurement and 4 the
launch measurement (open item model_cpu).

Agreement
~~~~~~~~~

The loop bench compares the model with its two runs from their own starts. In the one loop bench that finished
on the single-edge TDC (keeper latch, typical, hand run, TDC measurement with nodesets), the model disagreed with
the settling run by 23.2% of the step and with the transistor run by 180%, against the 20% of model_agreement.
The transistor run starts within about 10 ps of lock, so a small absolute gap is a large share of its step. Slow
and fast have no agreement figure on this TDC (note on the settling run over its time-out).

What was not run
~~~~~~~~~~~~~~~~

* The sizing cases (``model_sizing``), which no row reads, on the single-edge TDC.
* The agreement at slow and fast, and the relock, jitter and spur cases from a K_DCO estimate instead of a
  preset (open item model_cases_preset).
