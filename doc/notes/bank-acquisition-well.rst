Floating acquisition well on a long instance line
=================================================

Every figure of the 128-unit acquisition bank up to this note was measured
with its n-well floating. The instance line of the bank inside the ``dco``
subcircuit carried 132 nodes with ``vdd`` near its end, and on an instance
line of over about 100 nodes ngspice takes a node that shares its name with
a ``.param`` for that parameter. signoff's header defines ``.param vdd``, so
ngspice's expanded listing showed all 256 varactor bulks on a node named
``xdco.{vdd}``, which no source drove. The 32-unit bank had a short line and
was not affected.

The fix has two parts. The supplies now come first on the bank, DCO and
behavioural oscillator subcircuits and on every instance of them. The deck
runner (``ragvane/spice.py``) writes ngspice's expanded listing beside each
run and fails the run when an element line connects a node whose name
holds a brace. A test runs a 122-node line with the supplies last, which
must fail, and the same line with the supplies first, which must pass.

With the well tied, the dco bench (schematic, one run a corner) gave:

======================  ============  ============  ============  =================
Figure                  typical       slow          fast          typical, floating
======================  ============  ============  ============  =================
acq_mhz_per_unit        2.418         2.396         2.571         2.070
trk_khz_per_unit        53.9          50.4          61.8          53.2
pushing_mhz_per_v       -124          -158          -109          -96
fmin_ghz                2.744         2.682         2.787         2.748
fmax_ghz                3.603         3.583         3.628         3.550
overlap_mhz             245.5         237.8         265.6         210.7
swing_min_v             0.889         0.792         0.863         0.885
======================  ============  ============  ============  =================

The last column is the CI check run of the previous landing. An acquisition
unit is now worth 44.8 tracking LSB at typical, 47.5 at slow
and 41.6 at fast. The logic's nominal acquisition unit moved from 2.0 to 2.4 MHz
with it: the acquisition gear's gains (73/16 and 25/256 from
``model/gains.py``), the K_DCO estimate's nominal slope, the unit ratio used
until the first estimate (40.0) and the calibration limit (123 MHz, four
fifths of the nominal half span). The carry limit went from 24 to 26
LSB, 2.2 LSB above half a unit at slow. The logic bench's drift cases keep
their units 10% off the nominal, so they moved to 2.64 and 2.16 MHz.
