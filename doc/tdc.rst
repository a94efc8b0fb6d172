Time-to-digital converter
=========================

The TDC measures the time from a rising fref edge to the first rising ckv edge after it. It is a
56-stage vernier on single edges: each conversion sends one rising edge down a slow start line and one
down a faster stop line, and at every stage an arbiter decides which of the two arrived first. The stop
edge is launched later and catches up by one step a stage, so the stages where it has already overtaken
the start edge read 1 and those before read 0. The snapshot is a thermometer code whose first 1 gives
the delay in steps, as in the classic vernier delay line (Dudek, Szczepanski and Hatfield, "A
High-Resolution CMOS Time-to-Digital Converter Utilizing a Vernier Delay Line", IEEE Journal of
Solid-State Circuits, 2000).

Launch
------

A flip-flop clocked by ckv with fref on its input (the first launcher) puts the first rising ckv edge
after fref on the stop line as a step. Its twin, the reference launcher, is clocked by fref with its
input tied high and launches the start line. Both are the counter's TSPC flip-flop with a pmos that
clears ``qb``, behind the same input buffers and with the same loads, so their clock-to-output delays
cancel to their mismatch and the TDC's zero needs no trim. The first launcher returns low on the first
ckv edge after fref falls, and a pulse of about six inverter delays after fref falls clears the
reference launcher, so both lines are low well before the next fref. A second ckv launcher, fed from the
first, launches the edge one period later for the period conversion.

The lines are selected by two kit muxes (``sg13g2_mux2_1``), one a line, with the same select. Every
launcher output drives one selected mux input, one idle mux input and one switch into a flip-flop
input, with dummies where the design needs none, so the selection adds no offset between the lines.

======  ======  ============================  ============================  ==============================
span    zero    start line                    stop line                     the snapshot measures
======  ======  ============================  ============================  ==============================
0       0       fref                          first ckv edge after fref     fref to the next ckv edge
1       0       first ckv edge after fref     second ckv edge after fref    one ckv period
0       1       first ckv edge after fref     the same edge                 the TDC's zero
======  ======  ============================  ============================  ==============================

The logic takes the period as the period conversion's reading less the zero conversion's. In the zero
conversion the second launcher takes fref through a switch instead of the first launcher's output, so
both fire on the same edge. The modes must be steady from before fref rises until the conversion has
been captured.

Lines and arbiters
------------------

Both lines are chains of single inverters. A stop inverter (1.6/2.6 um) takes 29 ps at typical, and a
start inverter (1.0/1.6 um with a gate load of 0.58/0.95 um) about a step more. Inverter pairs would
have been free of polarity effects, but a pair takes 58 ps at typical in this kit and the last stage
would then resolve after 5 ns at slow. The two lines have the same polarity at every node, so like
edges are always compared. An arbiter at a rising node takes each line through two inverters and one
at a falling node through one, so its requests always rise, and the line sees the same small inverter
(0.3/0.5 um) at every stage.

Each arbiter is a mutex (two cross-coupled NAND gates and the usual metastability filter) followed by a
latch of four NAND gates. While the lines are low both requests are low and both halves of the mutex
are high, so its state is the same before every conversion. The grant of the edge that arrives first
writes the latch while ``en`` is high, and ``en`` follows fref. It must close before the lines fall,
because a mutex grants the other request when the winner's request falls first. Both lines fall only
after fref has fallen (the start line after the reset pulse, the stop line after the next ckv edge), so
it does. The latch then holds the decision until the next conversion writes it.

Near balance the mutex takes a few hundred picoseconds to resolve, because its gates have little gain
at the metastable point of about 0.55 V. A stage that has not resolved when ``en`` closes keeps its
previous decision (note "TDC arbiters kept their previous decision near a threshold"). fref must
therefore stay high for some time after the start edge has left the last stage. At typical ``en``
closes 2.0 ns after the last start edge when fref is high for 4.3 ns (``latch_margin_ps`` below), and
with the specification's 50% duty cycle the margin is 0.7 ns longer.

A head inverter on each line with a gate load on the stop side delays the stop line by about a step
and a half, so that the zero conversion reads near the middle of a code and not at a threshold.

Ports
-----

======================  =========  ==============================================================
Port                    Direction  Function
======================  =========  ==============================================================
``vdd``, ``vss``        supply     1.2 V supply and ground
``fref``                in         reference clock, a rising edge starts a conversion
``ckv``                 in         oscillator clock, full-swing CMOS, runs continuously
``span``, ``zero``      in         conversion mode (table above), from the logic
``q0`` ... ``q55``      out        1 where the stop edge reached the stage's arbiter first
======================  =========  ==============================================================

For a delay D from fref to the first rising ckv edge, the snapshot is ``0...0 1...1`` with its first 1
at the stage k whose threshold k-1 lies below D and threshold k above it. All ones means D below the
first threshold and all zeros D beyond the last. For example, at typical a delay of 93.5 ps gives a
first 1 at stage 10.

