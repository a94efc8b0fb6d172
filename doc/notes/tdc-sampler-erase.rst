TDC sampler erase and the reset pulse it needs
==============================================

The samplers kept their previous decision within a few codes of an edge (note "TDC samplers remember
their previous decision"). In the loop at fast the logic's PHE then held +14/256 cycle for 16 cycles
while the phase came back, and the row ``settled`` read 2.78 TDC steps there.

Fix
---

Each sampler's node ``s`` is now erased to a fixed level from the moment the reset pulse reaches the
stage two ahead until it reaches the stage itself. Even stages pull ``s`` low and odd stages pull it
high, which in both is the level a rising ckv edge would leave. The start inverters are 1.5 times wider
to carry the extra gates. The tdc bench gained a history run, in which each conversion follows one half
a ckv period or 10 to 20 ps away, and the row ``tdc_history`` counts the conversions whose snapshot
moves by more than one stage.

With the five-inverter reset pulse of attempt 1 the erase cost too much tracking time. The erase holds
``s`` until the pulse reaches the stage, and the side that pulls ``s`` back to the other level opens one
start stage later, which left about 100 ps in the first stages. There ``s`` was not always back when
the ckv edge came, so the odd and even samplers lost their balance and the codes alternated between
about -4 and 22 ps over the first 30 stages. The pulse is now nine inverters long. It is 269 ps wide at
stage 0 and 504 ps at stage 63, and the start edge leaves stage 0 390 ps after fref (line run of the
tdc bench at typical, schematic).

Runs
----

Every figure is schematic.

Hand runs of the tdc bench's line run and threshold search at typical (7.5 to 8.3 CPU minutes each),
before the longer pulse was chosen:

============================  =======  ========  =======================================
Netlist                       step_ps  range_ps  codes
============================  =======  ========  =======================================
erase, five-inverter pulse    15.5     179       -4 and 22 ps alternating to stage 30
odd sampler pmos 2.2 um       19.9     133       balanced to stage 20, -6 and 33 ps after
odd sampler pmos 3.0 um       18.9     194       balanced to stage 20, -36 and 67 ps after
seven-inverter pulse          15.2     208       -4 and 23 ps alternating to stage 14
nine-inverter pulse           15.2     261       balanced, dips of -6 ps every 5 or 6 stages
============================  =======  ========  =======================================

The first row is also the signoff run ``signoff sim signoff/ragvane.toml tdc --corner typical`` of the
erase alone, which gave narrowest code -25.5 ps, offset 79.4 ps, five of six conversions right,
``history_failures`` 0 and 17.7 CPU minutes.

The tdc bench with the nine-inverter pulse (``signoff sim signoff/ragvane.toml tdc --corner NAME``):

==================  ===================  =============  ===================
Figure              typical              slow           fast
==================  ===================  =============  ===================
step_ps             15.2                 no figure      10.5
range_ps            261                  no figure      246
narrowest_code_ps   -6.2 (stage 54)      no figure      -0.54 (stage 34)
offset_ps           151.7                no figure      96.2
resolve_ns          3.18                 no figure      2.23
power_mw            4.99                 no figure      5.65
conversions_ok      6 of 6               no figure      6 of 6
history_failures    0 of 10 (largest 1)  no figure      0 of 10 (largest 1)
cpu_minutes         19.8                 about 3 wall   20.1
==================  ===================  =============  ===================

At slow the bench stopped after its line run, because the stop line lost the ckv edge before stage 48,
as it did with attempt 1's netlist. The history run comes after that point, so it has no figure at slow.

The range falls short at typical because of three codes below zero, at stages 22, 48 and 54, and at fast
because of one, at stage 34. They lie
where the threshold search changes from one conversion to the next, so they are the saw-tooth of the
measurement described in the TDC description, now about 12 ps deep against 4 ps before. The history
run's snapshots show no bubble near any of those stages, and the edge moves by one stage for every 10 ps
of fref position there.

The loop does not lock with this netlist
----------------------------------------

The loop bench at fast (``signoff sim signoff/ragvane.toml loop --corner fast``, schematic, oscillator and
counter behavioural in the settling run) gave no figure, because the bench's step fit found the TDC codes
falling with the delay (step -1.2 ps) and stopped. The settling run did not lock. From a start of 90 ps
the phase error came down to 16 ps by cycle 22, the logic's PHE jumped from +10/256 to -246/256 cycle
there, and the phase error then ran away to 166 ps by cycle 35 with PHE near -110/256. The transistor
run's PHE also jumped by whole cycles (-0.27 to -1.25). The settling run took 26.1 minutes of analysis
time and the transistor run 15.8.

The cause is most likely the start edge. The longer pulse ends 133 ps later, so the first stage samples 100 to 160 ps
later than before (offset 151.7 ps at typical and 96.2 ps at fast, against -9.7 and -0.9 ps for attempt
1). The fraction the logic reads moves by close to half a ckv cycle, the loop's lock
point moves from near 167 ps to within 20 ps of a ckv edge, and there count and fraction join a cycle
off. The erase alone had already moved the offset to 79.4 ps, through the wider start inverters and the
extra load on ``begin``.

The phase bench at typical (``signoff sim signoff/ragvane.toml phase --corner typical``, which also ran
the ten mismatch samples, schematic) gave no figure for the same reason. In the nominal run and in every
sample the phase error of the sweep changes sign at no single fref position, and the best split leaves 5
of 10 positions on the wrong side.

The netlist is therefore not fit for the loop yet. The next attempt has to give the samplers their
tracking time without moving the start edge, for example by delaying ckv into the stop line by as much
as the pulse grew, or by starting the erase from the stage three ahead on a shorter pulse.

Stage 0
-------

The history run alone cannot see a fault in stage 0. A level change that has no partner in the other
snapshot is measured to the nearer end of the line, so a bubble at stage 0 counts as a move of one
stage. With the five-inverter pulse stage 0 read 1 in four conversions where the others read 0, because its erase
node (``early``, a copy of ``start0``) rises with its own start node and leaves it almost no erase window.
The nine-inverter run shows no such hold, but stage 0 is still erased only for one small inverter delay.

Not kept
--------

Because the loop does not lock at fast with the erase and the longer pulse, the TDC keeps the netlist it
had before this attempt. The erase is recorded as the fourth attempt at the TDC rows, the first at the
row ``settled`` and the third at ``static_phase``.
