Loop logic
==========

The loop logic turns each reference edge into a phase error and the phase
error into bank codes. It runs on ckr, the reference retimed to the
oscillator, and sees three things per edge: the vernier snapshot ``tdc_q``,
and the two count samples ``r`` and ``f`` from the retimer. It also tells
the TDC what to convert next, a normal conversion or one of the period and
zero conversions from which it learns the oscillator period. From these we
build the oscillator phase in cycles, compare it with the reference
accumulator R_R, filter the error with a PI filter, and drive the PVT,
acquisition and tracking banks. A sequencer walks the loop through a PVT
search, a DCO gain estimate, acquisition and two tracking gears. Lock
detection, a reference-loss detector that runs on the oscillator side, and a
small register block on its own clock complete the logic.

The RTL is in ``rtl/``, one module per file, and is plain synthesisable
SystemVerilog (Yosys with ``read_slang`` reads it without a warning).

Pipeline and latency
--------------------

The snapshot and both count samples are captured on the falling edge of ckr,
about 5 ns after fref, when every arbiter has resolved. The same edge sets
the TDC mode for the next conversion. The next rising edge decodes the
snapshot, and the rising edge after that computes the phase error, runs the
filter and registers the bank controls. The banks therefore move just after
reference edge n + 2 for the phase measured at edge n, and the loop gains
are sized for those two cycles (see Loop gains). The period estimate takes
the registered decode, so it runs a cycle behind the loop.

.. list-table::
   :header-rows: 1

   * - Edge
     - Work
     - Time to the next stage
   * - ckr falling, cycle n
     - capture ``tdc_q``, ``r``, ``f``, set ``tdc_span`` and ``tdc_zero``
     - half a cycle
   * - ckr rising, n + 1
     - edge decode
     - one cycle
   * - ckr rising, n + 2
     - fraction, phase, PHE, filter, bank registers
     - banks move

The half-cycle path from the falling-edge capture is a timing exception that
the flow has to see. The path into the bank registers (a multiply for the
fraction, the phase subtraction, the filter multiply and the thermometer
compare) is the long one.

Phase measurement
-----------------

Edge decode
~~~~~~~~~~~

The TDC has 56 stages and carries one edge per conversion. Stage i reads 1
when the stop edge reached it before the start edge, so a conversion is a
thermometer code 0...0 1...1, and its first 1 sits at stage k when the edge
lies between stages k-1 and k. ``tdc_decode`` reads that edge as k - 1/2
steps and reports it in half steps, ``position = 2k - 1`` (1 to 109). A
snapshot of all ones (the edge below stage 0) reads 0 with ``below`` set, and
one of all zeros (beyond the last stage) is not found and reads 111.

A three-tap majority vote along the snapshot first removes a lone bubble
next to the edge (stages 0 to 5 reading 0 0 1 0 1 1 give k = 3). A
priority tree then finds the first 1: six levels of pairs, each keeping the
lower half's answer when that half holds a 1. It replaces the loop over 64
stages of the first logic, which was 25 cells deep (see Timing).

Period estimate
~~~~~~~~~~~~~~~

The logic needs the ckv period in TDC steps, and the TDC measures it
itself. ``tdc_normalise`` drives two mode inputs of the TDC, changed on the
falling edge of ckr right after the snapshot is captured, so they stand
still from before the next fref until that conversion is captured:

=================  ==================  =====================================================
``tdc_span``       ``tdc_zero``        Conversion
=================  ==================  =====================================================
0                  0                   normal: fref to the first rising ckv edge after it
1                  0                   span: one ckv period (two successive ckv edges)
0                  1                   zero: nothing (both lines launched from one ckv edge)
=================  ==================  =====================================================

Every conversion also carries the line offset, so the period is the span
reading less the zero reading. Both are averaged in 1/16 half step: the
first 16 readings as a plain mean, refreshed whenever their count reaches a
power of two, and later ones as a running mean that takes a sixteenth of
each new reading. The estimate is the difference, clamped to 16 to 64 steps,
and starts at a seed of 64 steps with a zero of 0, or from the preset
readings at a preset start (see Preset start). Only reset clears it, so it
is held across reference gaps and restarts, and because readings keep coming in lock it follows the TDC step as the supply and
temperature move it. For example, at 8 ps and 3.1 GHz the zero conversion
reads half step 1 and the span half step 81, so P = 80 half steps, 40 steps.

The schedule:

* Nothing is launched in the first two samples after reset or after a
  reference gap, nor during the PVT search and the K_DCO estimate, whose
  phase counts must see every cycle, nor while a preset start pulls in.
* While the sequencer waits for its readings and until the first span
  reading is in, a zero conversion comes first and then spans follow as fast
  as the neighbour rules below allow, with one more zero after each span
  used. The sequencer leaves after 8 span readings or 256 cycles. A span and
  a zero come about every 9 cycles, so the search starts at cycle 76 of the
  logic bench's cold31 case (88 in period_edge31, where fref starts 2 ps
  before an edge).
* After that a span is due every 16 cycles and a zero 8 cycles after it.
  A due span waits for a cycle in which it may go.

A span launched with fref inside the launcher's aperture can read long, by
up to most of a period, so a span is only launched, and only used, where
fref sits more than a quarter cycle from a ckv edge. The logic judges this
from the normal conversions around it. A span at cycle m is launched only
when m-3, m-2 and m-1 are normal conversions, and when the position at m-2
plus twice the slip from m-3 to m-2, taken modulo the period, lies between
5/16 and 11/16 of a cycle after the zero. The conversion at m+1 is forced
normal. The reading is used only when the slip from m-2 to m-1 places fref
at m between a quarter and three quarters of a cycle, and the conversion at
m+1 agrees with that slip to within an eighth of a cycle, so a DCO that
slips half a cycle a reference cycle cannot alias. The very first span has
no estimate to place fref with, so it is launched blind and judged by its
own reading. After a preset start the preset readings place it.

A DCO close to a multiple of the reference hardly slips, and if fref sits
near its edges no span is ever used. For example, a DCO at 3.10002 GHz
with fref 2 ps before an edge slips 0.06 ps per cycle. While it waits, the
sequencer therefore moves the PVT code by 8 (about 32 MHz) whenever 16
samples pass without a new reading, and back again after 16 more, which
makes the phase sweep about a third of a cycle per reference cycle.

Conversion cycles
~~~~~~~~~~~~~~~~~

A cycle given to a span or zero conversion has no fraction. R_R still
advances by FCW, because the reference does, but PHE holds its last value
and every loop register holds: the filter does not step, the banks and the
modulator stand still, and the sequencer, the K_DCO estimate and the lock
detector do not take the sample. Holding the oscillator phase instead would
make PHE read a whole cycle low at FCW 31, where R_R moves by 31 modulo 32
(DR-49). The logic bench case quiet31 runs a preset start at FCW 31 with 19
span conversions in lock, and the tracking code never moves by more than 3
from one cycle to the next.