Every output drives a logic input (3 fF and a kit buffer). The outputs hold from the end of the
conversion until the next conversion writes them, which covers the logic's capture 5 to 6 ns after
fref.

Testbench
---------

``benches/tdc.py`` drives fref, ckv (3.2 GHz), ``span`` and ``zero`` through kit buffers with 40 ps
edges, loads every output with 3 fF and a kit buffer, and supplies the TDC from its own source. One line
run holds three conversions, a normal, a period and a zero conversion, at a 5 ps maximum step. fref is
high for 3.25 ns at typical, 4.6 ns at slow and 2.7 ns at fast, as in the phase bench, so that the last
stage has decided before the latches close. After the period and zero conversions it is low for 1.6 ns,
and after the normal conversion for another high time and 0.3 ns, so that both lines have returned low
before the next one. The first conversion comes 2.5 ns into the run. The modes change 250 ps before the
fref edge of the conversion they belong to.

The logic can capture the snapshot from 0.3 ns after fref falls until the next conversion starts, so
every output must stay within 10% of one rail over all of that window. Its level at the start of the
window is the snapshot that is checked.

The thresholds come from copies of the arbiters. Each copy replays its stage's recorded line edges from
the normal conversion, with the stop edge moved, and closes its latch as late after its start edge as
the line does, at most 1 ns. A copy holds two conversions: the first puts the stop
edge 60 ps before or after the start edge, and the second puts it at the lead being searched. The copy is read 0.2 ns after its second latch closes, with both lines still
high. Each threshold is found to a 0.5 ps bracket, once after a conversion that read 1 at that stage and
once after one that read 0. Two stages in the middle of the line, one on a rising and one on a falling
node, get five halvings of a 16 ps bracket. Every other stage starts from a 4 ps bracket around their
mean and needs three halvings. A stage whose flip lies outside its 4 ps bracket is searched again over
the whole 16 ps (``stages_searched_again``). The copies run in decks of at most 36, three at a time,
because a deck's CPU time for each copy grows with its size. One of the two previous conversions is always the inverse of the reading
at the threshold, so ``history_ps`` is the largest difference between the two sets over all stages.
The thresholds kept are the mean of the two. Because the lines carry one edge each and see the same
loads whatever the arbiters decide, moving the stop edge by a time moves D by the same time.

Each whole conversion is then read against the thresholds, with D for the period and zero conversions
taken from the lead of the stop line over the start line at the mux outputs. A snapshot that is not a
clean thermometer, a first 1 at another stage than the thresholds give (either neighbour within 1 ps of
a threshold), an output that leaves its rail inside the capture window or a code that is not positive
fails the bench. It
prints ``step_ps`` (widest code over the range), ``range_ps`` (span of codes that are positive and
under 20 ps), ``mean_step_ps``, ``history_ps``, the readings and expected codes of each mode,
``resolve_ns`` (last output settled after fref), ``power_mw`` and ``cpu_minutes``. The thresholds are
also written to ``thresholds.txt`` in the run folder, one line a stage, in seconds of D.

``power_mw`` is the TDC's own supply at a 100 MHz reference with ckv at 3.2 GHz: the idle power
(``idle_power_mw``), taken over the three ckv periods just before the first conversion, and the normal
conversion's energy above it once every 10 ns. The run settles from its operating point for about a
nanosecond, so the bench fails when the first and last of those three periods differ by more than 5%,
and it also fails when either line returns after the next conversion has started. The idle power is mostly the two ckv launchers and their clock buffer, which run at
3.2 GHz all the time.

Results
-------

Schematic, from the signoff command bench ``tdc`` (``signoff sim signoff/ragvane.toml tdc --corner
NAME``), one run a corner. These figures come from the bench before its CPU was cut. The runs after it
are listed under Known problems.

====================  =========  =========  =========  ==================================================
Figure                typical    slow       fast       Notes
====================  =========  =========  =========  ==================================================
step_ps               11.19      15.43      8.36       widest code, limit 20 ps
range_ps              579.6      799.2      422.8      span of codes positive and under 20 ps
mean_step_ps          10.54      14.53      7.69
narrowest_code_ps     9.90       14.03      7.03
first_threshold_ps    -5.89      16.77      -11.86     threshold of stage 0
last_threshold_ps     573.7      816.0      410.9      threshold of stage 55
history_ps            0.0        0.5        0.0        largest threshold shift with the previous decision
normal_code           10 (10)    6 (6)      14 (14)    read (expected), 94 ps after fref
span_code             30 (30)    22 (22)    41 (41)    read (expected), ckv at 3.2 GHz
zero_code             1 (1)      1 (1)      1 (1)      read (expected)
span_delay_ps         301.41     328.55     297.88     period conversion as a delay D
zero_delay_ps         -3.04      21.81      -8.08      zero conversion as a delay D
resolve_ns            2.14       2.45       1.92       last output settled after fref
latch_margin_ps       2023       1110       2656       ``en`` closing after the last start edge
power_mw              0.954      0.873      1.105      100 MHz reference, ckv at 3.2 GHz
cpu_minutes           23.1       17.2       22.0       ngspice and Python, one thread a run
====================  =========  =========  =========  ==================================================

