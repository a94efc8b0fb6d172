Clock path
==========

The clock path turns the tank voltage into ckv and measures the reference
against it in whole cycles. The buffer converts the tank's differential sine
into a full-swing CMOS clock. A 5-bit synchronous counter counts its rising
edges, and the retimer samples fref on both ckv edges, takes a count sample
for each, and gives the logic its clock ckr. The fraction of a cycle comes
from the TDC, which is described on its own.

All three blocks are transistor-level SPICE in ``spice/`` on the sg13_lv
devices, with kit resistors and capacitors, junction areas on every MOSFET
and estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - buffer
     - ``tank_p tank_n ckv vdd vss``
     - ckv rises 135 ps (ff) to 235 ps (ss) after tank_p crosses tank_n upwards
   * - tspc_dff
     - ``d ck q qb vdd vss``
     - rising edge, q = d (static), qb = not d (dynamic)
   * - counter
     - ``ckv q0 q1 q2 q3 q4 vdd vss``
     - free-running modulo 32, no reset, q0 is the LSB
   * - retimer
     - ``fref ckv q0 q1 q2 q3 q4 ckr r0 r1 r2 r3 r4 f0 f1 f2 f3 f4 vdd vss``
     - r and f are static, ckr is static

.. list-table:: MOSFET count
   :header-rows: 1

   * - buffer
     - counter (with its five tspc_dff)
     - retimer
   * - 14
     - 111
     - 200

Buffer
------

The tank sits at 0.5 to 0.7 V of common mode, which is too low for an NMOS
pair with a tail under it. We therefore couple each side through 54 fF of
cap_cmim into the gates of a CML pair biased at 0.75 vdd by a divider. The
pair (6 um each) is switched fully by the tank's 0.4 to 0.55 V per side, and
its rppd loads of 900 ohm swing about 0.7 V at the 1 mA tail. The tail mirrors
a diode-connected reference fed by an rppd resistor, so the CML swing is set
by a ratio of two rppd values and holds over the resistor corners.

Each CML output is coupled again (96 fF) into an inverter held at its own
trip point by a 40 kohm rhigh feedback resistor. Because the CML outputs are
symmetric and the inverter is biased exactly at its threshold, its output
crosses at 50% on every corner. Three inverters with a fanout near 2.5 and a
PMOS-to-NMOS ratio of 2.5 then drive ckv. The inverter on the other CML
side has no load and only keeps the two CML outputs alike.

The buffer has no DC path to the tank. It loads each side with about 11 fF
and 40 uS (about 25 kohm) at 3.15 GHz, from the large-signal fundamental of
the tank current in a separate hand bench at tt, ss and ff (schematic).

The ckv load in every bench is clk_out (50 fF), the TDC stop line (20 fF),
the counter and the retimer, about 200 fF in all. Note that the counter's
flip-flops carry 10 um of clocked gate each.

Counter
-------

Every bit is a tspc_dff on ckv, so the five bits change together. The
flip-flop uses the true single-phase stages in the usual way, with one
change: the clocked NMOS of the precharge stage sits next to y, so the node
under it is already discharged when ck rises (see the note on the TSPC stage
order).

Each flip-flop is given the complement of its next state. The count then
comes straight off the dynamic qb node two stages after the edge, and the
static q pin is the complement that the next-state logic uses. Bit 0 feeds
its own qb back as d. For bits 1 to 4 the next state is

    d = q0 ? e : not q,   e = q xnor (q1 and ... and q(i-1))

Bits 1 to 4 change only on the edges where q0 falls, so e has two cycles to
settle and only q0 and its complement are on the one-cycle path, through one
pass pair per bit.

The count ports are dynamic nodes. They are held by the counter during the
ckv high phase and float during the low phase, where clock coupling moves
them up to 0.2 V beyond the rails. The retimer only samples them on falling
edges, with gate inputs.

Retimer
-------

Every flip-flop in the retimer is the same rising-edge TSPC design at about
half the size of tspc_dff. The falling-edge ones run on ckvb, a local
inverter of ckv, which moves their sampling instant a gate delay after the
falling edge.

.. list-table::
   :header-rows: 1

   * - Stage
     - Clock
     - Input
     - Role
   * - p0 to p4
     - ckvb
     - q0 to q4
     - the count on every falling edge, with static copies
   * - a1, a2, a3
     - ckv
     - fref, a1, a2
     - path A, three stages, ckr = a3
   * - b1, b2
     - ckvb
     - fref, b1
     - path B, two stages
   * - r latches
     - a1 and not a2
     - p
     - r
   * - f latches
     - b1 and not b2 and ckv high
     - p
     - f

The only count samples are taken by p, on falling edges, half a cycle from
the counter's transitions. Each latch window is set by two flip-flops one
cycle apart, so the r or f that it takes always belongs to the same decision
that the next stage sees, even when the first flip-flop resolves late. The r
window ends as a2 rises, half a cycle before p moves. The f window would
span p's next sample, so ckv cuts it at the falling edge, at least two gate
delays before p moves.

Timing
~~~~~~

