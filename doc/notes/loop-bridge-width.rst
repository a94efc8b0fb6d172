Output bridge of 216 ports
==========================

With the acquisition bank at 128 units the logic has 216 outputs in the loop
deck. Both loop runs then stopped at the start at every corner with
``Error: realloc: can't allocate -2147483648 bytes``, before the first time
step. Removing the one ``dac_bridge`` A-device that carried all 216 outputs
to the drive nodes removed the error, while the d_cosim device with the same
216 outputs ran. The first loop's bridge had 120 ports.

The loop bench now cuts the outputs into bridges of 64 ports each, in the
same order, and the settling run's probe deck ran at typical with four of
them.
