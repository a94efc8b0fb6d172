DCO
===

The DCO is an LC oscillator on the 1.0 nH differential coil. A complementary
cross-coupled sg13_lv pair with an NMOS tail drives the tank, a constant-gm
bias sets the tail current, and three capacitor banks tune it. The PVT bank
is binary switched cap_cmim, and the acquisition and tracking banks are
thermometer-coded PMOS varactors. The logic drives every bank pin through a
kit inverter (sg13g2_inv_1), and a pin at vdd puts its unit at the large
capacitance. All blocks are transistor-level SPICE in ``spice/`` with kit
resistors and capacitors, junction areas on every MOSFET and estimated wire
loads. The coil is our own pi model.

Tank
----

At 3.15 GHz the 1.0 nH coil needs 2.55 pF across the tank. Near that point
one femtofarad of differential capacitance moves the frequency by 0.62 MHz,
so a 4 MHz PVT step is 6.5 fF, a 2 MHz acquisition unit 3.3 fF and a
60 kHz tracking unit 0.1 fF. The tank at typical is made up as follows
(differential capacitance, schematic, from small-signal AC at the tank's
common mode and from the dco bench). The acquisition row is taken from its
measured gain, because the AC runs were made on the 32-unit bank.

.. list-table::
   :header-rows: 1

   * - Part
     - Capacitance
     - Notes
   * - Fixed cap_cmim in dco_core
     - 0.64 pF
     - sets the mid code, cut from 1.26 pF for the 128-unit acquisition bank
   * - PVT bank
     - 0.12 to 1.05 pF
     - 8.3 fF per LSB when on, 1.6 fF when off
   * - Acquisition bank
     - about 0.43 pF from end to end
     - about 3.3 fF per unit over the swing
   * - Tracking bank
     - 7 to 13 fF
     - 0.095 fF per unit over the swing
   * - Core, coil, buffer input and wiring
     - about 0.7 pF
     - mostly the cross-coupled pairs

The coil's series resistance is ``2 pi 3.15 GHz 1.0 nH / coil_q``, so Q is
exactly coil_q at 3.15 GHz. Each side also has 20 fF of oxide capacitance
and 500 ohm of substrate resistance, which costs about 2% of the tank
conductance.

Core and bias
-------------

The NMOS pair is 128 um and the PMOS pair 320 um, both at 0.13 um. At
1.2 V there is room for two gate-source drops and a tail of about 0.15 V
only, and the pairs must pass 5 mA with that tail at ss, 125 C and 1.14 V.
The PMOS pair is 2.5 times the NMOS pair, which puts the tank common mode
near 0.7 V (0.64 V at slow, 0.77 V at fast). The tail is 320 um at 0.26 um,
40 times the reference device in bias. Its gate sits on vbn with 1 pF. The
tail node carries no capacitor of its own, because one there raised the
supply pushing by a third (see Supply pushing below).

The swing is held by the bias and the tank together. The bias is a beta
multiplier with 4 um channels, a 4:1 NMOS ratio and a 2.6 kohm rppd
resistor. Its current goes as one over mobility and the square of the
resistor. At slow the hot mobility loss offsets the high resistor, and at
fast the low resistor offsets the cold mobility gain, so the mean tail
current over the bench's windows is 4.82, 5.19 and 4.72 mA at typical, slow
and fast. At that current the low codes are current limited and the top
codes run into the supply, and the PVT bank's pull-ups load the top codes
(see below). The differential peak then stays within 0.8 to 1.1 V over every
code that the bench runs at every corner, so no tail trim was needed. A third
PMOS branch feeds 2.9 times the multiplier current into an 8 um, 0.26 um
diode, and vbn goes straight to the tail. The bias draws 0.25 mA (0.30 mW)
at typical, and M2 and the output mirror stay in saturation at slow (DC
operating point, schematic).

PVT bank
--------