Fraction and oscillator phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fraction is measured from the zero,
``frac = (16 position - Z) * recip >> 16`` in 1/256 cycle, where Z is the
zero in 1/16 half step and ``recip`` is round(2^20 / P) for the estimate P
rounded to whole half steps, from a table of 97 entries. The table and the
lock point are registered, so they follow the estimate one cycle later. The
oscillator phase follows the retimer's equations, with every number in
cycles modulo 32 and 8 fractional bits:

=====================  ======================
Fraction               Phase
=====================  ======================
0.25 to 0.75           ``r - frac``
above 0.75             ``f + 1 - frac``
below 0.25             ``f - frac``
=====================  ======================

PHE is ``R_R - phase``, wrapped to [-16, 16) cycles as a 13-bit two's
complement number.

Lock point
~~~~~~~~~~

The loop locks on the stage boundary nearest to half a period after the
zero, for odd and even estimates alike (DR-33): the boundary at stage j,
with 2j the even half step nearest to Z + P/2 (a tie goes to the later
one). R_R advances by FCW each cycle, and its fraction is one less the
fraction of that boundary, because the phase at fref is the count less the
fraction. Both are recomputed whenever the estimate changes. The positions
that the TDC can report are odd half steps, so the lock point always falls halfway between two of them
and PHE never reads zero. In lock the snapshot alternates between positions
2j-1 and 2j+1, which puts the true ckv edge on the threshold of stage j. For
example, with P = 80 half steps and Z = 1, the boundary is stage 21, R_R's
fraction is 256 - 131 = 125, the readings alternate between positions 41 and
43 (fractions 128 and 134), and PHE alternates between -3 and +3.

Whole-cycle realignment
~~~~~~~~~~~~~~~~~~~~~~~

On request only R_R's integer part moves. We pick it so that PHE lands in
[-1/2, 1/2) cycle and leave the fraction at the lock point. The sequencer asks
for this at the end of the DCO gain estimate, on the first loop sample of a
preset start, on the first normal conversion after a reference gap, and on a loss of
lock with every bank in range. The realigned PHE is already used in the
sample that asks for it.

Count glitches
~~~~~~~~~~~~~~

A count sample whose flops catch the counter inside their setup window reads
a whole number of cycles wrong, 16 when bit 4 is caught at the wrap. At slow
the falling-edge count flops sample only about 30 ps after the counter settles,
and a settling run saw exactly that (see the note on the count sample at the
wrap). The phase detector therefore passes on only the fraction of a sample
whose PHE jumps by three quarters of a cycle or more from a previous PHE
within a quarter cycle of zero, and does so for one sample at a time, so a
jump that is still there a sample later reaches the filter and the lock
detector as it is. A real jump that large near lock needs a frequency step of
about 75 MHz, which the second sample still shows. The logic bench cases
count_glitch and count_glitch32 flip bit 4 of both count samples at one edge
in lock, and fail without the guard.

Loop filter
-----------

``loop_filter`` is a PI filter whose output is ``alpha * PHE`` plus an
integrator that takes ``rho * PHE`` each cycle, counted in LSB of the bank
that the current mode tunes. The proportional term is held with 12
fractional bits of an LSB and the integrator with 16, so no integrator input
is lost. The nominal gains come from ``model/gains.py`` and are parameters of
the filter, alpha in sixteenths and rho in 256ths. The filter uses each one
times its register trim (1 at reset) times its bank's K_DCO scale (see
below), rounded to whole sixteenths or 256ths:

===================  =========  ==========  ===============  ===========  ============
Gear                 Bank       K_DCO       alpha            rho          Bandwidth
===================  =========  ==========  ===============  ===========  ============
acquisition          acq        2.4 MHz     73/16 = 4.56     25/256       3.0 MHz
tracking gear 1      trk        60 kHz      4026/16 = 251.6  1946/256     5.0 MHz
tracking gear 2      trk        60 kHz      2174/16 = 135.9  567/256      2.0 MHz
===================  =========  ==========  ===============  ===========  ============

The acquisition word is rounded to whole units, and the tracking word keeps
5 fractional bits for the modulator. The integrator is clamped at 80
acquisition units or 64 tracking LSB.

Changes of gear keep the DCO frequency still:

* When the tracking bank takes over from the acquisition bank, the
  acquisition bank is set to its integrator's level, rounded, without the
  proportional term. The tracking integrator starts at the rounding residue
  in tracking LSB (at most half a unit, about 17 LSB at the nominal ratio),
  so tracking gear 1 takes over the proportional action at once. Freezing the
  acquisition bank with the proportional term in it could leave it a whole
  unit (33 LSB) off, past the carry limit (see the note on the acquisition
  hand-over).
* On any other change of bank the old bank freezes at its last code and the
  integrator starts at minus the proportional term, so the new bank starts at
  its mid code (64 or 32).
* At the shift from tracking gear 1 to gear 2 the integrator takes the change
  of the proportional term, and the shift sample still integrates with the
  old rho, so the output is exactly what gear 1 would have given.
* At a preset start no loop is running yet. The integrator starts at the
  preset acquisition level alone, so the first sample already pulls the phase.
  With the offset instead, the acquisition gear did not move the code at all
  in its 8 cycles (see the note on preset pull-in). The integrator then holds
  still for the rest of the preset acquisition, so that gear only pulls the
  phase in and the frequency stays where the preset codes put it. The
  tracking bank sits at ``preset_trk`` through the acquisition, and at the
  hand-over the tracking integrator starts from that code plus the residue.

Banks
-----

``bank_encoder`` registers every bank control, so a bank sees one clean edge
per change. Ports are at bank polarity, where 1 puts a unit at its large
capacitance and so lowers the frequency. Inside the logic a higher code means
a higher frequency:

===========  ============================  =======================================
Port         Code                          Port value
===========  ============================  =======================================
``pvt_c``    PVT code, 7 bits, 64 is mid   ``~code``
``acq_c``    0 to 128 units, 64 is mid     ``acq_c[i] = (i >= code)``
``trk_c``    0 to 64 units, 32 is mid      ``trk_c[i] = (i >= integer part)``
``trk_d``    modulator carry               ``~carry``
===========  ============================  =======================================

A first-order modulator at the reference rate adds the 5 fractional bits of
the tracking word into an accumulator, and its carry turns the extra unit
on. In tracking, when the integrator (registered, so one sample late) is
beyond 26 LSB either way, the acquisition bank moves one unit that way and
the integrator gives back the acquisition unit in tracking LSB in the same
sample, so the frequency stays put. The give-back is the unit ratio that the
K_DCO estimate measured, with 16 fractional bits, and 2621440/65536 = 40.0
(2.4 MHz over 60 kHz) until the first estimate. A preset start runs no
estimate and keeps the nominal ratio. The carry limit must stay above half
the ratio, or a carry lands beyond the opposite limit and the bank carries
straight back. With the acquisition well tied to the supply the dco bench
measured 44.8 LSB a unit at typical (2.42 MHz over 53.9 kHz) and 47.5 at
slow (2.40 MHz over 50.4 kHz), so the limit of 26 keeps 2.2 LSB above half a
unit at slow and leaves the tracking bank six units at either end for the
proportional term. At 28 the logic bench's loss_at_end case ended out of
lock.

