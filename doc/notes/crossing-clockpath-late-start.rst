ckv starts late at slow_cold
============================

At slow_cold the buffer gives a steady ckv only from 4.03 ns (clockpath bench, schematic). After one pulse
at 0.25 ns ckv stays low until about 3 ns and then grows to full swing by 4.5 ns. The first 4 ns of the
probe run hold no full rising ckv edge at all, so the old probe run, which ended at 4 ns, left the
measurement nothing to place fref by.

A hand rerun of the probe deck at slow_cold with the buffer's inner nodes saved shows the cause. The
tank reaches the first inverter at once, but the middle of that inverter's output swing starts too high
(0.44 to 1.17 V at 0.5 ns) for the second inverter to switch. It moves down over the next 4 ns (0.20
to 0.97 V at 4 ns) while the gate's own middle rises by about 60 mV, which we read as the feedback
resistor recharging the 96 fF coupling capacitor. That rhigh resistor is at its largest when cold at
wcs, so the time constant is several nanoseconds. The same start takes 0.45 to
1.53 ns at the other crossings and corners.

Mended in the bench. The probe run is now 10 ns long, and ``ragvane.clockpath.measure()`` finds the first
rising ckv edge after which every period is within 10% of the tank's. Every window and the first fref
slot then move back by that time less 0.5 ns. A start so late that fewer than eight steady edges remain
raises an error. The buffer itself is unchanged, so any bench that starts it from its operating point
at slow_cold must allow for the same 4 ns.
