Combinational loop through the end-stop flag
============================================

With the end-stop flag first taken from the loop filter's current output,
the Icarus runs of ``reset_preset`` and ``bad_target`` never returned and
were killed for memory. The flag depended on the tracking word of the
sample in hand, which depends on the gear, which is decoded from the
sequencer's next state, which the flag itself decides through the restart.
The same held for the first acquisition end stop, which used the current
``track`` rather than its registered copy.

Every input of the sequencer's restart and realignment decision is now a
register: the acquisition code, the previous sample's ``track`` and the
integrator. The flag is therefore one sample late, which the 16-cycle loss
timer does not notice.
