Beta-multiplier bias with short channels
========================================

The first bias was a beta multiplier built from 0.26 um NMOS devices, the
same length as the tail. Its current hardly depended on the resistor and was
lower at the slow corner than at typical, which is the wrong way for the
swing. The start-up node also sat at 0.4 V in operation, so the start-up
transistor stayed on and stole current.

In velocity saturation the gate overdrive grows in proportion to the current,
so the multiplier's loop equation no longer fixes the current. The
multiplier now uses 1 um channels, where the square law holds, and feeds the
0.26 um tail reference through a third PMOS branch. The start-up pull-up is
now 10 um long and its sense transistor 4 um wide, so the start-up node sits
within a few millivolts of ground in operation.

The channels were later lengthened to 4 um to cut the supply pushing (see
the note "Supply pushing through the swing").
