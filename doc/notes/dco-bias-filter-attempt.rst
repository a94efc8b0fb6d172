Filtered DCO bias, not kept
===========================

The bias reaches the tail gate unfiltered, which costs about 0.4 ps of
jitter at slow (noise budget, estimate), and the DCO moves about -108 MHz/V
with the supply. We tried a low-pass of 100 kohm and 16 pF between the bias
diode and the tail gate, the gate behind 0.5 kohm from the filtered line,
8 um channels in the beta multiplier, a 16 um start-up sense device and a
timed switch that shorts the filter resistor for the first 2.6 to 4.7 us
after power-up.

On the 32-unit banks of that time it gave these figures (schematic, one
run each at the corner named):

==================================  ==========================  =========================
Figure                              filtered bias               bias without the filter
==================================  ==========================  =========================
supply pushing, typical/slow/fast   -98.5, -113.1, -85.8 MHz/V  -108, -118, -90 MHz/V
bias jitter at slow (estimate)      0.113 ps                    0.38 to 0.40 ps
swing at slow_cold / fast_wcs       0.666 V / 0.773 V           0.637 V / 0.765 V
loop bench at typical, wander       9.91 ps                     1.96 ps
loop bench at typical, settled      1.73 TDC steps              0.55 TDC steps
model bench at fast, bandwidth      2.62 MHz                    within 1.4 to 2.6 MHz
==================================  ==========================  =========================

The filter cut the bias jitter to under a third and took a tenth off the pushing, but the
loop at typical settled 1.73 TDC steps from its lock point, which misses the
row ``settled`` that the unfiltered bias meets there, and the model at fast
put the bandwidth 0.02 MHz over its limit, through fine-bank gains about 1%
higher. Neither cause was traced. The design keeps the unfiltered bias, and
the items bias_noise, supply_steps and the two DCO crossings stay open with
this attempt recorded.

With the filter, the bias noise model needed its 1/f^3 part capped at its
level at 1 MHz, because the filter's pole had left the two-point fit above
it and the 1/f^2 part negative. Any later filter needs that change too.
