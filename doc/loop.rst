Closed loop on transistors
==========================

The loop deck puts the analog blocks of Ragvane on transistors and closes the
loop through the real logic, which runs in Icarus inside ngspice through
XSPICE d_cosim. It starts from preset codes with a known phase error and runs
35 reference cycles at FCW 31, and the last 10 cycles are judged.
``benches/loop.py`` builds the deck at one corner, runs it and prints the
lock figures.

The ``loop`` bench of ``signoff/ragvane.toml`` runs two decks in place of the
whole transistor loop, as the specification allows where the whole loop takes
over 30 minutes a corner (see Two-run scheme below). The whole transistor
loop in one run is the bench ``loop_full`` (``make loop-full``), which no row
runs.

``make loop`` runs the loop bench at typical with ``signoff sim``, whose exit
status is 1 whenever a row of the bench falls short or has no figure. The
list of open items does not apply there, so the target exits 0 only once every
loop row is met at typical, including ``settled`` and ``model_agreement``.

The deck
--------

The deck includes the corner header, the cells' netlist, the kit standard
cells and ``spice/dco.spice``, which sits a level above the leaf cells. The
blocks are wired exactly as on the chip, with no ideal source, switch, delay
or amplifier between them:

.. list-table::
   :header-rows: 1

   * - Part
     - Connection
   * - reference
     - pulse source (0 to vdd, 50 ps edges, 10 ns period, 50% duty) behind a
       kit ``sg13g2_buf_1``, whose output ``fref`` feeds the TDC start and the
       retimer
   * - oscillator
     - ``dco`` drives ``tank_p``/``tank_n`` into ``buffer``, whose output
       ``ckv`` is loaded by clk_out (50 fF of ``cparasitic``), the counter,
       the TDC stop line and the retimer
   * - sampling
     - counter ``q0`` to ``q4`` into the retimer. TDC ``q0`` to ``q63`` and
       the retimer's ``ckr``, ``r0`` to ``r4`` and ``f0`` to ``f4`` go through
       ``adc_bridge`` into d_cosim
   * - logic
     - ``ragvane_cosim`` (``build/rtl/ragvane_cosim.vvp``), one input vector
       and one output vector in the order of the logic's documentation
   * - bank drivers
     - each bank bit leaves d_cosim through ``dac_bridge`` into a kit
       ``sg13g2_inv_1`` whose output is the bank control. The wrapper already
       gives the complements. The settling deck has none (see Two-run scheme)
   * - configuration
     - FCW, ``preset_en`` and the preset PVT and acquisition codes come from
       ``d_pullup`` and ``d_pulldown``

PHE, mode and ``cal_fail`` also pass through ``dac_bridge``, into 1 fF
loads, so that the waveform shows what the logic computed.

Every XSPICE delay is set, since the defaults are 1 ns:

=====================  ==================================================
Model                  Setting
=====================  ==================================================
``adc_bridge``         threshold vdd/2, rise and fall delay 1 ps
``d_cosim``            ``delay=10p queue_size=256``
``dac_bridge``         0 to vdd, t_rise and t_fall 50 ps, input load 1 fF
``d_pullup``           load 1 fF
=====================  ==================================================

Each analog block has its own supply source at ``{vdd}``, so the power in
lock can be split by block. The kit buffer and inverters sit on a separate
source (``vdrivers``), which is left out of the power figure.

The run uses trap integration, a maximum step of a fiftieth of a ckv cycle
(6.45 ps at 3.1 GHz, a 25th in the settling deck) and
``set num_threads=1``. A shunt from every node to ground gives the dynamic
TSPC nodes a DC path for the operating point: ``rshunt=1e10`` (0.1 nS) in the
transistor deck and ``rshunt=1e12`` in the settling deck. The block benches
use 1e9, but in the loop that shunt pulled the DCO 16 MHz below the frequency
that the tuning decks measure at the same codes (note on the shunt and the
DCO frequency), and with the acquisition well tied 1e12 left the transistor
deck at slow without an operating point. Any XSPICE device
makes ngspice lower ``trtol`` from 7 to 1, which our A devices (the logic and
its bridges) do not need, so the deck sets ``xtrtol=7`` and the analog blocks
are integrated as in the block benches. The run stops 7 ns after the last
fref edge, after the falling ckr edge at which its count and PHE are read.

Start
-----

