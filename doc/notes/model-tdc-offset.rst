TDC model refused the measured line
===================================

The TDC model asserted that stage 0 reads at or after fref and that every
code is positive, checks written for its uniform default line. The lines
that the tdc bench's threshold bisection measures break both. At typical the
first threshold is at -9.7 ps: the first stage flips for a ckv edge that
comes 9.7 ps before fref, because the start and stop lines leave their
inputs with different delays. At fast the code between stages 58 and 59 is
-1.0 ps wide. The first model bench runs stopped on these assertions before
any case ran, so no loop figure came out at either corner.

Both are properties of the measured line, and the logic only sees the edge
positions, so the model now reads the ckv level at every measured
threshold. A code that is not positive then shows as a one-stage bubble,
which the decoder's majority vote removes. With ``+tdc_measured=1`` the model
prints such a code as a note instead of failing, and the model bench counts
them (``model_tdc_bad_codes``), so the fault stays visible while the tdc
rows judge it. Stage 0 may read up to 50 ps before fref, which no line of
this design comes near.