Registers can override each bank's code at the ports (PVT, acquisition and
tracking). The loop keeps running behind an override, and the modulator unit
stays large while the tracking override is on.

Sequence
--------

``mode_sequencer`` decides on every processed sample, and the sample that
changes the state already belongs to the new state.

===========  ======  =========================================  ===============================================
State        mode    What happens                               Leaves after
===========  ======  =========================================  ===============================================
start        0       banks at mid (or at the preset codes)      2 samples
normalise    0       span and zero conversions, PVT sweep       8 span readings or 256 cycles
search       0       binary PVT search, residual check          64 cycles
K_DCO        0       three slope counts at fixed bank codes     about 215 to 235 cycles
acquire      1       acquisition gear on the acquisition bank   64 cycles (preset start: 8)
track 1      2       tracking gear 1                            64 cycles (preset start: 14)
track 2      3       tracking gear 2                            stays
===========  ======  =========================================  ===============================================

Cycle counts here are samples, so the cycles given to span and zero
conversions do not count.

PVT search
~~~~~~~~~~

The search starts at code 64 and decides one bit every 8 samples, MSB first.
A trial code is issued on slot 0. Slots 1 and 2 are the loop latency, slots 3
and 4 let the tank settle, and the phase is counted from slot 4 to slot 8,
so four reference cycles at the new code. The change of PHE over those four
cycles is the frequency error, and a falling PHE means the DCO runs fast, so
the trial bit is cleared. The count adds the four steps of PHE from one
sample to the next. Each step wraps at 16 cycles, so it reads right for a
DCO within 1.6 GHz of the target, and the sum of four does not wrap. After
bit 0 one more round measures the residual error at the final code. The search therefore
takes 64 cycles, and it ends at the highest code that is not too fast, up to
one PVT step (4 MHz) below the target, which the acquisition bank covers.

The calibration-failure flag ``cal_fail`` is raised when that residual exceeds
123 MHz (4.9 cycles over the four cycles, 1258/256). That is four fifths of
the nominal half span of 154 MHz (128 units of 2.4 MHz), because the unit shrinks toward the slow
end of the band. With the whole half span as the limit, the logic bench's
bad_target case (mid code at 3.45 GHz) stopped 127 MHz above the target and
was not flagged, while the bank reached only 101 MHz of it.
A target outside the oscillator's band is flagged wherever it lies within
1.6 GHz of the oscillator. The search then stops at code 0 or 127, from
which the acquisition bank reaches down 4.0 to 4.3% or up 6.6 to 6.9% of the
frequency there, with the oscillator's own band at typical, slow and fast
(``tests/cases/pvt_maps.py``): at least 130 and 191 MHz against a 3.1 GHz
target, both beyond the limit. The fixed limit also flags some targets
inside the band: from code 0 a residual between 123 MHz and the bank's reach
(up to about 20 MHz of targets), and from code 127 one between 123 MHz and about
200 MHz, where the loop locks (band_in32 cases). The loop still goes on
through acquisition and tracking, and the flag stays until the next search.

Preset start
~~~~~~~~~~~~

With ``preset_en`` high the bank outputs show ``preset_pvt``,
``preset_acq`` and ``preset_trk`` straight from the inputs from the moment
of reset, so the oscillator can start at those codes. The period estimate
starts from ``preset_zero`` and ``preset_span``, the zero and span readings
that the TDC gives at the preset frequency. Each is an unsigned 8-bit
number in half steps, exactly as ``tdc_decode`` reports a reading (an odd
value from 1 to 109 on the line, 0 below stage 0). The normaliser takes them
on the first clock after reset as the first reading of each average and
counts them as one span reading, so the fraction and the lock point are
right from the first sample. After 2 samples the sequencer loads the preset
codes, realigns whole cycles and enters acquisition. It skips the normaliser
wait, the search and the K_DCO estimate, moves to tracking gear 1 after 8
samples and to gear 2 after 14 more. No conversion is launched before
tracking gear 2, which keeps the lock point from jumping by a stage during
the short acquisition. From then on the span and zero conversions run on
their usual schedule and refine the estimate. The tracking code is part of
the preset because the nearest acquisition code leaves up to half a unit,
about 1 MHz, which tracking gear 2 took tens of cycles to take up (see the note on the second acquisition bank
attempt). The loop bench's tuning picks it from the frequency measured at the
preset PVT and acquisition codes and the measured tracking gain. A preset
start is in gear 2 and within a step of the lock boundary from cycle 31 in
the logic bench, as it was for the first logic.

For example, at 8 ps steps and 3.1 GHz the preset readings are 1 and 81.
The logic bench case preset_span_off gives 83 for the span instead, so the
estimate starts at 41 steps. The loop still locks from cycle 31, and the
estimate reaches 40.50 steps at cycle 39 and comes within a quarter step of
the readings at cycle 58, once its first span readings are in. The preset
counts as one of the first 16 readings, so an error of e half steps in it
leaves e/n half step once the average holds n readings, and less once the
running mean takes over.

FCW change
~~~~~~~~~~

The FCW comes from the ``fcw`` input, or from the control register when its
select bit is set. The sequencer keeps its own copy, taken when the sequence
starts, and R_R runs on that copy. A different FCW at any time after
normalisation (during the search, the estimate or tracking) restarts the
search from code 64, and the copy and R_R take the new word from that sample
on. A write during the search therefore never leaves the old search's code
in place, and the bench writes FCW at the first, 29th and 61st search
sample.

K_DCO estimate
--------------

``kdco_estimate`` measures both fine banks right after the search, at the
final PVT code. It runs three segments at fixed bank codes, and each one
measures the slope of PHE between two of its samples:

=========  ===========================  ==================================
Segment    Banks                        Slope a sample
=========  ===========================  ==================================
1          acquisition 86, tracking 0   S1 = residual + 22 acq - 32 trk
2          acquisition 42, tracking 0   S2 = residual - 22 acq - 32 trk
3          acquisition 86, tracking 64  S3 = residual + 22 acq + 32 trk
=========  ===========================  ==================================