The deck starts from an operating point, not from ``uic``, so every bias node
of the buffer and the DCO begins at its DC value. Four things are preset:

* The bank controls are held at the preset codes with ``.ic`` for the
  operating point. d_cosim drives zeros until its first input event, so
  without this the operating point would see every bank at its large
  capacitance. The reset input falls at 20 ps, which makes d_cosim evaluate
  and drive the preset codes from then on.
* The tank nodes get a small ``.ic`` offset, amplitude/(2 coil_q) either side
  of 0.7 V. At the operating point this puts the coil current of a 1 V
  differential swing through the coil's series resistance, so the tank starts
  with its final energy.
* The reset is released at 5 ns, after the retimer's power-up pulse on ckr
  and before the first fref edge at 10 ns.
* The TDC's 56 decision latches are held with ``.ic`` at a stored 0
  (``high`` low, ``low`` high), the state that the tdc bench starts them in.
  Neither deck finds its operating point by plain Newton iteration, and gmin
  and source stepping drop nodesets. Left free, the latches came out of
  source stepping at their metastable point, 0.58 V on both sides with every
  TDC output at 1.03 V, and the settling deck stopped on a singular matrix
  on the way there. The four launchers' ``qb`` nodes are held high in the
  same way. They float between reset pulses, and in the transistor deck the
  0.1 nS shunt pulled the reference launcher's ``qb`` to 0.36 V, which fired
  the start line at the operating point and left the deck without one.

The preset codes come from ``ragvane.tuning.tune`` at the bench's corner: the
PVT and acquisition codes nearest 3.1 GHz with the tracking bank at mid-code.
The logic shows the presets on its outputs from reset, realigns whole cycles
on its first loop sample and goes through 8 cycles of acquisition and 14 of
tracking gear 1 before the final gear.

Because whole cycles are dropped, only the fraction of a cycle at the first
fref edge sets the start error. A probe run of the same deck, with fref's
first edge at 10 ns and stopped 0.6 ns later, gives the ckv edges up to that
point. The bench then delays fref so that its first edge falls 0.28 of a
period before a rising ckv edge. In lock fref falls half a period plus the
TDC's own offset before an edge, so the start is at least 0.22 cycle (71 ps)
from lock. Everything before the first fref edge is the same in both runs,
so the placement holds to a fraction of a picosecond.

Measurements
------------

The run writes its waveforms with ``wrdata`` (``wr_singlescale``,
``wr_vecnames``), and ``ragvane.waveform`` does the edge and phase work. Every
edge is the vdd/2 crossing with a hysteresis of vdd/5.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``wander_ps``
     - peak-to-peak phase error over the last 10 reference cycles. The phase
       error of cycle n is the time from fref edge n to ckv rising edge
       b + 31 n, where b is the first ckv edge after the first fref edge
   * - ``start_error_ps``
     - distance of the first phase error from the mean of the last 10
   * - ``phase_slope_ps_per_cycle``
     - least-squares slope of the phase error over the last 10 cycles
   * - ``settled_phe_steps``
     - largest PHE that the logic showed over the last 10 cycles, in TDC
       steps (PHE in cycles times the ckv period over ``tdc_step_ps``)
   * - ``tdc_step_ps``
     - slope of the time from each fref edge to the next rising ckv edge
       against the TDC's first rising-edge code, over every cycle of the run
   * - ``count_errors``
     - reference cycles whose count sample differs from the ckv edges counted
       in the waveform
   * - ``power_mw``
     - supply power of DCO, buffer, counter, retimer and TDC over the last 10
       reference cycles, also printed per block
   * - ``*_time_per_step_ms``
     - ngspice's transient analysis time over its accepted time points
   * - ``*_wall_minutes``, ``*_cpu_minutes``
     - wall time and CPU time (user and system) of the run's ngspice process
   * - ``bench_cpu_minutes``
     - CPU time of every ngspice run of the bench, tuning and clock path
       included
   * - ``preset_pvt``, ``preset_acq``, ``preset_mhz``
     - preset codes and the DCO frequency that the tuning run measured there
   * - clock path figures
     - from ``ragvane.clockpath.measure`` at the same corner (see the clock
       path documentation)

