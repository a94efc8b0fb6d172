Loop gains
==========

The tracking loop is a type-II digital loop: a PI filter on the phase error
PHE, a DCO that integrates frequency into phase, and two reference cycles
between a phase sample and the bank code that answers it. We size the gains
on the closed-loop -3 dB point with that latency in the model, because sizing
them on the open-loop crossover gives a loop that is too wide once the delay
is there. Every figure on this page comes from ``model/gains.py`` (model) and
can be reproduced with ``build/venv/bin/python model/gains.py``.

Loop model
----------

PHE is in cycles and the filter output u is in bank LSB. With K_DCO in Hz per
LSB and the reference at f_ref = 100 MHz, the DCO adds ``K_DCO * u / f_ref``
cycles of phase per reference cycle. The bank code answering the sample at
edge n is applied from edge n + 2, so it changes the phase seen at edge
n + 3. The filter is

.. math::

   D(z) = \alpha + \frac{\rho}{1 - z^{-1}}

and the open and closed loops are

.. math::

   L(z) = \frac{K_{DCO}}{f_{ref}}\, D(z)\, \frac{z^{-3}}{1 - z^{-1}},
   \qquad H(z) = \frac{L(z)}{1 + L(z)}

One of the three delays is the DCO's own integration over a cycle, and the
other two are the logic's latency. The -3 dB point is taken at exactly half
power.

Sizing rule
-----------

Without rho the loop is type I and crosses unity gain near
``f_c = alpha * K_DCO / (2 pi)``. We put the PI zero at a fifth of that
crossover, which fixes rho for a given alpha:

.. math::

   \rho = \frac{\alpha^2 K_{DCO}}{5 f_{ref}}

alpha is then found by bisection so that the closed-loop -3 dB point lands on
the target.

Worked numbers for the final gear at K_DCO = 60 kHz per LSB:

* alpha = 135.9, so ``alpha * K_DCO / f_ref`` = 0.0815 rad per cycle and
  f_c = 1.30 MHz.
* rho = 135.9^2 * 60 kHz / (5 * 100 MHz) = 2.216, which puts the zero at
  ``rho / alpha * f_ref / (2 pi)`` = 0.26 MHz.
* The closed loop reaches -3 dB at 2.00 MHz with 1.21 dB of peaking. The
  same gains without latency would give 1.63 MHz, so the two cycles widen the
  loop by 23%.

The specification asks for 2 MHz within 30% and peaking under 2 dB. Across
K_DCO within 20% of nominal the final gear gives:

==============  ===============  ============
K_DCO/nominal   -3 dB point      Peaking
==============  ===============  ============
0.8             1.563 MHz        1.42 dB
1.0             2.000 MHz        1.21 dB
1.2             2.499 MHz        1.07 dB
==============  ===============  ============

Gears
-----

The same rule sizes the two faster gears. The acquisition gear works in
acquisition units of 2 MHz, the 128-unit bank's nominal step. Tracking gear 1
is wider than the final gear so that a preset start pulls in within the 35
cycles of the transistor run.
With gear 1 at 4 MHz the Icarus bench locked a preset start at FCW 32 within
one TDC step only from cycle 61, and at 5 MHz from cycle 27.

.. list-table::
   :header-rows: 1

   * - Gear
     - K_DCO
     - Target
     - alpha
     - rho
     - RTL constants (/16, /256)
     - -3 dB point at 0.8, 1.0, 1.2
     - Peaking at 0.8, 1.0, 1.2
   * - acquisition
     - 2 MHz
     - 3 MHz
     - 5.46
     - 0.119
     - 87, 31
     - 2.27, 2.99, 3.87 MHz
     - 1.52, 1.31, 1.17 dB
   * - tracking gear 1
     - 60 kHz
     - 5 MHz
     - 251.7
     - 7.600
     - 4026, 1946
     - 3.61, 5.00, 6.61 MHz
     - 1.62, 1.44, 1.34 dB
   * - tracking gear 2
     - 60 kHz
     - 2 MHz
     - 135.9
     - 2.216
     - 2174, 567
     - 1.56, 2.00, 2.50 MHz
     - 1.42, 1.21, 1.07 dB

The acquisition bank has no modulator, so its output is rounded to whole
units and these small-signal figures hold only while PHE is large against a
unit's worth (about 1/5 cycle). A preset start does not integrate in its
short acquisition (see the logic description), so there the gear is
proportional only.

Fixed point
-----------

The RTL holds alpha in sixteenths of an LSB per cycle and rho in 256ths, as
16-bit signed constants. The alpha and rho columns above are the exact values,
and the response columns use the rounded constants. Rounding moves the
tracking gears' alpha and rho by less than 0.05%. The acquisition gear's
constants are small, so rounding moves its alpha by 0.4% and its rho by 1.6%.
PHE has 8 fractional bits (1/256 cycle, 1.2 ps at 3.1 GHz), so the
proportional term comes out with 12 fractional bits of an LSB and the
integrator steps with 16, and both are kept in full. The tracking word keeps 5 fractional bits, which
the first-order modulator turns into the extra unit, so the tracking bank
resolves 60/32 = 1.9 kHz on average. ``tests/test_gains.py`` checks that the
constants in ``rtl/loop_filter.sv`` match what the script computes.