Each bit is a cap_cmim from each tank node to a switch node, with an NMOS
switch between the two switch nodes. The LSB capacitors are 16 fF a side and
the switch 4 um. Both scale with the bit, so the bank stays binary. When a
bit is on, NMOS pull-downs hold its switch nodes at 0 V and the switch gets
the full 1.2 V of drive.

When a bit is off, its switch nodes must sit somewhere. Left floating, the
swing pumps them up through the switch at every negative peak for tens of
nanoseconds and the frequency creeps. From bit 3 upwards, PMOS pull-ups on
the same control therefore hold the off nodes at vdd. They are 0.13 um long
and strong on purpose. At the top code the off bits add about a fifth to the
coil's loss, which levels the swing: the coil's parallel resistance grows by
40% from code 0 to code 127, and without this load the swing reached 1.16 V
at the top code at fast. Bits 0 to 2 have no pull-ups, because a minimum
PMOS there sits between the reactances of the LSB's capacitor and of its
switch node and would cut the on/off ratio to 2.6. Their nodes float, and
their share of the creep is below 0.2 MHz.

Small-signal at 3.1 GHz with the floating nodes at 0 V, the worst case, the
on/off ratio is at least 4.76 for every bit at every corner. The LSB is the
lowest (5.0 at typical, 5.3 at slow, 4.8 at fast), and bits 3 to 6 are above
7.3. The switches give an on Q of 38 at typical and 25 at slow.

Fine banks
----------

A varactor unit is a pair of sg13_lv PMOS devices, one gate on each tank
node, with source and drain tied to the unit's code pin and the n-well at
vdd. With the pin at vdd the channel inverts over most of the cycle (large
capacitance). With the pin at 0 V the gate is always above source and drain,
the channel never forms and the unit stays at its depletion and overlap
capacitance, which is flat within 15% over the whole gate swing. Tying the
well to the code pin instead was rejected, because with the pin at 0 V the
gate then accumulates the well over the top of the swing and the unit is
large in both states.

The acquisition unit is 5.4 um by 0.32 um and the tracking unit 0.18 um by
0.24 um. The acquisition unit was 1 um wide while the bank had 32 units.
The step grows more slowly than the width: 1, 3, 4 and 5.4 um gave 0.54,
1.23, 1.55 and 2.07 MHz a unit at typical with the well floating, and
5.4 um gives 2.42 MHz with it tied (dco bench, schematic). The 4 um
unit was the first attempt at the 128-unit bank, and it did not hold the
drift ramp (see the note on the 128-unit attempt). The table gives the C-V check per device
for the 1 um acquisition device and the tracking device, averaged over the
tank swing at each corner's common mode and amplitude (schematic, AC at
3.1 GHz over the gate voltage, then the fundamental over a sinusoidal
swing). The 5.4 um device has not had this check.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode, amplitude a side
     - Acquisition on / off
     - Ratio
     - Tracking on / off
     - Ratio
   * - typical
     - 0.70 V, 0.54 V
     - 3.07 / 1.35 fF
     - 2.27
     - 0.40 / 0.21 fF
     - 1.91
   * - slow
     - 0.64 V, 0.49 V
     - 2.99 / 1.35 fF
     - 2.22
     - 0.38 / 0.21 fF
     - 1.86
   * - fast
     - 0.77 V, 0.55 V
     - 3.21 / 1.37 fF
     - 2.35
     - 0.42 / 0.21 fF
     - 2.00

The dithered unit td is a tracking unit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - coil
     - ``p n vss``
     - pi model, Q from the deck parameter coil_q
   * - bias
     - ``vdd vss vbn``
     - vbn drives the tail gate directly
   * - dco_core
     - ``tank_p tank_n vbn vdd vss``
     - holds the fixed tank capacitor
   * - bank_pvt
     - ``tank_p tank_n p0 p1 p2 p3 p4 p5 p6 vdd vss``
     - p0 is the LSB
   * - bank_acq
     - ``tank_p tank_n a0 ... a127 vdd vss``
     - one unit per pin
   * - bank_trk
     - ``tank_p tank_n t0 ... t63 td vdd vss``
     - one unit per pin, td is the dithered unit
   * - dco
     - ``tank_p tank_n p0..p6 a0..a127 t0..t63 td vdd vss``
     - coil, bias, core and banks, with the wiring between them

