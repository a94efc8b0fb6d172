Phase noise and jitter budget
=============================

The jitter row of the specification is an estimate at the slow corner:
integrated from 10 kHz to 50 MHz, at most 2.5 ps rms. ngspice has no periodic
noise analysis and its devices are silent in a transient, so we cannot
simulate the DCO's phase noise directly. We estimate it instead from two
things that ngspice does give: how much a small charge injected at each node
moves the oscillator's phase (the impulse sensitivity function, ISF), and the
noise of every device at the bias points that it passes through over a cycle
(``.noise`` with the terminals held there). The loop then shapes the DCO's
noise, the TDC's quantization and the reference's noise with the transfer
functions of ``model/gains.py``.

Every jitter figure on this page is an estimate from device noise and the
ISF, not a simulated jitter. The DCO figures come from the schematic and the
loop shaping from the model.

Method
------

**Kicks.** ``ragvane/noise.py`` runs the DCO at fixed codes with its buffer,
the 150 fF clock load and the kit inverters on every bank pin, as the dco
bench does. After a 4 ns lead-in it injects 24 triangular charge kicks of
50 fC (10 ps wide) into each node in turn. 50 fC is about 2% of the tank's
charge at the peak. A short run of the same deck first measures the period,
and the kicks then fall a whole number of cycles apart (at least 1.4 ns)
plus golden-ratio fractions of that period, so they step evenly through the
cycle at any frequency. With a guessed period they would bunch at one phase
wherever the spacing comes near a whole number of cycles. The kick sign
alternates, so that a drift of the oscillator cannot pass for a mean
sensitivity. The kicks are current sources of the testbench, outside the
DCO.

A second run without kicks gives the reference crossings. The phase step of
each kick is the shift of the zero crossings of ``tank_p - tank_n`` between
the two runs, read once the amplitude has recovered (0.9 ns after the kick).
The recovery matters because a kick changes the amplitude as well as the
phase, and the frequency moves with the amplitude until it has recovered.
About a third of the final step of a kick arrives during the recovery. A
fifth-order Fourier series through the 24 points gives the ISF in radians per
coulomb. The kicked nodes are ``tank_p``, the tail node, and the switch node
``a6`` of the PVT bank's top bit. ``tank_n`` follows from ``tank_p`` half a
cycle later, since the DCO is symmetric.

**Device noise.** From the cycles before the first kick we take the terminal
voltages of every noise source at 32 phases of the cycle. A second deck holds
one copy of each device, its terminals driven by DC sources at the bias point,
and reads its drain current through a 1 ohm CCVS. ``.noise`` from 1 kHz to
1 GHz at each bias point gives the thermal density W (at 1 GHz) and the
flicker coefficient K (S = W + K/f) of every device. These decks run with the
default sparse solver, because KLU breaks ``.noise``.

**Phase noise.** A noise current i(t) between nodes a and b moves the phase
at a rate ``(g_a(phi) - g_b(phi)) i(t)``, where g is the ISF of the node. For
white noise of density W(phi), and with c_n the complex Fourier coefficients
of ``m(phi) = (g_a - g_b) sqrt(W)``,

.. math::

   L(f) = \frac{\sum_n |c_n|^2}{2 (2 \pi f)^2}

and for flicker only the mean c_0 of ``(g_a - g_b) sqrt(K)`` folds down to
the carrier, giving a 1/f^3 term ``|c_0|^2 / (2 (2 pi f)^2 f)``. The sources
reach the tank as follows.

.. list-table::
   :header-rows: 1

   * - Source
     - Reaches the tank through
   * - tail device (thermal and flicker)
     - the tail node's ISF
   * - cross-coupled pair
     - NMOS between ``tank_p`` and the tail, PMOS between ``tank_p`` and vdd,
       both sides counted
   * - coil loss
     - the series resistance as a Norton current across the tank,
       ``4kT R_s / ((n w0 L)^2 + R_s^2)`` at harmonic n, and the substrate
       resistors through their 20 fF
   * - PVT pull-ups (off bits 3 to 6)
     - into the switch node, then through the bit's capacitor. Bit 6 uses the
       ``a6`` ISF, the others the ``tank_p`` ISF, which is larger
   * - PVT switches and pull-downs (on bits)
     - a switch is a series resistance with the bit's two capacitors across
       the tank. A pull-down feeds the mid-point, so it reaches both tank
       nodes alike
   * - bias
     - ``.noise`` of vbn with the tail gate and the 1 pF filter on it, times
       the tail's gm over the cycle, through the tail node's ISF. vbn's
       spectrum is taken whole (four points a decade, 1 kHz to 1 GHz),
       because it rolls off above 1 MHz and is no sum of white and 1/f noise

The loop sees the DCO's noise through ``|1 - H|^2`` and the reference's and
the TDC's through ``|H|^2``, with H the closed loop of tracking gear 2 at
nominal K_DCO (2.00 MHz, 1.21 dB).