A slope is minus the change of PHE, normalised to 64 samples, in 1/256
cycle, so a faster DCO gives a larger one. ``S1 - S2`` is 44 acquisition
units (17,302 at 2.4 MHz) and ``S3 - S1`` is 64 tracking LSB (629 at
60 kHz), with the residual frequency error taken out. Three sequential
dividers give the scale of each bank's gains, nominal over measured with 8
fractional bits and clamped to 0.5 to 2, and the unit ratio
``64 (S1 - S2) / (44 (S3 - S1))`` with 16 fractional bits. The tracking LSB
is measured 22 units (53 MHz) above the band's middle, where a tank
capacitance moves the frequency 3 x 53 / 3150 = 5.0% more, so the tracking
nominal is 5.0% larger to match. The acquisition scale is ready before
acquisition starts, and the tracking scale and the ratio 32 clocks into it.
The filter uses each nominal gain times its trim and its bank's scale, so
the product of gain and K_DCO stays at its nominal value.

Each segment needs two samples that the first launcher did not push out.
With fref just before a rising ckv edge the stop edge leaves late, by up to
most of a period, or on the following edge (see the TDC description), so a
single reading near an edge can move a slope by most of a cycle against a
tracking count of 2.5 cycles. The offsets of 22 acquisition units make the
phase slip 0.4 to 0.6 cycle a sample, so each sample's neighbours lie far
from its own place on the ckv cycle. A sample is taken as a segment end
only when

* its fraction lies between a half and a whole cycle, so fref sat well
  away from the edge after it, and
* its PHE lies on the line through the samples before and after it, within
  1/8 cycle (the second difference).

A reading pushed out by more than the tolerance and the quantisation,
about 0.2 cycle, fails the second test, because its neighbours lie at least
1/8 cycle away on the ckv cycle, clear of the few picoseconds in which the
launcher goes from a clean launch to the following edge. A reading pushed
out by less than that must have had fref at least 96 ps before its edge to
read past half a cycle, and there the launcher leaves no later than at the
tdc bench's lead at any corner, and at most 8.6 ps earlier (slow), which
moves a slope by at most 1% of the tracking count. A segment takes its
first end from its sixth sample on and its second end at least 64 samples
after the first. The change between them is summed sample by sample, because
the offsets move PHE by tens of cycles in a segment, and normalised to 64
samples by a reciprocal of the length. The reasoning holds while the slip a
sample stays at least 1/8 cycle from a whole cycle, which leaves the search
a residual of up to about 26 MHz either way. The estimate checks the slip of
each slope, and an end not found within 31 samples, or a slip too near a
whole cycle, makes the estimate fail. The scales then keep their last
values, ``valid`` drops, and the loop goes on to acquisition.

Over the logic bench's cold cases the tracking estimate lies within 1.8% of
the model's gain and the acquisition estimate within 0.2% (Results), and
over the model bench's 64 cold starts a corner within 4.5% (Loop model).
The estimate takes 215 to 235 cycles of the cold-lock budget.

Lock detect
-----------

``lock_detect`` watches PHE in tracking. Lock is declared after 64
consecutive samples with PHE inside three TDC steps (``96 * recip >> 16`` in
1/256 cycle, 19 at P = 40 steps), and lost after 16 consecutive samples beyond a
quarter cycle. Leaving tracking clears lock. A loss is a one-sample pulse to
the sequencer, and the status register counts losses up to 15.

On a loss the sequencer looks at the banks. If every bank is inside its
range, the loop realigns whole cycles and stays in tracking, because a
supply step can throw the phase beyond a quarter cycle for tens of cycles
without the loop having run out of range. If the acquisition bank is at its
end with the tracking integrator asking for one more carry that way, the
loop has run out and the search restarts from code 64.

Reference loss
--------------

ckr stops with the reference, so nothing clocked by ckr can see a gap.
``reference_monitor`` therefore runs on ``ckv_div``, the counter's top bit
(ckv / 32, about 97 to 101 MHz). ckr toggles a beat every second cycle, and
the monitor declares the reference lost (``ref_lost``) when the beat has not
moved for four ``ckv_div`` cycles, about 40 to 60 ns into the gap. The
``lock`` output is ``lock_held && !ref_lost``, so it falls at once, while ckr
is stopped, and the status register reads it through its own synchroniser.

``ref_lost`` enters the ckr domain through a two-flop synchroniser that it
sets asynchronously, so the logic sees the gap (``gap``) from the first ckr
edge after it. While ``gap`` is high no sample is processed, lock and both
lock counts are cleared, and the loss timer is loaded with 150 samples. The
codes stay where they were. The first sample after the gap realigns whole
cycles, and lock rises only after a fresh 64 samples inside the window. The
150-sample suspension lets a gap that ends near half a cycle pull in without
the 16-cycle loss timer restarting the search. A gap during the search or
the estimate restarts the search, because their phase counts are broken.

Mode force
----------

The control register can force a gear. Gears 1 to 3 move a running loop
(acquisition or tracking) into that gear and hold it there, with the usual
hand-over rules. Going back from tracking to acquisition, the acquisition
bank starts at its own code rather than at mid, and the tracking bank moves
to mid. Gear 0 freezes the loop exactly as a reference gap does, and on
release the loop realigns whole cycles.

Registers
---------

``registers`` runs on its own clock ``reg_clk``. A write lands in the
register-clock copy at once. Whenever that copy differs from what ckr last
took, it is frozen in a holding register and a request toggle goes to ckr,
which takes the whole holding register when it sees the toggle move and
sends the toggle back. ``reg_busy`` is high while a transfer is in flight or
a write has not been sent yet, and every field crosses together. Status
comes back to ``reg_clk`` the same way, and lock and reference loss cross as
single bits, so the status register stays readable and current while ckr is
stopped. Reads are combinational from the register-clock copies.

Every register is 16 bits:

=======  ===============  ===  ===============================================  =========
Address  Name             R/W  Fields                                           Reset
=======  ===============  ===  ===============================================  =========
0        control          RW   [5:0] FCW, [6] FCW from this register, [7]       32
                                force gear, [9:8] forced gear
1        pvt_override     RW   [6:0] PVT code, [15] enable                      0
2        acq_override     RW   [7:0] acquisition code (0 to 128), [15] enable   0
3        trk_override     RW   [6:0] tracking code (0 to 64), [15] enable       0
4        alpha_acq        RW   [11:0] trim of acquisition alpha, 256ths         256
5        rho_acq          RW   [11:0] trim of acquisition rho                   256
6        alpha_track1     RW   [11:0] trim of tracking gear 1 alpha             256
7        rho_track1       RW   [11:0] trim of tracking gear 1 rho               256
8        alpha_track2     RW   [11:0] trim of tracking gear 2 alpha             256
9        rho_track2       RW   [11:0] trim of tracking gear 2 rho               256
10       status           R    [0] lock, [1] calibration failure, [3:2] mode,   0
                                [4] reference lost, [8:5] losses of lock
11       kdco_ratio       R    measured acquisition unit in tracking LSB,       0
                                8 fractional bits
12       kdco_track       R    tracking gain scale, 8 fractional bits           0
=======  ===============  ===  ===============================================  =========

A write to a read-only address is ignored, and an unused address reads 0.

Ports
-----

``ragvane_logic`` has these ports:

===============  ===  =====  =================================================
Port             Dir  Bits   Meaning
===============  ===  =====  =================================================
``ckr``          in   1      retimed reference
``rst_n``        in   1      asynchronous reset, released on ckr
``tdc_q``        in   56     vernier snapshot, stage 0 in bit 0
``r``, ``f``     in   5, 5   count samples of retimer paths A and B
``fcw``          in   6      31 or 32
``preset_en``    in   1      preset start
``preset_pvt``   in   7      PVT code of the preset start
``preset_acq``   in   7      acquisition code of the preset start
``preset_trk``   in   7      tracking code of the preset start (0 to 64)
``preset_zero``  in   8      zero reading of the preset start, half steps
``preset_span``  in   8      span reading of the preset start, half steps
``ckv_div``      in   1      counter's top bit, clock of the reference monitor
``reg_clk``      in   1      register clock
``reg_write``    in   1      write strobe, sampled on ``reg_clk``
``reg_address``  in   4      register address
``reg_wdata``    in   16     write data
``reg_rdata``    out  16     read data of ``reg_address``
``reg_busy``     out  1      a register transfer to ckr is pending
``pvt_c``        out  7      PVT bank, 1 = large capacitance
``acq_c``        out  128    acquisition bank, 1 = large capacitance
``trk_c``        out  64     tracking bank, 1 = large capacitance
``trk_d``        out  1      modulated tracking unit, 1 = large capacitance
``mode``         out  2      0 PVT, 1 acquisition, 2 and 3 tracking gears
``phe``          out  13     phase error of the last sample, 1/256 cycle
``cal_fail``     out  1      calibration-failure flag
``lock``         out  1      lock, cleared at once by a reference loss
``ref_lost``     out  1      reference loss, from the ``ckv_div`` domain
``tdc_span``     out  1      next conversion is a span, set on the falling edge
``tdc_zero``     out  1      next conversion is a zero, set on the falling edge
===============  ===  =====  =================================================

d_cosim wrapper
---------------

``ragvane_cosim`` lets ngspice run the logic through d_cosim with Icarus
(``simulation="ivlng"``). It has one 112-bit input vector and one 218-bit
output vector. The Icarus shim of d_cosim keeps each Verilog port in a single
32-bit word and garbles a wider port, so each vector is cut into ports of at
most 32 bits: ``din0`` to ``din3`` hold input elements 0 to 31, 32 to 63,
64 to 95 and 96 to 111, and ``dout0`` to ``dout6`` hold output elements in runs of
32 from 0, the last one 192 to 217. Icarus keeps the declared port order,
and within a port the first node on the A-device line is the most
significant bit, so the element numbers below are simply the positions on
the A-device line. The bank bits leave inverted, because kit inverters drive
the banks in the loop deck.

The vectors carry the loop's ports only. ``ckv_div``, ``reg_clk`` and
the register inputs are tied low inside the wrapper, and ``lock``,
``ref_lost``, ``reg_rdata`` and ``reg_busy`` are left open. The reference
monitor and the register block then stay at their reset values, the gains
and scales stay nominal. When the wrapper was first built, a preset run
of 200 cycles in Icarus gave the same mode, codes, PHE and period estimate
on every cycle as the logic of the first loop, at FCW 31 and 32 with 8 ps
steps and at FCW 31 with 11.5 ps steps. The compiled wrapper was also loaded
once by hand in ngspice's d_cosim, with constant inputs, the preset codes
and a 100 MHz ckr: the PVT drives showed the preset code during reset and
the mode reached 3 by 390 ns. The whole loop deck has not been run with it.

The wrapper is compiled with ``rtl/build.sh`` into
``build/rtl/ragvane_cosim.vvp``:

.. code-block:: sh

   iverilog -g2012 -Wall -Wno-timescale -s ragvane_cosim -o build/rtl/ragvane_cosim.vvp \
     rtl/ragvane_cosim.sv rtl/tdc_decode.sv rtl/tdc_normalise.sv rtl/phase_detector.sv \
     rtl/loop_filter.sv rtl/bank_encoder.sv rtl/mode_sequencer.sv rtl/reference_monitor.sv \
     rtl/lock_detect.sv rtl/registers.sv rtl/divider.sv rtl/kdco_estimate.sv rtl/ragvane_logic.sv

