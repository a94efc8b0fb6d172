K_DCO estimate inside the launcher's aperture
=============================================

The K_DCO estimate took each slope between two fixed samples of its segment,
the fourth and the 68th. With fref just before a rising ckv edge, the TDC's
first launcher puts the stop edge out late, by up to most of a period, or on
the following edge (TDC description, Near a ckv edge). The tracking count
is only about 2.5 cycles, so one such reading at a segment end moved the
tracking estimate by up to 30%, and the loop's bandwidth with it. The model
had hidden it, because its TDC pushed out only span conversions and by at
most 30 ps, and the bandwidth came from a preset start, which skips the
estimate.

With the first launcher's lateness measured on transistors in the model TDC
and 64 cold starts a corner (model, Icarus on the model bench's block
measurements at each corner), the estimate of fixed ends gave a tracking
estimate between -29% and +42% and a bandwidth of 1.45 to 2.97 MHz, four
starts of 192 outside 1.4 to 2.6 MHz. The drift case's cold start at slow
was 28.3% off, and its ramp then reached 24.9 ps.

The estimate now takes its ends only where the reading can be trusted. The
acquisition offsets grew from 4 to 22 units, so the phase slips about half a
cycle a sample and each sample's neighbours sit far from its own place on
the ckv cycle. An end must read in the second half of the cycle and lie on
the line through its neighbours within 1/8 cycle, the slope is normalised to
64 samples, and the tracking segment moved to the acquisition offset, with
its nominal count raised by the 5.0% that a tank capacitance moves the
frequency more 53 MHz up. The same runs then gave a tracking estimate within
-3.7% and +4.5% and a bandwidth of 1.86 to 2.13 MHz at every corner, and the
drift case 18.9, 19.3 and 12.2 ps at typical, slow and fast.

Two attempts went wrong on the way. Ends at fixed samples with the larger
offsets still read a launch inside the aperture at 6 of 128 logic bench
starts, which the patch ``bug_kdco_unguarded.diff`` keeps as a case. The
tracking segment at 22 units up, without the correction, read the tracking
LSB 5% large at every start.
