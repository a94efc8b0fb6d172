Acquisition bank of 128 units, first attempt
============================================

The sizing cases of the model pointed to an acquisition bank of 128 units of
about 1.6 MHz, so we built it through the netlists, the logic and the model:
128 varactor units of 4 um by 0.32 um, the tank's fixed capacitor cut from
1.26 to 0.81 pF to keep PVT code 64 at 3.09 GHz, a 7-bit acquisition code
with its mid at 64, and the acquisition gains set for the new unit. The dco
bench held dco_low, dco_high and pvt_overlap at the three corners, with a unit
of 1.551, 1.483 and 1.715 MHz at typical, slow and fast (schematic). The loop
bench locked at every corner, with lock_typical and lock_corners met and 34 to
44 CPU minutes a corner.

It did not do what it was for. In the model's drift ramp at typical the
larger bank brings its own drift, which widens the span from a cold lock at
1.14 V to hot at 1.26 V from 80 to 106 MHz. From a cold lock at code 67 the
bank reached code 128 about 46,500 cycles into the ramp, and the ramp peaked
at 160.8 ps with one restart (model bench, typical). At fast it held, at
9.9 ps with no restart. The loop also settled worse. The preset now leaves up
to half a unit, about 0.8 MHz, for tracking gear 2 to take up, so after the
35-cycle settling run the logic's PHE sat 1.70, 1.68 and 3.90 TDC steps from
the lock point at typical, slow and fast, against 0.55, 1.53 and 2.78 with 32
units (loop bench, schematic). The tank swing at slow fell to 0.798 V.

A trial with units of 5.4 um (2.07 MHz) held the ramp at typical at 16.8 ps
with no restart (model bench, typical), but the logic bench's preset start at
FCW 32 then locked only from cycle 96, against 35. The bank therefore needs
units of about 2 MHz together with a preset start that hands tracking a
smaller error (a finer preset step, or a tracking gear that takes up a unit
quickly), and it stays at 32 units until both are built. The attempt's
netlists and logic were kept apart from the design.