The RTL files can be read in any order. Only the wrapper carries a
```timescale`` (1 ps), which d_cosim needs, and putting it first spares the
warnings about modules that inherit it.

and the model line is::

   .model cosim d_cosim simulation="ivlng" sim_args=["build/rtl/ragvane_cosim.vvp"]
   + delay=10p queue_size=256

Inputs, in A-device order:

==========  =========================
Element     Signal
==========  =========================
0           ckr
1           rst_n
2 to 57     tdc_q[55] to tdc_q[0]
58 to 62    r[4] to r[0]
63 to 67    f[4] to f[0]
68 to 73    fcw[5] to fcw[0]
74          preset_en
75 to 81    preset_pvt[6] to [0]
82 to 88    preset_acq[6] to [0]
89 to 95    preset_trk[6] to [0]
96 to 103   preset_zero[7] to [0]
104 to 111  preset_span[7] to [0]
==========  =========================

Outputs, in A-device order. "Drive" is the input of the kit inverter whose
output is the named bank control, so a drive at 1 puts the unit at its small
capacitance:

==========  =======================================
Element     Signal
==========  =======================================
0 to 6      drive of p6 to p0 (``~pvt_c``)
7 to 134    drive of a127 to a0 (``~acq_c``)
135 to 198  drive of t63 to t0 (``~trk_c``)
199         drive of td (``~trk_d``)
200, 201    mode[1], mode[0]
202 to 214  phe[12] to phe[0]
215         cal_fail
216         tdc_span
217         tdc_zero
==========  =======================================

The two mode bits leave as they are, not inverted, and drive the TDC's mode
inputs.

We checked the first wrapper (95 inputs and 120 outputs, with a 32-unit
acquisition bank) once by hand (outside CI) in ngspice, with a small
deck in which pulse and constant sources drive every input through
``adc_bridge`` and d_cosim runs the compiled wrapper. The outputs were
dumped with ``eprvcd`` (which takes at most 93 nodes per call, so two calls)
and compared each cycle with a pure Icarus run of the same wrapper and stimulus. Two stimulus cases were run, one
with the fraction at 0.5 (``r`` used) and one at 0.125 (``f`` used). All 29
samples of each case matched bit for bit, including the preset codes shown
during reset, the mode changes and the PHE values. The settings were:

========================  ==================================================
Item                      Setting
========================  ==================================================
input bridges             ``adc_bridge in_low=0.6 in_high=0.6``, rise and fall delay 1 ps
d_cosim                   ``delay=10p queue_size=256``
output bridges            ``dac_bridge out_low=0 out_high=1.2``, t_rise and t_fall 20 ps
========================  ==================================================

The wrapper for the 128-unit bank, the preset tracking code, the preset
readings and the 56-stage TDC with its mode bits has not had that check. The
reset test drives it from the same nets as the logic.

The d_cosim output delay defaults to 1 ns and must be set. The queue is
larger than the default 128 because a ckr edge and a new snapshot can change
about 70 inputs at once.

Verification
------------

Real-number models
~~~~~~~~~~~~~~~~~~

``model/`` holds one SystemVerilog model per block, for Icarus. Every
parameter can also be set at run time by a plusarg of the same name, so a
later model bench can load block measurements without a rebuild:

===========================  ==============================================  ===============================================
Model                        Behaviour                                       Parameters (plusarg)
===========================  ==============================================  ===============================================
``dco_model``                LC tank (1 nH) whose capacitance follows the    mid frequency (``dco_fmid_hz``), gains at mid
                             port-level bank bits, phase integrated          (``dco_pvt_hz``, ``dco_acq_hz``, ``dco_trk_hz``),
                             piecewise, banks 150 ps after their controls    PVT code map file of 128 frequencies, lines
                                                                             from ``#`` skipped (``dco_pvt_map``), driver
                                                                             delay, one scale on every frequency and on
                                                                             the tank's reach, as the coil's inductance
                                                                             would move them (``dco_scale``)
``counter_model``            top bit of the count as a clock, from the       settling time (``counter_settle_ps``)
                             phase, for the reference monitor
``retimer_model``            ``r`` and ``f`` by the retimer's equations,     aperture (``retimer_aperture_ps``), ckr delay in
                             seeded coin toss inside the aperture, ckr       ckv cycles (``ckr_cycles``), ckr fall
                             three ckv cycles after path A resolves          (``ckr_fall_ps``)
``tdc_model``                56 stages, each reading 1 when the delay D      offset and step (``tdc_offset_ps``, -4 and 8 ps),
                             lies below its threshold. D is fref to the      bow in steps at mid-line (``tdc_bow``), spread
                             next rising edge, late as a launch table        of code widths in steps (``tdc_width_rms``,
                             gives, one period (span, pushed out by up to    ``tdc_width_seed``), or a file of at least 56
                             30 ps inside the aperture) or nothing (zero),   thresholds (``tdc_edges``); line offset
                             plus the line offset. Optional bubbles and      (``tdc_line_ps``), aperture (``tdc_aperture_ps``),
                             noise                                           launch table of leads and lateness and its
                                                                             period (``tdc_launch``,
                                                                             ``tdc_launch_period_ps``)
===========================  ==============================================  ===============================================

The models check their inputs and ranges and print an ``ASSERT`` line, which
fails the case: unknown bank controls, acquisition and tracking controls that
are no thermometer code, a frequency outside 2.6 to 3.8 GHz times the
scale, a PVT map or code-edge file that is missing, short or garbled, a
scale outside 0.5 to 2, a code edge that is not later than
the one before, a TDC range shorter than a span conversion above 3 GHz, and
a ckr that would rise after its own fall. The default first threshold lies
half a step before the line offset, so the zero conversion reads the middle
of code 1. With it 1 ps later, drift_cold left its code boundary by 8.03 ps
against its 8.0 ps window, because the ramp holds PHE on one side and the
phase walks across the whole code. The testbench adds that no bank may move while the
vernier converts. The default PVT bits are a few percent off their binary
weights, so the map is not monotonic at the major carries, as on the
schematic. The bench's ``edges_sawtooth`` and ``pvt_map`` cases read a
code-edge file and a PVT map from ``tests/cases``, so the file paths of the
models are exercised too.

Testbenches and the logic bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tb_loop`` closes the loop around ``ragvane_logic`` with these models and
an asynchronous register clock. A run counts as locked when, in tracking
gear 2, the true time from fref to the next rising ckv edge stays within one
TDC step of the lock boundary (the threshold of the logic's lock stage, less
the line offset) until the end.
One step is what the TDC can resolve. Inside it the PHE reading does not
change and only the integrator moves the phase. Each case also checks its
own outcome (the lock flag, losses, restarts, relock, the K_DCO estimate, the
period estimate or the register effects), and every run ends on a cycle
count. The period estimate is checked against the true period as the line
counts it (the stage positions of one period and of nothing after the line
offset, between thresholds by interpolation), within one step, at the start
of the search and at the end. A preset case gives the logic the preset
readings that the model TDC makes at the starting period, from its own
thresholds (the zero at the line offset, the span one period after it).
``tb_reset`` holds reset with unknown inputs on the snapshot, releases it,
runs 400 cycles with every clock running, and counts the checks that saw an
unknown or floating output of ``ragvane_logic`` or of the wrapper. Without a
preset it also leaves the preset readings unknown.

The cases are listed once, in ``tests/rtl/cases``. ``tests/rtl/run.sh``
(``make rtl-test``) runs them and exits non-zero on a failure. The signoff
bench ``logic`` (``benches/logic.py``) builds the same testbenches from
source in its run folder, runs the cases on two workers, and prints one line
per case and four figures: ``failures``, ``cases``, ``bad_target_flagged``
and ``unknown_outputs``. A case that fails counts only if it is not listed
in ``tests/rtl/misses``, and a listed case that passes counts as a failure,
so that it leaves the list. A build failure, a crash or a run without a
verdict stops the bench with a non-zero exit. The bench runs once, because
no corner of the kit bears on the RTL and its models.

Results
~~~~~~~

Results of ``signoff sim signoff/ragvane.toml logic --corner typical`` (Icarus, RTL with the
real-number models at their default parameters unless the setting says
otherwise, so these are model figures). Cycle counts are reference cycles of
10 ns from the first fref, and "locked from" is the start of the final run
within one TDC step of the lock boundary. An estimate is given in steps,
with the true period as the line counts it in parentheses:

==========================  ===================================================  =====================================================
Case                        Setting                                              Result
==========================  ===================================================  =====================================================
cold31                      FCW 31, 8 ps step, mid code at 3.12 GHz              locked from cycle 500 (5.0 us), lock flag from 506,
                                                                                 estimate 40.00 steps (line 40.06) at the search
cold32                      FCW 32                                               locked from cycle 501, lock flag from 533
preset31                    preset codes, DCO 60 ps early, FCW 31                locked from cycle 31 (bound 35), lock flag from 88
preset32                    preset codes, DCO 60 ps early, FCW 32                locked from cycle 31
preset_slow                 11.5 ps step (P = 28), DCO 60 ps late                locked from cycle 31
preset_fast                 6.1 ps step, FCW 32, DCO 60 ps early                 locked from cycle 31, estimate 51.00 steps
preset_span_off             preset span reading 2 half steps long, FCW 31        locked from cycle 31, estimate 41.00 at the start,
                                                                                 within a quarter step of the readings from cycle 58
steps28                     cold, 11.5 ps step                                   locked from cycle 499
steps52                     cold, 6.1 ps step                                    locked from cycle 501, estimate 53.00 (line 52.54) at
                                                                                 the search
kdco_low                    cold, tracking K_DCO at 0.8                          locked from 496, estimate +0.1%, effective -0.4%
kdco_high                   cold, tracking K_DCO at 1.2                          locked from 500, estimate -0.1%, effective -0.3%
kdco_low_slow               K_DCO at 0.8, 11.5 ps step, first edge 60 ps         locked from 498, estimate -0.3%, effective +0.3%
kdco_high_slow              K_DCO at 1.2, FCW 32, 11.5 ps, first edge 200 ps     locked from 500, estimate +1.1%, effective -1.3%
band_low                    cold, mid code at 3.075 GHz                          locked from cycle 494
band_high                   cold, mid code at 3.29 GHz, FCW 32                   locked from cycle 522
bubbles                     cold, a one-stage bubble in most snapshots           locked from cycle 500
fcw_change                  FCW 31 to 32 at cycle 900 (in tracking)              one restart, locked again from cycle 1326
fcw_search                  FCW 31 to 32 at the first search sample              no second search, locked from cycle 499
fcw_search29                the same at the 29th search sample                   locked from cycle 531
fcw_search61                FCW 32 to 31 at the 61st search sample               locked from cycle 562
drift                       preset, +1 kHz per cycle, acq units 10% big          locked from cycle 31 to 3000, acquisition 64 to 63
drift_cold                  cold, acq units 10% big, +1 kHz per cycle from       within one step from cycle 502 to 3600, acquisition
                            cycle 600                                            65 to 66, unit ratio 41.6
drift_cold_down             cold, FCW 32, acq units 10% small, -1 kHz per cycle  within one step from cycle 500 to 3600, acquisition
                            from cycle 600                                       65 to 66, unit ratio 30.0
bad_target                  mid code at 3.45 GHz, FCW 31                         ``cal_fail`` raised, search ended at code 0, no lock
band_out31                  the oscillator's band at typical, scaled so its      ``cal_fail`` raised, search ended at code 0, no lock
                            bottom lies 1% above the FCW 31 target
band_out31_far              the same, 4% above                                   ``cal_fail`` raised at code 0, no lock
band_out32                  band at typical, its top 1% below the FCW 32 target  ``cal_fail`` raised at code 127, no lock
band_out32_far              the same, 4% below                                   ``cal_fail`` raised at code 127, no lock
band_out31_slow,            bottom 1% above 3.1 GHz and top 1% below 3.2 GHz     ``cal_fail`` raised at code 0 and 127, no lock
band_out32_slow             with the band at slow, 11.5 ps step
band_out31_fast,            the same with the band at fast, 6.1 ps step          ``cal_fail`` raised at code 0 and 127, no lock
band_out32_fast
band_in31                   band at typical, its bottom 1% below the FCW 31      locked from cycle 766, 6 losses on the way, tracking
                            target                                               estimate +9.7% against the gain at acquisition 15
band_in31_slow,             the same with the band at slow and fast              listed misses: locked, tracking estimate +10.1% and
band_in31_fast                                                                   +12.3% against the gain where the loop settles
band_in32, band_in32_slow,  band at typical, slow and fast, its top 1% above     listed misses: locked, but ``cal_fail`` raised
band_in32_fast              the FCW 32 target                                    (residual 170 to 178 MHz), no valid K_DCO estimate,
                                                                                 locked from cycle 803 at fast
gap                         preset, 10 us gap, reference back 0.45 cycle off     flag rose 97 cycles after the gap, 20 ps reached in
                                                                                 23 cycles, no restart
gap_negative                the same at FCW 32, 0.45 cycle the other way         flag rose after 85 cycles, 20 ps in 12 cycles
gap_worst                   preset, 0.9 MHz step before a 10 us gap, back 0.49   flag rose 88 cycles after, 20 ps in 16 cycles
                            cycle off
gap_worst_negative          the same with the step and the phase the other way   flag rose after 97 cycles, 20 ps in 24 cycles
gap_worst_mixed             step -0.9 MHz, phase +0.49 cycle                     flag rose after 98 cycles, 20 ps in 25 cycles
gap_worst_mixed_negative    step +0.9 MHz, phase -0.49 cycle                     flag rose after 88 cycles, 20 ps in 15 cycles
loss_in_range               preset, +4 MHz step in lock                          3 losses, each realigned, no restart, locked again
                                                                                 from cycle 540
loss_at_end                 preset, +150 MHz step beyond the acquisition bank    acquisition bank at 0, one restart, locked again from
                                                                                 cycle 1370
registers                   force, overrides, trim read-back, FCW from the       as expected, one restart, locked from cycle 1150
                            register
start_3100                  cold, DCO at 3.1002 GHz, first edge 250 ps after     estimate 40.00 (line 40.32), locked from cycle 512
                            fref
start_3100_fast             the same with 6.1 ps steps                           estimate 53.00 (line 52.88), locked from cycle 510
supply_step                 preset, TDC step 8 to 8.94 ps at cycle 200           estimate 36.00 (line 36.08), static shift 9.0 ps
supply_step_fast            cold, TDC step 6.1 to 6.82 ps at cycle 900           estimate 46.00 (line 45.82), static shift 6.4 ps
edges_sawtooth              cold, thresholds from ``tests/cases``: 8 ps mean, 4  locked from cycle 500, estimate 38.50 (line 40.60) at
                            ps sawtooth every 8 stages, first at 14 ps           the search
pvt_map                     cold, FCW 32, PVT map from ``tests/cases``           locked from cycle 499, tracking estimate -0.7%
count_glitch                preset, bit 4 of both counts flipped at cycle 150    no loss, no restart, locked from cycle 31
count_glitch32              the same at FCW 32, cycle 200                        no loss, no restart, locked from cycle 31
period31_fast               cold, FCW 31, 7 ps, bow 0.25 step, widths 0.1 step   estimate 46.00 (line 45.97) at the search, 46.00
                            rms                                                  (46.22) at the end
period31_typical            the same at 10 ps                                    32.00 (31.78), then 32.00 (31.99)
period31_slow               the same at 15 ps                                    22.00 (21.78), then 22.00 (21.93)
period32_fast               FCW 32, 7 ps, bow -0.25 step, widths 0.1 step rms    46.00 (45.67), then 45.00 (44.54)
period32_typical            the same at 10 ps                                    32.00 (31.79), then 31.00 (31.09)
period32_slow               the same at 15 ps                                    21.00 (20.97), then 20.00 (20.45)
period_edge31               cold, 7 ps, DCO at 3.10002 GHz, fref 2 ps before an  8 readings by cycle 88, 45.00 (45.86), then 45.53
                            edge                                                 (45.86)
quiet31                     preset, FCW 31, 400 cycles                           19 span conversions in lock, tracking code moved at
                                                                                 most 3 in one cycle
aperture31                  cold, FCW 31, first edge 186.49 ps, launch table     locked from 499, estimate -0.5%, effective +0.4%
                            at typical (``tests/cases/launch_typical.txt``)
aperture32                  the same at FCW 32, first edge 112.3 ps              locked from 509, estimate -1.1%, effective +0.8%
aperture32_late             FCW 32, first edge 288.1 ps                          locked from 495, estimate +0.8%, effective -0.9%
aperture_search             FCW 31, first edge 55.44 ps                          locked from 540, estimate -1.8%, effective +1.5%
aperture_slow               FCW 31, 14.5 ps step, first edge 95.77 ps, launch    locked from 563, estimate +0.9%, effective -1.1%
                            table at slow (``tests/cases/launch_slow.txt``)
aperture_slow_late          FCW 32, 14.5 ps step, first edge 4.88 ps             locked from 527, estimate -0.2%, effective -0.1%
guard31                     FCW 31, first edge 267.14 ps, typical table          locked from 501, estimate +0.6%, effective -0.7%
guard32                     FCW 32, first edge 24.41 ps, typical table           locked from 528, estimate +0.7%, effective -0.9%
guard_slow                  FCW 32, 14.5 ps step, first edge 200.2 ps, slow      locked from 581, estimate -0.4%, effective +0.3%
                            table
reset                       cold inputs                                          805 checks, no unknown output
reset_preset                preset inputs                                        805 checks, no unknown output
==========================  ===================================================  =====================================================

The bench prints ``failures = 0``, ``cases = 74`` (five of them listed
misses, in ``tests/rtl/misses``), ``bad_target_flagged = 1`` and
``unknown_outputs = 0``. Cold lock is 4.9 to 5.8 us (7.7 us in band_in31) against the
specification's 8 us, and the search starts after 76 to 88 cycles, where
the plan's cold-lock budget gives the normaliser 64. Over the
six period cases at the corners' steps the estimate lies within 0.5 step of
the line's count at the search and at the end, and in period_edge31 within
0.9 step. Note that at FCW 32 the estimate measured before the
search is that of the mid PVT code (about 2.5% long), and the running mean
brings it to the final frequency in tracking.

Four deliberate bugs guard the period conversion, two the K_DCO
estimate and two the PVT search and its flag. Each is kept as a patch in ``tests/cases`` that
``tests/rtl/test_case_faults.py`` applies to a copy of ``rtl/``, and the
test requires each of its cases to pass on the design and to fail with the
bug:

=====================  ============================================  ==========================================
Patch                  Bug                                           Cases that then fail
=====================  ============================================  ==========================================
bug_whole_steps.diff   edge read in whole steps, not half steps      the six period cases (estimate halved)
bug_no_skip.diff       spans launched and used wherever fref sits    period_edge31 (47.50 steps at the search)
bug_no_hold.diff       conversion cycles taken as normal samples     quiet31 (no lock in time)
bug_no_refine.diff     no reading averaged in after a preset start   preset_span_off (41.00 steps at the end)
bug_kdco_fixed_ends    the estimate before the aperture guard, with  the six aperture cases (tracking estimate
.diff                  its ends at fixed samples                     -23.4% to +28.1%, or no valid estimate)
bug_kdco_unguarded     any settled sample taken as an end            guard31, guard32 and guard_slow (tracking
.diff                                                                estimate +15.5%, -21.1% and +16.0%)
bug_search_wrapped     the four-cycle count wrapped at 16 cycles,    band_out31, band_out31_far, band_out32,
.diff                  as one difference of PHE                      band_out32_far, band_out31_slow,
                                                                     band_out32_slow, band_out31_fast (no flag)
bug_flag_one_sided     only a DCO still fast is flagged              band_out32, band_out32_far, band_out32_slow,
.diff                                                                band_out32_fast (no flag)
=====================  ============================================  ==========================================

Timing
------

A quick synthesis of the RTL (Yosys with ``read_slang``, ``synth`` and
``abc`` mapped to the kit's slow library, 1.08 V and 125 C), timed in
OpenSTA, gave:

=========================  ===========================  ===========================
Item                       First logic                  This logic
=========================  ===========================  ===========================
``tdc_decode`` cells       887 (three edges)            233 (one edge, tree)
``tdc_decode`` depth       25 cells, 14.9 ns            12 cells, 2.9 ns
``ragvane_logic`` cells    21,904                       23,714
worst ckr path             32.1 ns                      39.7 ns against 10 ns
=========================  ===========================  ===========================

The decode figures are from input to output with no load on the outputs,
and the worst path is register to register with ideal clocks. The decode
now fits the half cycle from the falling-edge capture. The worst path
starts at the ckr copy of the control register (the forced gear), passes the
select of the PHE hold and runs through the filter into the bank registers.
It is 7.6 ns longer than before. The fraction multiply is also wider than
before (the position less the zero, 13 bits signed, times a 16-bit
reciprocal, against 7 by 15 bits), and we have not split the 7.6 ns between
the two. The logic as a whole is
still far from 100 MHz, because decode, fraction, PHE, filter and encoder
are not pipelined yet (DR-38, DR-46). The flow has not been run.

Not built
---------

The register port reaches no pin of the d_cosim wrapper, so register-driven
mode changes run only in Icarus. The loop deck has not been rewired for the
wrapper's new vectors, so the 56-stage snapshot, the mode bits and the
preset readings have run only in Icarus.

Open items
----------

* Quantisation of the estimate. Span and zero readings are code centres and,
  with no noise, repeat exactly, so averaging does not refine them. The
  estimate sits within about a step of the line's count (0.9 step in
  period_edge31), and the lock boundary can move by a stage
  (``supply_step``: static shift 9.0 ps with the estimate at 36.00 against
  36.08).
* First threshold. A TDC whose first threshold sits well after the line
  offset reads its zero conversion as all ones, and the period then reads
  short by that distance (``edges_sawtooth``, first threshold 14 ps after the
  zero: 38.50 against 40.60 steps). The TDC must put its first threshold
  within about a step of the line offset.
* Held cycles. In lock one cycle in eight is a span or zero conversion, in
  which the loop does not step.
* Gap returns. The phase at which a gap case returns depends on the
  modulator's state when the gap starts, so it moves with any change of the
  logic before the gap. gap_worst and gap_worst_mixed_negative came back
  within 20 ps on the first cycle while a preset start waited for its
  readings, and take 16 and 15 cycles now. A case that must return near
  half a cycle should set the phase at the return (``+gap_edge_ps``).
* Carry at the hand-over. The tracking integrator starts at the rounding
  residue of the acquisition level, up to about 17 LSB, so a large phase
  error at the end of acquisition can still make an early tracking sample
  carry into the acquisition bank. The give-back uses the measured unit
  ratio, so the frequency error of each carry is the ratio's error (1 to 3%
  in the bench) of one acquisition unit, 20 to 60 kHz.