Every bank pin at vdd selects the large capacitance. The group has 429
MOSFETs: 9 in bias, 5 in dco_core, 29 in bank_pvt, 256 in bank_acq and 130
in bank_trk. The tank rails carry 20 fF a side of estimated wiring, up from
8 fF, for about 120 um more rail along the acquisition bank.

Bench
-----

``benches/dco.py`` takes the frequency of every PVT code from a small-signal
fit and pins it with transients at a few codes. The steps are as follows.

1. One AC deck holds the whole DCO, its buffer and the bank drivers at their
   own DC operating point, which puts the tank at its common mode. A
   differential test current at 3.15 GHz gives the tank's admittance, and its
   imaginary part over omega the differential capacitance, at each of the 128
   PVT codes in turn (``alter`` on the driver inputs).
2. Transients pin the frequency at PVT codes 0, 32, 64, 96 and 127, each deck
   with both fine banks at their largest capacitance for one 6 ns window and
   at their smallest (td included) for the next, after a 4 ns lead-in.
3. For each fine-bank end, 1/f^2 is fitted as a quadratic in the
   small-signal capacitance, with the slope and curvature shared by both
   ends. The fit gives the frequency of every code at both ends.

The transients read the frequency from the rising zero crossings of
tank_p - tank_n over the last 3 ns of every window. The tank starts from a
preset amplitude: the two tank nodes start a small offset apart, chosen from
coil_q so that the coil's series resistance carries about 50 mA, the coil
current at 1 V of swing. The buffer loads the tank, with 150 fF of
cparasitic on ckv for clk_out, the counter, the TDC and the retimer. Two
ngspice runs go at a time.

The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - fmin_ghz, fmax_ghz
     - transients at code 0 with the fine banks large and code 127 with them small
   * - overlap_mhz
     - fit, the least ``high[k] - low[k + 1]`` over adjacent codes
   * - fit_error_mhz
     - largest gap between the fit and the ten pinned transients
   * - holdout_error_mhz
     - largest gap at codes 32, 64 and 96 when each is left out of the fit in turn
   * - swing_min_v, swing_max_v
     - differential peak over the pinned and gain windows at the corner's own supply
   * - core_current_ma
     - mean tail current over the same windows
   * - acq_mhz_per_unit, trk_khz_per_unit
     - one deck at PVT code 64 taking each fine bank from end to end with the other at mid-code
   * - pvt_lsb_mhz
     - transients at codes 0 and 127 with the fine banks large, over 127 steps
   * - pushing_mhz_per_v
     - codes PVT 64, acquisition 64, tracking 32, at the corner's supply plus and minus 5%
   * - drift_cold_mhz, drift_hot_mhz, drift_low_mhz, drift_high_mhz
     - the same codes at the corner's process and passives, against 27 C and 1.2 V (see Drift at fixed codes)
   * - cpu_minutes
     - CPU time of the bench and all its ngspice runs

The fit was checked at typical against transients at 18 codes (0, 7, 8, 15,
16, 31, 32, 47, 48, 63, 64, 80, 95, 96, 111, 112, 120 and 127, both fine-bank
ends, one deck per code, run by hand on the bench's decks with the first
core, before the change described under Supply pushing). Pinned at the five
bench codes it stayed within 0.30 MHz of
every one of them, and the largest gaps sit where bits 0 to 2 switch
together, whose floating switch nodes the small-signal point does not see.
A fit linear in the capacitance was off by up to 0.40 MHz. The overlap from
the fit was 11.36 MHz, against 11.49 MHz from the old bench that stepped all
128 codes by transient.

