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
after fref on the stop line as a step. With fref inside its aperture, just before a ckv edge, the stop
edge leaves late, by up to most of a period, or on the following edge (below). Its twin, the reference
launcher, is clocked by fref with its input tied high and launches the start line. Both are the
counter's TSPC flip-flop with a pmos that clears ``qb``, behind the same input buffers and with the same
loads, so their clock-to-output delays cancel to their mismatch and the TDC's zero needs no trim. The
first launcher returns low on the first ckv edge after fref falls, and a pulse of about six inverter
delays after fref falls clears the reference launcher, so both lines are low well before the next fref.
A second ckv launcher, fed from the first, launches the edge one period later for the period conversion.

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

Near a ckv edge
~~~~~~~~~~~~~~~

The first launcher decides at a ckv edge whether fref has arrived, and with fref just before the edge
its input stage has not settled. The start edge is not affected. ``ragvane/launch.py`` measures this on
the TDC's front end (everything up to the fourth stage), with ckv from the ckv buffer on a tank sine,
loaded as in the loop, and fref from a kit buffer, stepping fref by 4 ps through the last 120 ps before
a rising edge. The lateness is counted against the launch at the tdc bench's lead (fref 0.3 of a period
before the edge), where the thresholds are measured. The model bench runs it at every corner and gives
the table to the model's TDC (Loop model, Parameters from the blocks). The table below is from that
measurement in this landing's CI check run.

======================================  =========  =========  =========
Figure (schematic, 3.1 GHz, CI check)   typical    slow       fast
======================================  =========  =========  =========
lead below which it is over 5 ps late   35.8 ps    84.0 ps    27.8 ps
lead below which it is a period late    20.2 ps    63.9 ps    8.1 ps
largest lateness short of that          47.8 ps    101.1 ps   45.8 ps
lateness with fref 240 ps before        -6.7 ps    -8.6 ps    -2.6 ps
======================================  =========  =========  =========

Between the lead of the largest lateness and the next 4 ps step, a period late, the lateness passes
through every value, in a span of fref too narrow for the steps to show: the flip-flop takes ever longer
to resolve as fref nears its balance point. A launch on the following edge reads a fraction just over
one cycle. The phase detector joins a fraction over three quarters to the falling-edge count with one
cycle added, and a clean fraction under a quarter to the same count, so both give the same phase, the
late one a few picoseconds early. A launch that is pushed out part of a period reads as a phase error of
up to most of a period. The K_DCO estimate therefore takes no segment end near an edge (Loop logic,
K_DCO estimate). The first conversion after the operating point left 17 ps late at slow, so the
measurement starts with a conversion that it does not read.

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
latch. While the lines are low both requests are low and both halves of the mutex are high, so its state
is the same before every conversion. The latch is a pair of cross-coupled inverters with long, weak pmos
devices, and each grant can pull one side of it low through a stack with ``en``, so a write needs only
two nmos gates and each grant sees one gate. ``en`` follows fref. It must close before the lines fall,
because a mutex grants the other request when the winner's request falls first. Both lines fall only
after fref has fallen (the start line after the reset pulse, the stop line after the next ckv edge), so
it does. The latch then holds the decision until a conversion decides the other way, so an output
changes only when its reading changes.

The first latch was four NAND gates (18 devices with the output inverter, against 10 now). A
transparent latch of a clocked inverter was tried in between, which reset every output at each
conversion and put the power over 1 mW (note "TDC transparent latch").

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

Three deliberate-bug patches in ``tests/cases`` show the bench's own checks failing, each applied to a
copy of the tree by ``tests/bench_fault.sh PATCH tdc typical``, which passes only when the bench fails with
the message that ends the patch's header. It is run by hand, because each run takes a whole bench. With the
keeper latch all three were caught at typical, in runs made while the rest state was still held by
nodesets: ``bug_tdc_enable_late.diff`` (the latch enable follows the
end of the start line, so the outputs change in the capture window and every whole conversion reads
wrong), ``bug_tdc_idle_early.diff`` (the first conversion at 1.2 ns, where the idle power still moves from
0.446 to 0.417 mW) and ``bug_tdc_short_return.diff`` (no extra low time after the normal conversion, where
the lines return 1014 ps after the next fref).

