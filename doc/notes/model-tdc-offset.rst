TDC model refused the measured line
===================================

The TDC model asserted that stage 0 must read at or after fref, a check
written for its uniform default line. The line measured at typical by the
tdc bench's threshold bisection has its first threshold at -9.7 ps: the
first stage flips for a ckv edge that comes 9.7 ps before fref, because the
start and stop lines leave their inputs with different delays. The first
model bench run at typical stopped on that assertion before any case ran.

A negative first threshold is a property of the line, not a fault, and the
logic only sees the edge positions. The model now reads the ckv level at
every measured threshold, negative or not, and asserts only when stage 0
would read more than 50 ps before fref, which no line of this design can do.