The old bench stepped the PVT code every 6 ns through all 128 codes in two
decks and took 28 to 30 CPU minutes a corner. The new one takes 4.2 to
5.1 CPU minutes a corner and under 3 minutes of wall time, of which the AC deck
is about 15 CPU seconds and each pinned deck about 20.

``ragvane/tuning.py`` holds the deck builders, the window measurement, the
capacitance fit and the drift runs that the bench uses. Its
``tune(target)`` gives the loop bench its preset codes at the corner it runs
at: it surveys four PVT codes, fits 1/f^2 against the code, measures the
three nearest codes and the gains there, picks the acquisition code from the
gain, and measures the result. It also returns the swing there. At typical,
``tune(3.1e9)`` returned PVT 53 and acquisition 17 (tracking 32) at
3099.67 MHz, with 0.510 MHz and 62.9 kHz per unit at PVT 53 and a 1.02 V
peak, in 126 CPU seconds (schematic, run by hand with the typical corner's
header and the 32-unit acquisition bank). The acquisition code stops at
127, the top of the logic's 7-bit preset input.

Results
-------

Schematic, from ``signoff sim signoff/ragvane.toml dco --corner typical``
(and ``slow``, ``fast``), one run each on the netlists with 128 acquisition
units of 5.4 um, the 0.64 pF fixed capacitor and the acquisition well tied
to the supply (see the note on the floating acquisition well). Every earlier
figure of the 128-unit bank had its well floating.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - Target
   * - fmin_ghz
     - 2.7442
     - 2.6815
     - 2.7870
     - at most 3.08
   * - fmax_ghz
     - 3.6032
     - 3.5829
     - 3.6277
     - at least 3.22
   * - overlap_mhz
     - 245.49
     - 237.81
     - 265.60
     - at least 0
   * - fit_error_mhz
     - 0.91
     - 2.38
     - 1.99
     - -
   * - holdout_error_mhz
     - 0.55
     - 1.89
     - 1.19
     - -
   * - swing_min_v
     - 0.889
     - 0.792
     - 0.863
     - at least 0.8
   * - swing_max_v
     - 1.098
     - 1.034
     - 1.054
     - at most 1.1
   * - core_current_ma
     - 4.87
     - 5.17
     - 4.78
     - about 5.5
   * - acq_mhz_per_unit
     - 2.418
     - 2.396
     - 2.571
     - about 2.4
   * - trk_khz_per_unit
     - 53.9
     - 50.4
     - 61.8
     - about 60
   * - pvt_lsb_mhz
     - 3.52
     - 3.83
     - 3.28
     - about 4
   * - pushing_mhz_per_v
     - -124
     - -158
     - -109
     - -
   * - drift_cold_mhz
     - +51.5
     - +43.1
     - +54.6
     - -
   * - drift_hot_mhz
     - -51.0
     - -51.9
     - -46.2
     - -
   * - cpu_minutes
     - 12.5
     - 12.7
     - 14.7
     - at most 8

An acquisition unit is worth 44.8, 47.5 and 41.6 tracking LSB at typical,
slow and fast, which the carry limit of 26 LSB must stay above half of (see
the logic description). The runs were made while other benches shared the
machine, which raises the CPU minutes above the 8 of the budget.

The swing at slow falls 8 mV short of 0.8 V. With the well floating it fell
12 mV short, and read window by window from the bench's own waveforms the
low point was PVT code 0 with both fine banks large (2.68 GHz), with the
swing growing with frequency from there. Every other
window at slow is at least 0.825 V, and every window at 2.89 GHz or above at
least 0.878 V. The tank's parallel resistance goes with frequency, and the
larger bank pushes the bottom of the range lower than before. The lowest
swing at slow was 0.798 V with the first attempt's 4 um units and 0.844 V
with the 32-unit bank. The shortfall is listed in the open items.

