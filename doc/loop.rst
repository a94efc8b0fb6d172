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
The TDC holds 986 of the whole loop's about 1,760 MOSFETs, and the settling
deck keeps it on transistors, so the settling deck costs about 0.7 of the
whole deck per step. Its savings come from the step count, as the note on
the settling run's time explains.

Short profile runs at typical (the first 13.5 ns of each deck, fref at
10.1 ns, schematic, three decks at a time on a machine that other jobs also
loaded):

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

The present loop bench (35-cycle settling run, the DCO with 4 um bias channels
and no tail capacitor, the logic with lock detect, K_DCO estimate and
registers) ran in a check run of CI (``.ci/run`` on a clean clone, 8 cores,
schematic, oscillator and counter behavioural in the settling run):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - wander over the last 10 cycles, start error
     - 2.1 ps, 76.2 ps
     - 21.0 ps, 116.8 ps
     - 5.2 ps, 80.4 ps
   * - settled PHE, phase slope
     - 0.55 steps, -0.24 ps a cycle
     - 360 steps (a count glitch, below)
     - 2.78 steps, -0.58 ps a cycle
   * - count errors, analog power (transistor run)
     - 0, 15.19 mW
     - 0, 13.01 mW
     - 0, 16.83 mW
   * - correction of the transistor run
     - +0.46 ps (too small to judge a sign)
     - -14.5 ps, right sign
     - +30.5 ps, right sign
   * - agreement_pct (settling run, transistor run)
     - 29.7%, 172%
     - no figure (no TDC edges at slow)
     - 26.5%, 82%
   * - settling run: time per step, wall minutes
     - 46.8 ms, 25.1
     - not read
     - 54.1 ms, 31.3
   * - transistor run: time per step, wall minutes
     - 65.8 ms, 20.6
     - not read
     - 69.4 ms, 21.9

At slow the settling run had locked by cycle 26, and at cycle 30 the count
wrapped and the early count sample read 16 for 0, which the logic took. The
note on the count sample at the wrap gives the cause. The phase detector now
passes on only the fraction of such a lone sample, and a rerun of the slow
loop bench with it (``signoff sim signoff/ragvane.toml loop --corner slow``,
the same deck otherwise) gave a wander of 0.86 ps from a start of 112.4 ps,
settled PHE 1.53 steps (PHE holding +17/256 cycle), no count error, 13.01 mW,
35.9 ms a step and 19.4 minutes for the settling run. Typical and fast were
not rerun with the guard, which acts only on a sample that jumps whole
cycles, and none did there.

The table below is from the earlier bench (25-cycle settling run, the first
DCO core and the first logic). All figures below are from the schematic (no
extraction). The loop bench rows come from ``signoff sim signoff/ragvane.toml loop --corner CORNER``, one
corner at a time on a machine that other simulations loaded to a load
average of 8 to 13 on 8 cores, so the times are close to those under CI
load. Time per step is ngspice's transient analysis time, which runs on the
wall clock, over its accepted points. CPU minutes are the user and system
time of the ngspice process.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Cycles
     - Blocks
     - Time per step
     - Wall, CPU minutes
     - Figures
   * - loop bench, settling run
     - typical
     - 25
     - oscillator and counter behavioural, no bank drivers, the rest
       schematic
     - 35.9 ms (22,902 points)
     - 13.8, 12.1
     - wander 12.7 ps, start error 81.4 ps, slope +1.15 ps a cycle, settled
       PHE 1.67 steps, TDC step 9.03 ps, no count error
   * - loop bench, transistor run
     - typical
     - 10
     - schematic
     - 51.0 ms (18,320 points)
     - 16.1, 14.1
     - no count error, correction -3.4 ps of the right sign, 15.45 mW (DCO
       6.38, buffer 3.14, counter 0.55, retimer 0.75, TDC 4.64)
   * - loop bench, settling run
     - slow
     - 25
     - oscillator and counter behavioural, no bank drivers, the rest
       schematic
     - 53.3 ms (23,071 points)
     - 20.7, 14.3
     - wander 11.7 ps, start error 87.3 ps, slope +1.08 ps a cycle, settled
       PHE 2.46 steps, TDC step 14.3 ps, no count error
   * - loop bench, transistor run
     - slow
     - 10
     - schematic
     - 68.0 ms (18,324 points)
     - 22.4, 16.5
     - no count error, correction -12.8 ps of the right sign, 13.0 mW (DCO
       6.25, buffer 2.47, counter 0.48, retimer 0.65, TDC 3.16)
   * - loop bench, settling run
     - fast
     - 25
     - oscillator and counter behavioural, no bank drivers, the rest
       schematic
     - 50.7 ms (24,729 points)
     - 21.1, 20.9
     - wander 9.5 ps, start error 110.2 ps, slope +0.71 ps a cycle, settled
       PHE 6.83 steps, TDC step 6.45 ps, no count error
   * - loop bench, transistor run
     - fast
     - 10
     - schematic
     - 55.8 ms (18,328 points)
     - 17.4, 17.4
     - no count error, correction +42.8 ps of the right sign, 17.5 mW (DCO
       6.87, buffer 3.83, counter 0.63, retimer 0.86, TDC 5.26)
   * - ``make loop-full``, whole loop
     - typical
     - 25
     - schematic
     - 51.7 ms (39,615 points)
     - 34.6, not printed
     - over the first 24 cycles: wander 11.8 ps, start error 74.3 ps, PHE
       +20/256 cycle (2.8 steps) at the end, no count error
   * - first loop, settling run
     - typical
     - 35
     - oscillator and counter behavioural, bank drivers, the rest schematic
     - 44.5 ms (62,808 points)
     - 46.9, not printed
     - in CI, wander 5.3 ps and start error 80.4 ps
   * - first loop, whole loop
     - typical
     - 35
     - schematic
     - 37.9 ms
     - 36.9, not printed
     - wander 12.4 ps, start error 130.6 ps, no count error, 15.4 mW