The logic's PHE is zero at its lock point, which lies halfway between two
adjacent TDC codes, so a loop that hunts across one code boundary reads half
a step either way, and a loop held at one code reads half a step. The
``settled`` row holds ``settled_phe_steps`` to one step at every corner. A
PHE that sits several steps out while the phase creeps, as at fast in the
first loop, fails it even where the wander is small. The step comes from
the run itself, so that it follows the TDC at each corner. We read the TDC
snapshot that the logic captured after each fref edge, decode its first
rising edge as the logic does (a three-tap majority vote, then the first
stage that sees ckv high again) and fit a line through code and delay.

For the count check the counter is read once, three ckv cycles before the
first fref edge. For each fref edge we take the sample that the logic uses,
by the fraction from the waveform (``r`` between 0.25 and 0.75 of a cycle,
``f`` otherwise), read it at the falling edge of ckr where the logic captures
it, and compare it with the counter reading plus the rising ckv edges up to
the falling edge that took the sample. A count that is off by one in every
cycle is caught as well.

``NAME_cycles.csv`` in the run folder lists the phase error of every cycle
beside the PHE that the logic showed at the same capture. That PHE belongs to
the sample two cycles earlier.

Two-run scheme
--------------

The whole transistor loop of 25 cycles took 34.6 minutes at typical on a
loaded machine (see Results), and the first loop's 35 cycles took 36.9
minutes on an idle one. A CI run goes 1.5 to 2 times slower than an idle
one, so the whole loop would pass the 30 minutes that a corner may take and
the 40 minutes that any one run may take in CI. The ``loop`` bench therefore
runs two decks side by side at every corner, and each figure names its run:

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks
     - Start
     - Figures
   * - settling run, 35 cycles
     - oscillator and counter behavioural, fitted at the corner, and no bank
       drivers. Buffer, retimer, TDC and the fref driver on transistors
     - 0.28 cycle before a rising ckv edge, as above
     - ``wander_ps``, ``start_error_ps``, ``phase_slope_ps_per_cycle``,
       ``settled_phe_steps``, ``tdc_step_ps``, ``settling_count_errors``
   * - transistor run, 10 cycles
     - every block on transistors, the same deck as the whole loop
     - 0.5 cycle before a rising ckv edge, within a few tens of ps of lock
     - ``count_errors``, ``correction_ps``, ``correction_right_sign``,
       ``power_mw`` and the power of each block

Both runs also print their ``time_per_step_ms``, ``wall_minutes`` and
``cpu_minutes`` with the run's name in front.

The behavioural oscillator (``behavioural_dco`` in
``spice/loop_behavioural.spice``) integrates its frequency into a phase and
drives the tank nodes with a sine. Its frequency rises with the voltage on
each bank control, read where the logic's ``dac_bridge`` drives the kit
inverters in the transistor deck, so a high input is a unit at its small
capacitance. Its frequency at the preset codes and its acquisition and
tracking gains are the ones that the tuning runs measured on the transistor
DCO at the same corner, and its amplitude is half the measured differential
peak. The dithered unit ``td`` is one tracking unit, as in the tracking bank.
The PVT code keeps its preset in the run, so the PVT gain is a round 4 MHz
that cancels at the preset. The behavioural counter's clock-to-output delay
is the counter's settling time from the clock-path run, less 10 ps for its
output bridge, which adds about 12 ps.

The settling deck leaves out the 104 kit inverters in front of the banks,
since the behavioural oscillator only reads a voltage, and with them the
``.ic`` on the bank controls. Its phase integrator starts at time zero, so
the codes at the operating point do not matter. It takes a maximum step of
a 25th of a ckv cycle. The fiftieth is there to hold an LC tank's
frequency under trap, and the behavioural oscillator integrates its
frequency exactly. The transistor decks keep the fiftieth. See the note on
the settling run's time for the profile behind these settings.

The transistor run checks what only the transistors can show in ten cycles:
the count that the retimer hands the logic (``count_errors``) and the sign of
the correction. ``correction_ps`` is the move of the waveform's phase error
from the first PHE after the whole-cycle realignment to the end of the run.
A positive PHE means ckv lags, so the loop must bring the ckv edges earlier,
and ``correction_right_sign`` is 1 when the move opposes the PHE.

Where the whole transistor loop of 25 cycles runs within 30 minutes a corner
under CI load, it is to run at that corner in place of the two runs.

The settling run was cut to 25 cycles for a while. With the present DCO and
logic, at slow it started 90 ps from lock and the phase was still moving
2.6 ps a cycle at cycle 25, so the wander over the last ten cycles was 26.1 ps
against the 20 ps of lock_corners (``signoff sim signoff/ragvane.toml loop
--corner slow``, settling run, schematic with the oscillator and counter
behavioural). The run is therefore back at 35 cycles, which the first loop
used at every corner.