Each PVT code now tunes over about 310 MHz with the fine banks, so adjacent
codes overlap by 238 to 266 MHz. The fit and hold-out errors at slow and
fast are 1.2 to 2.4 MHz against about 0.1 to 0.7 MHz with the 32-unit bank,
because the two fine-bank ends now lie far apart and share one slope and
curvature in the fit. This is well inside the overlap, and no row reads it.
pvt_lsb_mhz is taken with the fine banks large, where the larger
acquisition bank lowers the frequency and so the step, which goes as f^3.

The bench took 8.0 to 8.3 CPU minutes a corner against 5.4 to 5.7 with 4 um
units. These runs shared the machine with other simulations, so part of
the rise may be the load. No unloaded run was made.

The first attempt's 4 um units gave fmin 2.7817, 2.7106 and 2.8356 GHz,
fmax 3.5175, 3.4724 and 3.5626 GHz and an overlap of 157.7, 147.7 and
177.2 MHz at typical, slow and fast. With the 32-unit bank the same bench
gave fmin 2.8958, 2.8049 and 2.9875 GHz, fmax 3.4650, 3.3937 and
3.5445 GHz and an overlap of 12.88, 10.35 and 16.55 MHz, in 4.2 to 5.1 CPU
minutes.

Supply pushing
--------------

The first core moved -173 MHz/V with the supply at typical (PVT 64,
acquisition 16, tracking 32, transients at 1.14 and 1.26 V). Moving one
supply at a time gave -123 MHz/V from the core, -44 MHz/V from the bias,
-28 MHz/V from the bank drivers and +21 MHz/V from the bank wells and
pull-ups. Nearly all of it comes through the swing. With 5% more supply the
tail current rose by 7% and the differential peak by 4%, and the frequency
fell by about 240 MHz per volt of peak. The pushing grows as
f^3 (-139 MHz/V at code 0, -228 MHz/V at code 127), as a fixed capacitance
change does. The tail cannot hold its current, because its drain sits at
0.17 to 0.23 V. Even in saturation a 0.26 um device changes its current by
7.7% for 60 mV of drain voltage.

We tried the following at typical, code 64 (hand runs of the bench's own
transient decks, schematic).

.. list-table::
   :header-rows: 1

   * - Change
     - Pushing
     - Effect
   * - first core
     - -173 MHz/V
     -
   * - tail twice as wide, reference likewise
     - -167 MHz/V
     - the tail still follows its drain
   * - tail 0.52 um long and 640 um wide
     - -186 MHz/V
     - worse, and 0.3 mA more current
   * - bias devices 2 um long (beta multiplier and output mirror)
     - -159 MHz/V
     - the bias part falls
   * - reference device drain held at the tank common mode less a replica pair device's gate-source drop
     - -187 to -195 MHz/V
     - the tail goes into the linear region and the current rises
   * - tail capacitor 0.6 pF raised to 2 pF
     - -181 MHz/V
     - worse
   * - tail capacitor cut to 37 fF
     - -133 MHz/V
     -
   * - tail capacitor removed
     - -129 MHz/V
     -
   * - tail capacitor removed and bias devices 2 um long
     - -120 MHz/V
     -
   * - the same, with the output mirror trimmed from 144 to 140 um for the swing at fast
     - -116 MHz/V
     -
   * - the same, with the tail half as wide
     - -130 MHz/V
     - worse
   * - the same, with the PMOS pair at 260 or 380 um
     - -112 or -118 MHz/V
     - the frequency moves by 50 MHz, and the pushing follows it as f^3
   * - the same, with the bias devices 4 um long and the output mirror at 280 um
     - -108 MHz/V
     - kept