The loop bench used 31.2 CPU minutes in all at typical, 36.5 at slow and
44.4 at fast, with the tuning and clock-path runs and both start probes. Its
two runs ran side by side, so the bench took about 24 minutes of wall time
at typical.

The whole-loop run stopped 3 ns after the last fref edge, before the falling
ckr edge at which the bench reads the last count, so the bench stopped
without printing. Its figures were read with the bench's own functions over
the first 24 fref edges. Its run time is what matters here: 34.6 minutes
for 25 cycles at typical, over the 30 minutes of a corner. A second
whole-loop run at typical, beside the slow and fast loop benches and other
jobs, had not finished after 40 minutes and was stopped by the bench's run
limit. So the two runs stay at every corner.

At typical the settling run's phase error rises from 90 ps to 175 ps within
about 20 cycles and then comes back at about 0.5 ps a cycle. The logic's
PHE passes zero near cycle 19 and sits at +12/256 cycle, one code past the
lock point's two codes, for the last five cycles (its period estimate is 32
steps, so a code is 8/256). The wander row is met, but ``settled`` is not:
after 25 cycles the loop is still coming back from its overshoot. The whole
transistor loop of 25 cycles shows the same shape, ending at +20/256. The
overshoot is the one that the note on the TDC in the loop describes, a
phase detector steeper near lock than the logic's period estimate implies.

At slow the phase error rises from 90 ps to 179 ps by cycle 19 and then
creeps up by about 0.3 ps a cycle. PHE holds -6/256 cycle from cycle 19 on,
about half of one code (the period estimate there is about 23 steps, so a
code is about 11/256), which is the hunt inside one code that a settled loop
shows. The last ten PHE readings still include -28/256 at cycles 16 and 17,
so ``settled`` reads 2.46 steps. At both corners the loop needs more than
25 cycles from a start of 80 to 90 ps before its last ten PHE readings lie
within one step of the lock point.

At fast the first loop's fault is still there. PHE climbs to +35/256 cycle
by cycle 20 and holds it to the end, about seven steps past the lock point,
while the phase error sits near 201 ps and falls by about 0.5 ps a cycle.
The wander (9.5 ps) meets its row, and ``settled`` (6.83 steps) does not.
In the transistor run at fast the phase error moves by about 7 ps a cycle
from the first cycle, before the logic has acted (the preset codes measured
3098.3 MHz, 1.7 MHz under 3.1 GHz), so its correction of the right sign
there says little about the loop.

Behavioural blocks
------------------

``spice/loop_behavioural.spice`` also holds the stand-ins for the buffer,
retimer and TDC, with the same ports as the blocks. They were used to close
the loop around the real logic before the blocks existed, and then each block
was swapped in on its own (see the ``loop-*`` notes). No figure comes from
them, and the transistor run never includes the file.