**TDC.** The lock point sits on a TDC code boundary, so in lock PHE reads half
a step either side of zero and the loop runs a small limit cycle instead of
seeing white quantization noise. ``model/noise.py`` runs the loop in the time
domain (the same PI filter, two cycles of latency, PHE quantized at the
boundary) for 2^17 reference cycles and integrates the output phase's
spectrum from 10 kHz to 50 MHz. The step is 11 ps, the plan's figure at slow,
because the tdc bench gives no figure there yet.

**Reference.** The crystal oscillator is -150 dBc/Hz at 10 kHz, falling as 1/f
onto a -160 dBc/Hz floor, and reaches the output 32 squared (30.1 dB) higher.

Checks of the method
--------------------

The coil's share at the top code at slow, -127.7 dBc/Hz at 1 MHz, agrees with
the hand figure for a sinusoidal ISF (parallel tank resistance 182 ohm,
2.2 pF, 1.03 V differential peak) of -128.4 dBc/Hz. The tail node's mean
sensitivity is a frequency pushing by the tail current. On the core as it
was before the tail capacitor was removed, the ISF gave 10.8 MHz/mA, and two
runs at the top code with 0.2 mA of DC current into the tail node either way
moved the DCO by 12.0 MHz/mA (hand runs at slow, outside signoff). The
``a6`` node's ISF is 0.90 of ``tank_p``'s, so the other pull-ups, taken at
``tank_p``, are overstated by about 1 dB. Without the quantizer, the
time-domain loop gives the DCO's white noise within 15% of the spectral
integration (``tests/test_noise.py``).

Results at slow
---------------

Schematic (DCO) and model (loop), from ``make noise``, which runs
``signoff sim signoff/ragvane.toml noise --corner slow``. It took 16.0 CPU
minutes while other benches shared the machine. The codes are the top PVT
code (127, every bit off, every pull-up loading the tank) and the mid code
(64), with both fine banks at mid code.

.. list-table:: DCO phase noise at 1 MHz, free running (dBc/Hz, estimate)
   :header-rows: 1

   * - Source
     - Top code, 3.382 GHz
     - Mid code, 3.063 GHz
   * - tail, thermal
     - -126.0
     - -127.3
   * - tail, flicker
     - -129.0
     - -128.5
   * - cross-coupled pair
     - -121.3
     - -123.5
   * - coil loss
     - -127.7
     - -127.9
   * - PVT pull-ups
     - -133.4
     - -137.7
   * - PVT switches and pull-downs
     - none on
     - -139.2
   * - bias
     - -106.0
     - -105.5
   * - total
     - -105.8
     - -105.4
   * - total, 1/f^2 part alone
     - -107.1
     - -106.6
   * - 1/f^3 corner
     - 329 kHz
     - 324 kHz

.. list-table:: Jitter from 10 kHz to 50 MHz (ps rms, estimate)
   :header-rows: 1

   * - Source
     - Top code
     - Mid code
   * - tail, thermal
     - 0.044
     - 0.037
   * - tail, flicker
     - 0.030
     - 0.032
   * - cross-coupled pair
     - 0.074
     - 0.058
   * - coil loss
     - 0.036
     - 0.035
   * - PVT pull-ups
     - 0.019
     - 0.011
   * - PVT switches and pull-downs
     - none on
     - 0.010
   * - bias
     - 0.376
     - 0.400
   * - reference
     - 0.043
     - 0.043
   * - TDC, 11 ps step, lock point on a code boundary
     - 0.805
     - 0.805
   * - total
     - 0.895
     - 0.904

The plot ``doc/plots/noise_slow.png`` is made by the same command and shows
the free-running spectrum of each source at both codes.

.. image:: plots/noise_slow.png

The total of 0.90 ps is within the specification's 2.5 ps and the stretch
of 2.0 ps. Two sources each take more than a tenth of the budget (0.25 ps):
the TDC's limit cycle and the bias. Two runs with different kick phases gave
the same sources within 0.3 dB, which is about the accuracy of the ISF fits.

The TDC figure is the limit cycle alone. Treated as white quantization noise
the same step gives 0.784 ps. With the DCO's white noise in the time-domain
loop as well, the two together give 0.75 ps instead of the 0.89 ps that
adding them would, because the noise breaks up the limit cycle. With K_DCO
at 0.8 and 1.2 of nominal (the estimate holds it within 15%) the limit
cycle gives 0.644 and 0.966 ps, and the bias 0.440 and 0.329 ps at the top
code.

Bias noise
~~~~~~~~~~

The bias sets the DCO's noise. vbn carries 25 nV per root hertz at 1 MHz
(7.6 at 10 MHz) with flicker below, and the tail copies it with its gm of
about 30 mS, because the tail mirrors the bias diode some 28 times over. The
1 pF on vbn sees the bias diode's 0.77 kohm and filters only above some
100 MHz, so the noise reaches the tail unfiltered at every offset that
counts. The tail node's mean sensitivity, 5.8e10 rad/C or 9.2 MHz/mA at the
top code, then turns it into frequency noise.

Without the bias the DCO would give 0.099 ps at the top code, close to the
plan's 0.1 ps. A first-order low-pass on the bias noise alone (model, the
same spectra) gives:

.. list-table::
   :header-rows: 1

   * - Pole of the tail gate filter
     - Bias jitter, top code
   * - none (as drawn)
     - 0.376 ps
   * - 1 MHz
     - 0.281 ps
   * - 300 kHz
     - 0.167 ps
   * - 100 kHz
     - 0.080 ps
   * - 30 kHz
     - 0.030 ps

A pole at 300 kHz or lower takes the bias under a tenth of the budget, and
100 kHz leaves it under 0.1 ps, for example about 100 kohm of kit resistor
in series with the tail gate and 16 pF behind it. No current flows into the
gate, so the resistor drops no voltage. The earlier 10 kohm and 1 pF on the
tail gate was removed because the tail's gate-drain capacitance kicked the
gate at every change of amplitude and the swing then relaxed over 15 ns (see
the note on the tail gate filter). A filter at 100 kHz relaxes over 1.6 us,
so the capacitor must be large enough that the kick stays well under the
frequency step that the loop tolerates, or the gate must be held by a
low-impedance node at high frequency. That is a circuit change for the core
and bias, which this page does not make.

Top and mid codes
~~~~~~~~~~~~~~~~~

The PVT bank's pull-ups on the off bits load the tank at the top code by
about a fifth of the coil's loss. Their noise is -133.4 dBc/Hz at 1 MHz
there, 6 dB under the coil, and 0.019 ps after the loop. The tail's 0.26 um
channel gives a flicker corner of 0.49 MHz (top code) and 0.76 MHz (mid
code) for the tail alone, and its upconverted flicker costs 0.030 to
0.032 ps. Both are well under a tenth of the budget, so neither calls for the
tail trim or a longer tail.

oscillator_noise()
------------------

``ragvane.noise.oscillator_noise(codes)`` gives the model bench the DCO's
noise at the corner that it runs at, at PVT code 64 unless told otherwise. It
reads the corner through ``spice.corner()`` and builds its decks with
``spice.deck``. To stay within about 2 CPU minutes a corner it runs the short
period run and then one kicked transient only, with 16 kicks on ``tank_p``
and 16 on the tail node at a 6 ps step, at least 1.1 ns apart and read
0.7 ns after each kick, and it fits the drift of the unkicked oscillator
instead of running a reference. It returns:

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``white_dbc_hz_at_1mhz``
     - L(1 MHz) of the 1/f^2 part, dBc/Hz
   * - ``total_dbc_hz_at_1mhz``
     - L(1 MHz) with the flicker, dBc/Hz
   * - ``flicker_corner_hz``
     - offset where the 1/f^3 part meets the 1/f^2 part
   * - ``by_source``
     - L(1 MHz) of each source, dBc/Hz
   * - ``frequency_hz``, ``swing_v``
     - the DCO at those codes
   * - ``cpu_seconds``
     - CPU time of its ngspice runs
   * - ``estimate``
     - a sentence saying that the figures are estimates from device noise

We ran it by hand at each corner at PVT code 64, two runs at a time on a
shared machine (schematic, corner headers as signoff writes them, outside
signoff):

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency
     - L(1 MHz), 1/f^2 part
     - L(1 MHz), total
     - Bias alone
     - 1/f^3 corner
     - CPU
   * - typical
     - 3.145 GHz
     - -103.3 dBc/Hz
     - -102.1 dBc/Hz
     - -102.2 dBc/Hz
     - 315 kHz
     - 93 s
   * - slow
     - 3.062 GHz
     - -106.6 dBc/Hz
     - -105.4 dBc/Hz
     - -105.5 dBc/Hz
     - 324 kHz
     - 92 s
   * - fast
     - 3.230 GHz
     - -99.9 dBc/Hz
     - -98.7 dBc/Hz
     - -98.8 dBc/Hz
     - 299 kHz
     - 101 s

At slow it agrees with the full run at the same code (-106.6 and
-105.4 dBc/Hz). The bias is worse at typical and fast than at slow, by 3
and 7 dB. Scaled from the slow budget, the bias alone would then cost about
0.6 ps at typical and 0.9 ps at fast. The specification holds the jitter at
slow only, but the bias filter above matters more at the other corners.

What was not run
----------------

* The full run (with a reference run, three kicked nodes and the jitter
  budget) at typical and fast. Only ``oscillator_noise()`` ran there.
* The varactor banks' channel loss and the noise of their kit inverters, the
  buffer's input bias resistors, and the off switches are not in the budget.
  The buffer's bias resistors (about 22 kohm to AC ground a side, against a
  parallel tank resistance of 182 ohm) would add under 1% to the coil's
  share. The others were not estimated.
* The low-frequency path of the PVT switch nodes: a pull-up's noise moves its
  node and so the junction capacitance. At the top code bits 0 to 2 float,
  and their slow creep (about 30 fs/ns in the reference run) is removed as
  drift, not counted as noise.
* Gate-induced noise. Only each device's drain current noise is read at the
  bias points.
* Other TDC alignments than the lock point on a boundary, and the tracking
  modulator.
