Bias noise on the tail gate
===========================

The first noise budget at slow (schematic, ``make noise``) gave the DCO
-102.7 dBc/Hz at 1 MHz at the top PVT code, about 15 dB worse than its
tank and core alone. Every other source was at least 17 dB under the bias.

The tail gate sits directly on vbn, decoupled by 1 pF. The bias diode's
0.77 kohm puts that pole near 100 MHz, so the bias's thermal noise
(22.7 nV per root hertz at vbn) and its flicker (corner near 1 MHz) reach the
tail unfiltered. The tail copies the diode's current 28 times, so its
current noise from vbn is about 460 times its own. The oscillator turns tail
current into frequency at about 11 MHz/mA (ISF of the tail node, and 12 MHz/mA
from two runs with DC current into the tail node). After the loop the bias costs 0.62 ps of the 1.02 ps
total, more than a tenth of the 2.5 ps budget.

A low-pass on the tail gate at 100 kHz or lower would bring the bias to
0.13 ps (model, first-order pole on the same spectra). It has not been
tried, because the core and bias are being changed for supply pushing, and
a slow filter on the tail gate caused slow amplitude drift before.
