TDC transparent latch
=====================

To cut the devices of the arbiter, its latch of four NAND gates was replaced by a clocked inverter on the
stop grant, transparent while ``en`` is high and dynamic while it is low, with a local inverter for the
clock's complement and a gate load on the start grant. Each arbiter went from 38 (rising node) and 34
(falling node) devices to 30 and 26. The tdc bench at typical met its rows (step 10.94 ps, range 579 ps,
history 0.0 ps) in 6.8 CPU minutes against about 10, but drew 1.01 mW against 0.973 mW before and the
1 mW of the block (tdc bench at typical, schematic, one hand run).

Cause
-----

A transparent latch passes the idle grant as soon as ``en`` opens, so every output that reads 1 fell to 0
at the start of each conversion and rose again when its stop edge won. At a normal conversion 46 of the 56
outputs did so, each with its 3 fF and a logic input, which is about 0.04 mW at a 100 MHz reference.

Fix
---

The latch is now a keeper of two cross-coupled inverters with long pmos devices, written low on one side
by whichever grant rises, through a stack with ``en``. It has the same 30 and 26 devices an arbiter, loads
each grant with one gate, and holds its state until a conversion decides the other way, as the NAND latch
did. The tdc bench gave 0.956 mW at typical with it, with the rest state still held by nodesets (TDC
description, Results).
