Supply pushing through the swing
================================

The first core moved -173 MHz/V with the supply at typical (PVT 64,
acquisition 16, tracking 32). A 14 mV supply step was then a 2.4 MHz step,
more than the tracking loop holds within 20 ps.

Nearly all of it came through the swing. With 5% more supply the tail
current rose 7% and the differential peak 4%, and the frequency fell about
240 MHz per volt of peak. The tail's drain sits at 0.17 to 0.23 V, where a
0.26 um device is no current source, and the bias's 1 um mirrors let its own
current follow the supply too. The 0.6 pF capacitor on the tail node made the
swing's effect on the frequency larger.

A wider tail, a longer tail and a reference device held at a replica of the
tail's drain voltage did not help (-167 to -195 MHz/V). Removing the tail
capacitor and lengthening the bias devices from 1 to 4 um brought the
pushing to -108 MHz/V at typical, -118 at slow and -90 at fast (dco bench,
schematic). The output mirror is 280 um rather than 288 um to keep the top
code's swing at fast under 1.1 V.

That is a third less, not a cure. A cascode tail has no headroom at 1.14 V,
and an amplitude loop is a new block, so the loop must still carry the rest.
The tail node now follows the second harmonic of the common mode, so the
noise budget at slow has to show what the tail's noise near twice the
oscillation frequency costs.
