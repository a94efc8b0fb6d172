DCO swing short when cold on high resistors
===========================================

The dco bench gives a smallest differential peak of 0.575 V at slow_cold and 0.704 V at fast_wcs,
against at least 0.8 V (dco bench at each crossing, schematic, hand runs, 128 acquisition units with the
well tied). The tail current there is 2.84 and 3.80 mA, against 4.8 to 5.2 mA at the three corners, and the
low codes are current limited. On the 32-unit bank with the well floating the same crossings gave 0.637
and 0.765 V, and the larger bank now reaches lower frequencies, where the tank's swing is smallest.

The bias is a beta multiplier, whose current goes as one over mobility and the square of its rppd
resistor. Cold raises the mobility and wcs raises the resistor, and both lower the current. At the slow
and fast corners one of them offsets the other. A DC operating point of the bias with the tail held
at 0.4 V gives 3.4 mA at slow_cold and 9.9 mA at fast_hot_low, so the ideal tail current spans a factor
of about 3 over the crossings, while the swing at fast_hot_low already reaches 1.096 V at the top code.
A larger bias alone can't hold 0.8 to 1.1 V.

A resistor with a positive temperature coefficient does not cure it alone. In the same DC operating
point, rsil (about +3100 ppm/K) in place of the rppd resistor lifts slow_cold to 4.7 mA but takes fast to
7.9 mA, because slow_cold and fast are both cold and still differ by the resistor corner and the
devices (3.4 against 5.0 mA with rppd).

Not mended. The swing needs the tail trim that the design review keeps as its fallback, and the
crossings are listed in signoff/pending. The DC operating points above are from the 32-unit bank and
were not repeated, because the bias does not depend on the bank.