As an example, take fref rising 94 ps after the rising edge t_k (0.3 of a
cycle at 3.2 GHz), with C_k the count after t_k.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - t_k + 94 ps
     - fref rises at the retimer
   * - t_k + T/2
     - b1 takes fref, p takes C_k
   * - t_k+1
     - a1 takes fref, the counter moves to C_k+1
   * - t_k+1 to t_k+1 + T/2
     - f window, f = C_k
   * - t_k+1 + T/2
     - p takes C_k+1, which the open r window passes to r
   * - t_k+2
     - a2 rises and closes the r window, r = C_k+1
   * - t_k+3 + 60 ps
     - ckr rises (a3)
   * - fref fall + 2 to 3 cycles
     - ckr falls, the logic captures r and f

ckr therefore rises two whole cycles and a fixed delay (43 ps at ff, 58 ps
at tt, 85 ps at ss) after the edge that path A resolved on. When fref lands
within a flip-flop's aperture of t_k+1, path A resolves on t_k+2 instead, and
ckr and r move together by one cycle. Path B behaves the same way about the
falling edge. Both r and f are settled a cycle before ckr rises and hold
until the next fref edge.

The logic uses f when fref is within a quarter cycle of a rising edge, which
is at least 78 ps from the falling edge where path B decides. In the bench
the flip-flops' apertures stay within 30 ps of the edges.

Measurement
-----------

``ragvane.clockpath.measure()`` is called by the loop bench once per corner,
and on its own by the clockpath bench of the crossings configuration.
It builds its decks with ``ragvane.spice.deck`` on the corner header and the
signoff netlist and runs two transients. A 10 ns probe finds when ckv
starts to run steadily (every period within 10% of the tank's), the phase
and duty of ckv, and the delay of the fref buffer. The buffer can take
4 ns to start when cold (see the note "ckv starts late at slow_cold"), so
every window and the first fref slot move back by that start less 0.5 ns.
The main run places 14 fref edges at the retimer: eight spread across a ckv period, and 5 ps before, on
and 5 ps after a rising and a falling edge. To keep the run short, fref has
a 2.5 ns period in this bench. The tank is a differential sine of 0.95 V
peak at 0.6 V common mode and 3.2 GHz, fref a 50 ps pulse behind
sg13g2_buf_1, and r, f and ckr each drive an sg13g2_inv_1.

The decks set ``.option rshunt=1e9``, because many TSPC nodes have no DC
path at time zero. Any deck with the counter or retimer needs it too.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ckv_start_ns
     - first rising ckv edge of the probe run after which every period is steady
   * - buffer_duty
     - mean ckv high time over period, at vdd/2
   * - buffer_mw
     - buffer supply power with the whole clock load
   * - ckv_rise_ps
     - ckv 20 to 80% rise time
   * - counter_settle_ps
     - latest time after a rising edge that any bit is still short of 90% of its final swing, glitches included
   * - counter_margin_ps
     - half a period minus counter_settle_ps
   * - counter_errors
     - falling-edge count samples that are not the previous one plus 1
   * - retimer_errors
     - fref positions where r or f differs from the count that the retimer's edges define, or changes between ckr rising and the next fref
   * - ckr_runts
     - ckr pulses missing, extra, partial at 30% or 70% of vdd, or narrower than half the fref pulse
   * - ckr_delay_ps
     - ckr rise after path A's edge, less two cycles
   * - clockpath_cpu_s
     - ngspice CPU time for both runs

Results
-------

From hand runs of ``ragvane.clockpath.measure()`` at 3.2 GHz on the kit's
corner libraries (schematic). The last two rows move the tank to its
extremes.

.. list-table::
   :header-rows: 1

   * - Run
     - Duty
     - Buffer mW
     - ckv rise ps
     - Counter settle ps
     - Margin ps
     - Count errors
     - Retimer errors
     - ckr runts
     - ckr delay ps
     - CPU s
   * - typical
     - 0.504
     - 3.27
     - 31
     - 92
     - 64
     - 0
     - 0 of 14
     - 0
     - 58
     - 83
   * - slow
     - 0.507
     - 2.55
     - 44
     - 125
     - 31
     - 0
     - 0 of 14
     - 0
     - 85
     - 77
   * - fast
     - 0.508
     - 4.01
     - 23
     - 70
     - 86
     - 0
     - 0 of 14
     - 0
     - 43
     - 89
   * - slow, tank 0.8 V at 0.5 V
     - 0.520
     - 2.51
     - 44
     - 124
     - 32
     - 0
     - 0 of 14
     - 0
     - 86
     - 84
   * - fast, tank 1.1 V at 0.7 V
     - 0.508
     - 4.02
     - 23
     - 70
     - 86
     - 0
     - 0 of 14
     - 0
     - 43
     - 97

At slow and 3.1 GHz the counter margin is 36 ps and the retimer has no
errors. The counter meets the 150 ps settling limit at slow with 25 ps to
spare. The buffer is within its 3.5 mW at typical.

The clockpath bench at the three corners, after the probe was lengthened,
gives the figures above within 0.01 of duty, 1 ps and 0.01 mW, and the
crossings description gives its figures at the four crossings, where the
clock path works at each. Not yet run: the clock path inside the signoff
loop bench, and any mismatch.
