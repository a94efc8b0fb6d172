CI cost
=======

CI runs ``make test`` on a clean clone: the pytest tests, the logic testbench
in Icarus, and ``signoff run signoff/ragvane.toml``, which runs every bench
that a row reads at every corner and sample, several runs at a time. The
table below is from the CI check run on commit ``acea848`` on an 8-core
machine with an empty home folder. It took 28 minutes of wall time in all,
of which signoff took 1683 s. The CPU minutes are those that each bench
prints as ``cpu_minutes`` (user and system time of its ngspice runs and its
own Python), as CI's table gives them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Typical
     - Slow
     - Fast
     - Notes
   * - dco
     - 2.8
     - 2.7
     - 2.9
     -
   * - tdc
     - 3.6
     - not printed
     - 3.3
     - stops at slow (see the TDC description), after about 1.5 CPU minutes
   * - phase, nominal
     - 1.8
     - 1.2
     - 2.4
     -
   * - phase, 10 mismatch samples
     - 1.6 to 1.9 each, 17.7 in all
     -
     -
     - row static_phase
   * - model
     - 12.3
     - 14.0
     - 12.1
     - TDC line and thresholds 4.6, 7.0 and 4.2
   * - loop
     - 32.3
     - 34.2
     - 36.3
     - settling run and transistor run side by side
   * - logic
     - 0.3
     -
     -
     - no corners

The total is 180.2 CPU minutes, with the tdc bench's slow run not counted.
No fault is planted and no bank is drawn yet, so no fault rerun, DRC, LVS or
extraction is in the table.

The longest single ngspice run was the loop bench's settling run at fast,
19.3 minutes of wall time (15.9 CPU minutes, 33.6 ms a step). The
transistor runs took 13.0 to 14.1 minutes of wall time at 39 to 45 ms a
step. Both stay well under the 40 minutes that one run may take in CI.
