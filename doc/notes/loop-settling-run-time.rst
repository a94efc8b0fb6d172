Settling run: slower than the whole transistor loop
===================================================

The settling run was meant to be the cheap half of the loop bench, with the
oscillator and counter behavioural. At typical it took 46.9 minutes for 35
cycles (44.5 ms a step, 62,808 accepted points, 4.2 Newton iterations each),
while the whole transistor loop had taken 37.9 ms a step.

We profiled the settling deck with short runs at typical (the first 10.3 or
13.5 ns, fref at 10.1 ns, one ngspice thread each, ``rusage everything`` and
``perf``). Device loading took 73 of the 83 seconds of a 10.3 ns run, and
PSP evaluation 45% of all CPU samples. The behavioural parts cost little:
the XSPICE code models took 0.04% of the samples, and a deck with the
transistor counter in place of the behavioural one took the same time per
step (45.4 against 45.3 ms), only with about 10% fewer points. The cost is
in the transistors that stay in the deck, and the TDC holds 986 of its about
1,400 MOSFETs, against 200 in the retimer, 14 in the buffer and those in the
kit cells that drive the banks and fref (about 210). Taking the DCO and counter out
saves only their 350 MOSFETs, which is why the settling deck is hardly
cheaper per step than the whole loop.

Two settings cost more than they buy:

* Any XSPICE device makes ngspice cut ``trtol`` from 7 to 1 ("Reducing trtol
  to 1 for xspice 'A' devices"). Our A devices are the logic, its bridges and
  the behavioural counter, none of which needs it, but the tighter truncation
  error test rejected about one step in ten. With ``set xtrtol=7`` the
  13.5 ns run took 0 rejected points and 12% fewer iterations, and the ckv
  edges moved by 0.09 ps.
* The step limit of a fiftieth of a ckv cycle is there to hold an LC tank's
  frequency under trap. The behavioural oscillator integrates its frequency
  exactly, so in the settling deck it only bounds the edges through the
  buffer and TDC. A 25th of a cycle with ``trtol`` 7 took 47% fewer
  iterations than the original deck, with ckv edges within 1.03 ps and the
  same TDC snapshot. A 25th with ``trtol`` 1 gained nothing (more rejected
  points), and a 16.7th was limited by the truncation error test and took
  more iterations than a 25th.

The 104 kit inverters that drive the banks were still in the settling deck,
although the behavioural oscillator only reads a voltage. The behavioural
oscillator now reads the logic's outputs directly, which are the inverters'
inputs, and the settling deck leaves the inverters out. That saved another
17% per step in the profile.

The loop bench now sets ``xtrtol=7`` in every loop deck and gives the
settling deck a maximum step of a 25th of a ckv cycle, no bank drivers and
25 cycles in place of 35. The transistor decks keep the fiftieth. In the
whole deck ``trtol`` 7 moved the ckv edges by up to 1.36 ps over the first
13.5 ns, a frequency change of about 1e-4, which is the accuracy at which the
tuning runs, with no XSPICE device, measure the preset frequency.

The settling run then took 13.8 minutes at typical (35.9 ms a step, 22,902
points), 20.7 at slow and 21.1 at fast, on a machine loaded by other
simulations, against 46.9 minutes for 35 cycles at typical before.