The thresholds of each run are in its folder as ``thresholds.txt``. The codes lie between 9.9 and
11.2 ps at typical, 14.0 and 15.4 ps at slow and 7.0 and 8.4 ps at fast, with no pattern between rising
and falling nodes, and every whole conversion read where its thresholds put it. ``resolve_ns`` counts
only outputs that changed. The start edge reaches the last arbiter 3.60 ns after fref at slow and
1.86 ns at fast in the normal conversion (line runs of the same bench, read from their waveforms).

Known problems
--------------

The bench takes about 10 CPU minutes a corner against the 3 minutes of its budget. The bench prints
the CPU of its two parts (``line_cpu_minutes``, ``copies_cpu_minutes``). The CPU of one time point
changed between runs with the load on the machine, so these figures are rough.

======================  ==============================  ==============================
Part                    before (typical)                after (typical)
======================  ==============================  ==============================
line run                6.2 min, 24.4 ns, 5834 points   6.4 min, 19.6 ns, 4704 points
arbiter copies          about 5.5 min, 15 decks of 37   3.5 min, 5 decks of 4, 9 of 36
whole bench             11.5 min                        10.0 min
======================  ==============================  ==============================

The before column is one run of the previous bench with the CPU of each part added. Its own copies
figure read 1.9 min because the three decks' sums overwrote each other, so one of its decks was rerun
alone (21.8 s). The after column is one run with the copies' far conversion at 30 ps and its latch
closed after 0.4 ns. A slow run of that version failed, because a pilot copy's far conversion read the
wrong way, so the far conversion went back to 60 ps and the line's latch margin. Typical was not run
again after that change.

The line run's time points come mostly from its 5 ps maximum step, but a 10 or 20 ps step moved the
stop line's lead by 2 to 7 ps at the last stages against the 5 ps run, and took about as much CPU
(2270 to 2821 points in about 5.4 min, with other runs on the machine). The line run therefore keeps
its 5 ps step, and only its length was cut. With the 5 ps step and the new timing, the leads matched
the old run to 0.01 ps. The copies, replaying the old line run, gave thresholds within 0.25 ps of the
old ones, with no stage searched again.

======================  =========  =========  =========
Figure                  typical    slow       fast
======================  =========  =========  =========
step_ps                 10.94      15.19      7.92
range_ps                579.1      799.0      422.3
first_threshold_ps      -5.64      17.34      -11.61
history_ps              0.0        1.0        0.0
normal_code             10 (10)    6 (6)      14 (14)
span_code               30 (30)    22 (22)    41 (41)
zero_code               1 (1)      1 (1)      1 (1)
resolve_ns              2.60       3.53       1.92
latch_margin_ps         974        1410       1057
power_mw                0.973      0.797      1.142
idle_power_mw           0.418      0.318      0.497
stages_searched_again   0          0          0
line_cpu_minutes        6.43       6.17       7.12
copies_cpu_minutes      3.51       3.86       3.40
cpu_minutes             9.97       10.06      10.55
======================  =========  =========  =========

Typical and fast come from the version with the 30 ps far conversion and slow from the version after
it. At typical the thresholds lie within 0.25 ps of the old run's. The power is 2% higher at typical
and 3% higher at fast, but 9% lower at slow, which has not been traced. ``resolve_ns`` now counts up to
the end of each capture window, and ``history_ps`` at slow is 1.0 ps against 0.5 ps before.

The period conversion reads short. Taken as delays, the period conversion less the zero conversion
gives 304.5 ps at typical, 306.7 ps at slow and 306.0 ps at fast against the ckv period of 312.5 ps,
2.0 to 2.6% short. The second launcher fires earlier after the edge that follows a capture than the
first launcher does on the capture edge (note "TDC modes swapped in the first netlist"). The logic's
period estimate inherits that error until it is traced.

The normal conversion's zero moves with the corner. The first threshold is -5.9 ps at typical,
16.8 ps at slow and -11.9 ps at fast, so the two launch paths differ by up to 29 ps over the corners
instead of cancelling, and at slow a delay under 16.8 ps reads all ones. At typical the stop line leads
by 98.2 ps at the mux outputs for a delay of 93.5 ps. Part of it is the input buffers, which differ by
about 7 ps for reasons not traced (note "TDC launchers with unequal loads"). The zero conversion does
not see it, because both of its edges come from ckv.

The power is 1.105 mW at fast, over the 1 mW meant for the block, and 0.954 mW at typical. About
0.42 mW of the typical figure is the ckv launchers and their clock buffer, which run at 3.2 GHz whether
or not a conversion is under way.