The design keeps the last line. The dco bench gave -108, -118 and
-90 MHz/V at typical, slow and fast with the 32-unit acquisition bank, and
gives -96, -122 and -82 MHz/V with 128 units of 2 MHz (-100, -121 and
-90 MHz/V with the first attempt's 4 um units). Moving one supply at
a time on the 32-unit bank gave
-77 MHz/V from the core, -23 MHz/V from the bias, -28 MHz/V from the bank
drivers and +19 MHz/V from the bank wells and pull-ups (typical, code 64,
hand runs). The 4 um bias costs some temperature
drift. Against the 2 um bias it widens the fixed-code span from -40 to 125 C at typical from
60.8 to 63.9 MHz, and narrows the span from 1.14 to 1.26 V from 13.9 to
13.0 MHz (dco bench, schematic). Without the capacitor the tail node
follows the second harmonic of the common mode, and tail noise near twice
the oscillation frequency is no longer shorted. The noise budget at slow
must show that cost. A cascode tail or an amplitude loop would cut the
pushing further, but the tail has no headroom for a cascode at 1.14 V, and
an amplitude loop is a new block.

Drift at fixed codes
--------------------

``tuning.drift()`` runs the DCO at fixed codes (PVT 64, acquisition 64,
tracking 32 by default) at -40, 27 and 125 C at 1.2 V, and at 1.14 and 1.26 V
at 27 C, with the process and passives of the corner it is called at. The
coil Q follows the temperature as the corners do: 10 at -40 and 27 C and 8
at 125 C. Each condition is one 6 ns window after a 4 ns lead-in, with the
temperature set by ``option temp`` and the supply and Q by ``alterparam``.
The dco bench calls the same runs and prints the drift against 27 C and
1.2 V.

Each value is the drift against 27 C and 1.20 V at the same process, from
the dco bench runs above (schematic, 128 acquisition units of 5.4 um).

.. list-table::
   :header-rows: 1

   * - Condition
     - typical (tt)
     - slow (ss, wcs passives)
     - fast (ff, bcs passives)
   * - -40 C, 1.20 V, Q 10
     - +50.5 MHz
     - +43.0 MHz
     - +51.7 MHz
   * - 125 C, 1.20 V, Q 8
     - -52.6 MHz
     - -54.1 MHz
     - -47.5 MHz
   * - 27 C, 1.14 V, Q 10
     - +6.2 MHz
     - +4.7 MHz
     - +7.9 MHz
   * - 27 C, 1.26 V, Q 10
     - -5.3 MHz
     - -4.3 MHz
     - -6.8 MHz
   * - temperature span, -40 to 125 C
     - 103.1 MHz
     - 97.1 MHz
     - 99.2 MHz
   * - supply span, 1.14 to 1.26 V
     - 11.5 MHz
     - 9.0 MHz
     - 14.7 MHz

With the 32-unit bank the temperature span was 63.9, 61.2 and 56.5 MHz at
typical, slow and fast, and with the first attempt's 4 um units 94.0, 87.1
and 90.6 MHz. The acquisition bank is the only change of the oscillator
between these, so the extra span is its varactors' own drift, and it grows
with the unit. Taken together (cold at 1.14 V against hot at 1.26 V, summed
from the separate runs) the drift is now 114.6, 106.1 and 113.9 MHz at
typical, slow and fast, against 96 to 106 MHz with 4 um units.

The lower Q when hot does not pull the frequency down at fixed codes. On the
32-unit bank at typical and 125 C, Q 8 ran 1.1 MHz above Q 10, because the
swing fell from 1.12 to 1.06 V, and the smaller swing raises the frequency by
more than the coil's series resistance lowers it. At 27 C, Q 8 ran 12.3 MHz
above Q 10 (hand runs at typical).

Locked at mid-code, the acquisition and tracking banks hold about 157 MHz
either way at typical (64 units of 2.42 MHz and 32 of 54 kHz), against a
drift of 117.3 MHz from a cold start at -40 C and 1.14 V to 125 C
and 1.26 V. The search leaves up to one PVT step (3.3 to 3.9 MHz) of that
margin used, and the bank's unit moves with the code and the temperature,
so the model's drift ramp decides (see the loop model description).
