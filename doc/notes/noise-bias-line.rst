Bias noise on the tail gate
===========================

The noise budget at slow (schematic, ``make noise``) gives the DCO
-105.8 dBc/Hz at 1 MHz at the top PVT code, about 13 dB worse than its tank
and core alone. Every other source is at least 15 dB under the bias.

The tail gate sits directly on vbn, decoupled by 1 pF. The bias diode's
0.77 kohm puts that pole near 100 MHz, so the bias's noise (25 nV per root
hertz at vbn at 1 MHz, more below) reaches the tail unfiltered. The tail
copies the diode's current 28 times. The oscillator turns tail current into
frequency at about 9 MHz/mA (the mean ISF of the tail node). After the loop
the bias costs 0.38 ps of the 0.90 ps total at the top code and 0.40 ps at
the mid code, more than a tenth of the 2.5 ps budget. The 4 um bias channels
that cut the supply pushing already helped: the first budget, on the 1 um
bias with 0.6 pF on the tail node, was about 3 dB worse at 1 MHz.

A low-pass on the tail gate at 300 kHz would bring the bias to 0.17 ps, and
at 100 kHz to 0.08 ps (model, first-order pole on the same spectra). It has
not been tried. A slow filter on the tail gate caused slow amplitude drift
before (see the note on the tail gate filter), so its capacitor must be
large against the tail's gate-drain capacitance.