Run time
--------

A PSP MOSFET costs about 8 us per Newton iteration here, and the decks take
about 4 iterations per time step, so device evaluation sets the run time.
The single-edge TDC holds 2080 of the settling deck's 2315 devices, and the
settling deck keeps it on transistors, so the TDC sets nearly all of its
cost per step. Its savings come from the step count, as the note on
the settling run's time explains.

Short profile runs at typical on the earlier line TDC, which chose the
settling deck's trtol and step (the first 13.5 ns of each deck, fref at
10.1 ns, schematic, three decks at a time on a machine that other jobs also
loaded). The same choice on the single-edge TDC is in the note on the
settling run over its time-out.


.. list-table::
   :header-rows: 1

   * - Deck
     - Accepted points
     - Rejected points
     - Newton iterations
     - Transient time
   * - settling, as in the first loop (trtol 1, a 50th, drivers)
     - 2,384
     - 244
     - 10,006
     - 104.0 s
   * - settling, trtol 7
     - 2,266
     - 0
     - 8,856
     - 103.2 s
   * - settling, trtol 1, a 25th
     - 2,000
     - 788
     - 10,589
     - 110.3 s
   * - settling, trtol 7, a 25th
     - 1,258
     - 20
     - 5,317
     - 62.9 s
   * - settling, trtol 7, a 16.7th
     - 992
     - 211
     - 5,582
     - 67.1 s
   * - settling, trtol 7, a 25th, no bank drivers
     - 1,261
     - 39
     - 5,332
     - 51.9 s
   * - whole, trtol 1, a 50th
     - 2,191
     - 182
     - 9,265
     - 133.1 s
   * - whole, trtol 7, a 50th
     - 2,125
     - 0
     - 8,464
     - 124.8 s

Against the first deck, the settling deck with trtol 7 and a 25th moved
every ckv edge by at most 1.03 ps and left the TDC snapshot at fref
unchanged. In the whole deck trtol 7 moved the ckv edges by up to 1.36 ps
after 13.5 ns.

Results
-------

The loop bench with the single-edge TDC and its keeper latch, in the previous landing's CI check run (``.ci/run`` on
a clean clone, 8 cores, schematic, oscillator and counter behavioural in the settling run). At fast the settling
run had not finished after its 40-minute time-out, so the bench printed nothing there. In this landing's CI check
run the settling run passed its time-out at all three corners, with the model bench loading the machine more, so
the bench printed no figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
   * - wander over the last 10 cycles, start error
     - 4.16 ps, 91.5 ps
     - 3.78 ps, 128.2 ps
   * - settled PHE, TDC step in the run, settled position
     - 0.60 steps, 10.58 ps, -20.4 ps
     - 0.49 steps, 15.47 ps, -57.5 ps
   * - count errors of the transistor and settling runs
     - 0, 0
     - 0, 1
   * - analog power (transistor run), of it the TDC
     - 11.45 mW, 0.85 mW
     - 10.58 mW, 0.73 mW
   * - correction of the transistor run
     - +7.4 ps, right sign
     - +40.6 ps, right sign
   * - agreement_pct (settling run, transistor run)
     - 20.5%, 180%
     - 44.9%, 248%
   * - settling run: CPU and wall minutes
     - 37.0, 39.0
     - 33.9, 35.3
   * - transistor run: CPU and wall minutes
     - 30.7, 30.9
     - 29.3, 29.4
   * - whole bench, CPU minutes
     - 94.9
     - 92.5

An earlier hand run at typical, with the TDC measurement holding the rest state by nodesets, gave the same lock
figures and an agreement of 23.2%. The settled positions lie about 18 ps and 25 ps from the phase bench's -4.9 ps
and -32.5 ps at typical and slow (open item phase_composition_gap). The slow settling run counted one error, which no row reads
and which was not traced (the count sample at the wrap, open item count_margin, is the known candidate).

Behavioural blocks
------------------

``spice/loop_behavioural.spice`` also holds the stand-ins for the buffer,
retimer and TDC, with the same ports as the blocks. They were used to close
the loop around the real logic before the blocks existed, and then each block
was swapped in on its own (see the ``loop-*`` notes). No figure comes from
them, and the transistor run never includes the file.
