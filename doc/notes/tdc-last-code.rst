TDC last code wide
==================

In the first whole-line hand decks the last code was 16.0 ps wide at typical against 10.4 to 10.6 ps
for the others. The tail that ends the lines loaded the last start and stop nodes with an extra request
inverter each, on top of the last arbiter's own, and the slower start inverter lost more to it.

With those inverters removed the last code was still 18.2 ps at typical against 9.9 to 11.2 ps for the
others (tdc bench, typical, schematic). The tail inverter on the last start node drove nothing, so its
gate loaded that node differently from a line inverter that drives a whole stage.

Fix
---

Both lines now end in a stage without an arbiter (line inverters, the start line's gate load and the
request inverters), followed by the tail inverters. The last code is then 11.1 ps at typical and the
widest 11.2 ps (tdc bench, typical, schematic).
