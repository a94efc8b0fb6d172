CI cost
=======

CI runs ``make test`` on a clean clone: the pytest tests, the logic testbench
in Icarus, and ``signoff run signoff/ragvane.toml``, which runs every bench
that a row reads at every corner and sample, several runs at a time. The
table below is from the CI check run of an earlier landing on an 8-core machine with an
empty home folder. It took 58 minutes of wall time in all, of which signoff
took 3140 s, against a budget of 45 minutes, and it ended in SIGNOFF FAIL:
the loop bench at slow stopped at its start probe, whose operating point was
still in the transient op after 10 minutes, and the drift ramp at slow
missed (open items loop_slow_probe and the drift row). The CPU minutes are
those that each bench prints as ``cpu_minutes`` (user and system time of its
ngspice runs and its own Python), as CI's table gives them. The machine ran
more ngspice runs than it has cores for most of the hour, so these figures
sit above those of a bench run alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Typical
     - Slow
     - Fast
     - Notes
   * - dco
     - 12.4
     - 12.4
     - 13.2
     - 128 acquisition units, well tied; budget 8
   * - tdc
     - 8.1
     - not printed
     - 7.5
     - stops at slow (see the TDC description)
   * - phase, nominal
     - 3.0
     - 2.3
     - 4.1
     - -
   * - phase, 10 mismatch samples
     - 3.0 to 4.1 each, 34.5 in all
     - 
     - 
     - row static_phase
   * - model
     - 23.2
     - 25.8
     - 23.4
     - old TDC line and thresholds 8.0, 10.5 and 7.1, the DCO's measurements 4.8, 4.8 and 5.1
   * - loop
     - 56.5
     - not printed
     - 63.8
     - settling run 17.8 and 23.1, transistor run 17.6 and 18.4; at slow the start probe timed out
   * - logic
     - 0.5
     - 
     - 
     - no corners

The printed total is 290.7 CPU minutes, with the slow tdc and loop runs not
counted. No fault is planted and no bank is drawn yet, so no fault rerun,
DRC, LVS or extraction is in the table, and CI's time is over its budget
(open item ci_time).

The longest single ngspice run was the loop bench's settling run at fast,
27.5 minutes of wall time, under the 40 minutes that one run may
take in CI.

Model bench
-----------

The model bench spends its time in four places: the block transients in
ngspice, the TDC line, the oscillator's device noise and drift, and the
Icarus cases. We ran it twice at typical on the schematic blocks, once on
commit ``b9549eb`` and once with the cheaper models and the shared windows
described below, each as ``signoff sim signoff/ragvane.toml model --corner
typical`` on an 8-core machine that other benches were loading. Only the
second tree was run at slow, where it took 34.6 CPU minutes (clock 1.64, DCO
5.43, TDC 13.21, noise 3.66, drift 3.40, Icarus and Python 7.23). Every part
below is the CPU minutes that the bench prints. The clock, DCO and TDC code
did not change between the runs, so their drop (by a quarter to two fifths)
is the machine's load, and the other rows carry the same load effect.

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - After
     - What changed
   * - clock
     - 1.58
     - 0.95
     - nothing
   * - dco
     - 5.18
     - 3.93
     - nothing
   * - tdc
     - 11.40
     - 8.35
     - nothing (being replaced by the threshold measurement)
   * - noise
     - 5.09
     - 2.96
     - start period taken from the PVT run
   * - drift
     - 3.72
     - 2.37
     - four runs at typical instead of five
   * - Icarus cases and the bench's own Python
     - 8.70
     - 6.15
     - cheaper DCO and counter models, noise step of 10 ns
   * - total
     - 35.67
     - 24.71
     -

Every figure of the after run equals the before run except the three
jitter figures (``jitter_ps`` 1.0025 to 1.0756, ``jitter_best_ps`` 0.9295
to 0.9337, ``jitter_from_20khz_ps`` 1.0024 to 1.0133), because the noise now
draws a different random sequence from the same seeds. The device noise,
the drift and every block figure in ``blocks.json`` are equal to the last
digit. The case verdicts, the transfer at every tone, the spurs, the drift
ramp and all 32 supply runs print the same lines.

Run case by case outside the bench, with the old and the new models side
by side at the same load, a quiet case took 19 to 36% less CPU time, the drift
ramp 40% less (159 s to 95 s) and a jitter case 39% less (38 s to 23 s).
The three changes are these.