Results
-------

Schematic, from the signoff command bench ``tdc`` (``signoff sim signoff/ragvane.toml tdc --corner
NAME``), one hand run a corner of the present tree, the three corners side by side on the machine.

======================  =========  =========  =========  ==================================================
Figure                  typical    slow       fast       Notes
======================  =========  =========  =========  ==================================================
step_ps                 10.93      15.24      8.18       widest code, limit 20 ps
range_ps                579.2      798.8      422.4      span of codes positive and under 20 ps
mean_step_ps            10.53      14.52      7.68
narrowest_code_ps       10.36      13.83      7.16
first_threshold_ps      -2.60      18.93      -5.84      threshold of stage 0
last_threshold_ps       576.6      817.8      416.6      threshold of stage 55
history_ps              0.0        1.0        0.0        largest threshold shift with the previous decision
normal_code             10 (10)    6 (6)      13 (13)    read (expected), about 93 ps after fref
span_code               30 (30)    22 (22)    41 (41)    read (expected), ckv at 3.2 GHz
zero_code               1 (1)      1 (1)      1 (1)      read (expected)
span_delay_ps           304.58     330.06     303.52     period conversion as a delay D
zero_delay_ps           0.02       23.46      -2.53      zero conversion as a delay D
resolve_ns              2.51       3.41       2.00       last output settled, up to the capture window's end
latch_margin_ps         938        1363       1025       ``en`` closing after the last start edge
power_mw                0.997      0.832      1.156      100 MHz reference, ckv at 3.2 GHz
idle_power_mw           0.416      0.318      0.495
stages_searched_again   0          1          0
line_cpu_minutes        6.52       8.12       6.83
copies_cpu_minutes      2.90       2.47       2.62
cpu_minutes             9.44       10.63      9.47       ngspice and Python, one thread a run
======================  =========  =========  =========  ==================================================

The thresholds of each run are in its folder as ``thresholds.txt``. Every whole conversion read where its
thresholds put it.

The keeper latch took an arbiter from 38 or 34 devices to 30 or 26. With the rest state held by nodesets, as
before the crossings, the same runs two at a time gave 7.1 to 7.4 CPU minutes a corner against about 10 with
the NAND latch, and 0.956 mW at typical. The rest state is now held by ``.ic`` with a 1 pS shunt, because at
slow_cold stepping dropped the nodesets and the line run found no operating point (note "TDC line run without an
operating point at slow_cold"). That moved the normal conversion's thresholds by about 3 ps against the period and zero
conversions at typical and raised the power to 0.997 mW, which is not traced further. The CPU figures above
were taken with all three corners running at once, and a time point then costs more.

Known problems
--------------

The bench takes 7 to 11 CPU minutes a corner, with the load on the machine, against the 3 minutes of its budget. The line run's time
points come mostly from its 5 ps maximum step, but a 10 or 20 ps step moved the stop line's lead by 2 to
7 ps at the last stages against the 5 ps run and took about as much CPU, so the line run keeps it. The
copies run in decks of at most 36, because a deck's CPU for each copy grows with its size.

The period conversion reads short. Taken as delays, the period conversion less the zero conversion
gives 304.6 ps at typical, 306.6 ps at slow and 306.1 ps at fast against the ckv period of 312.5 ps,
2.0 to 2.6% short. The second launcher fires earlier after the edge that follows a capture than the
first launcher does on the capture edge (note "TDC modes swapped in the first netlist"). The logic's
period estimate inherits that error until it is traced.

The normal conversion's zero moves with the corner. The first threshold is -2.6 ps at typical, 18.9 ps
at slow and -5.8 ps at fast, so the two launch paths differ by up to 25 ps over the corners instead of
cancelling. Part of it is the input buffers, which differed by about 7 ps with the NAND latch for
reasons not traced (note "TDC launchers with unequal loads"). The zero conversion does not see it,
because both of its edges come from ckv.

The power is 1.156 mW at fast, over the 1 mW meant for the block, and 0.997 mW at typical. About
0.42 mW of the typical figure is the ckv launchers and their clock buffer, which run at 3.2 GHz whether
or not a conversion is under way.
