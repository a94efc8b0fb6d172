CI cost
=======

CI runs ``make test`` on a clean clone: the pytest tests, the logic testbench
in Icarus, and ``signoff run signoff/ragvane.toml``, which runs every bench
that a row reads at every corner and sample, several runs at a time. The
table below is from the CI check run on commit ``d5be9db`` on an 8-core
machine with an empty home folder. It took 50 minutes of wall time in all,
of which signoff took 2935 s, against a budget of 45 minutes. The CPU
minutes are those that each bench prints as ``cpu_minutes`` (user and system
time of its ngspice runs and its own Python), as CI's table gives them. The
machine ran more ngspice runs than it has cores for most of the hour, so
these figures sit above those of a bench run alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Typical
     - Slow
     - Fast
     - Notes
   * - dco
     - 9.7
     - 9.4
     - 10.0
     - 128 acquisition units; 2.8 CPU minutes with 32 units
   * - tdc
     - 6.4
     - not printed
     - 5.8
     - stops at slow (see the TDC description)
   * - phase, nominal
     - 2.8
     - 2.5
     - 3.7
     -
   * - phase, 10 mismatch samples
     - 2.8 to 3.2 each, 30.2 in all
     -
     -
     - row static_phase
   * - model
     - 25.8
     - 27.6
     - 25.3
     - TDC line and thresholds 7.2, 9.8 and 6.5, the DCO's measurements 4.1, 3.9 and 4.3
   * - loop
     - 56.6
     - 57.2
     - 63.0
     - settling run 18.5, 17.5 and 24.0, transistor run 18.4, 17.6 and 18.9
   * - logic
     - 0.5
     -
     -
     - no corners

The total is 336.5 CPU minutes, with the tdc bench's slow run not counted.
No fault is planted and no bank is drawn yet, so no fault rerun, DRC, LVS or
extraction is in the table. The 128-unit acquisition bank raised the dco,
model and loop benches from about 180 CPU minutes in all with 32 units, and
CI's time is over its budget (open item ci_time).

The longest single ngspice run was the loop bench's settling run at fast,
30.4 minutes of wall time. The transistor runs took 23.8 to 24.4 minutes of
wall time. Both stay under the 40 minutes that one run may take in CI.