* The DCO model counted bank units and checked the thermometer codes in
  loops of up to 128 steps in automatic functions on every bank event. It
  now uses ``$countones`` and one vector test, and the functions called on
  every event (``phase_at``, ``hz_at``, ``bank_hz`` and the rest) are static,
  since none of them waits or calls itself.
* The counter model woke every nanosecond to recompute its top bit. It now
  waits for the next multiple of 16 cycles or for a change of the
  oscillator's phase or frequency. Its top bit never steps back, so a phase
  jumped back over a multiple (the gap return) does not glitch it, which is
  what the old poll did in most cases. The 42 cases of the logic testbench
  (``tests/rtl/run.sh``) print the same verdict lines with the old and the
  new models.
* The DCO noise stepped every 1 ns. It now steps once a reference cycle,
  with the white frequency noise still kicked into the phase and the
  flicker held as a frequency offset over the step. The white part is a
  random walk whose spectrum does not depend on the step. Kicking the
  flicker into the phase every 10 ns would add a sawtooth of about a tenth
  of the white level above 10 MHz, which the test of the DCO model checks
  for.

The noise spectrum was compared in the open-loop DCO model at the typical
corner's noise (L(1 MHz) of -99.3 dBc/Hz, flicker corner 312 kHz), with 16
records of 164 us each sampled at 800 MHz from each model and seeds 1 to 16.
The rms time error in each band is below. Two sets of 8 records of the old
model differ by up to 2% in power above 1 MHz, and the spread below 1 MHz is
far larger, so the models agree within the records' own scatter. Below
100 kHz the loop takes out the oscillator's noise, and 10 to 50 MHz holds
about a fifth of the loop's jitter power (0.42 of 0.99 ps in jitter case 0).

.. list-table::
   :header-rows: 1

   * - Band
     - 1 ns steps (ps)
     - 10 ns steps (ps)
     - Power ratio
   * - 10 to 100 kHz
     - 50.0
     - 35.3
     - 0.50 +- 0.24
   * - 0.1 to 1 MHz
     - 3.83
     - 3.72
     - 0.95 +- 0.08
   * - 1 to 3 MHz
     - 0.701
     - 0.714
     - 1.04 +- 0.03
   * - 3 to 10 MHz
     - 0.388
     - 0.388
     - 1.00 +- 0.02
   * - 10 to 20 MHz
     - 0.175
     - 0.177
     - 1.02 +- 0.01
   * - 20 to 50 MHz
     - 0.135
     - 0.136
     - 1.02 +- 0.01

The worst jitter rose because alignment 5 had its period estimate move
from 30 to 31 steps at cycle 3407, inside the record, which steps the lock
point by 10 ps and puts 0.46 ps below 100 kHz. This is a property of the
alignment and not of the step. Alignment 5 run with other seed sets
moved its estimate once in three runs of the old model (to
2.33 ps) and twice in six of the new one (0.95 and 1.11 ps), and held at
31 in the rest (0.93 to 0.94 ps).

Two shared windows take out two ngspice runs at typical. The first window
of the DCO's PVT run is the mid code at the corner's own condition, from
the same start and step as the drift deck and the noise deck. At typical the
drift's 27 C, 1.2 V condition is that condition, so its frequency is taken
from the window (both runs gave 3090954710.3 Hz), and at every corner the
noise measurement's start period is read from the window's first 6 ns
(both gave 0.32356550 ns). At slow and fast the drift runs all five
conditions as before.

We tried two other savings and kept neither. The PVT bit frequencies from
small-signal capacitance (an AC deck on the same netlist at typical), with
codes 64, 96 and 0 pinned to the before run's windows,
moved the lower bits by 0.1 to 0.5 MHz, and the model then gave a relock of
1.02 us against 0.94, a bandwidth of 1.799 against 1.817 MHz and a peaking
of 0.72 against 0.63 dB, because the preset start lands on other codes. The
fine-bank gains from small-signal capacitance came out 50% and 33% high, as
the varactors see the swing. Shorter DCO windows do not hold either. After a
code change the frequency still moves by 0.1 to 2 MHz between the window's
first and its last nanosecond, so a shorter settling time moves the map.

This leaves the bench above its 12-minute budget. Without the TDC, the
after run took 16.4 CPU minutes at typical. Of these, 6.3 are the DCO and
drift transients, 3.0 the noise transients and 1.0 the clock path, for which
we found no cheaper run that gives the same figures. With the threshold measurement of about 2 minutes in place of the
TDC line, the bench will still take about 18 minutes a corner at that load.
