# Ragvane

Ragvane is an all-digital PLL for the general clock generator of a system on chip, on IHP SG13G2 1.2 V CMOS. It
multiplies a 100 MHz reference by a frequency command word (FCW) of 31 or 32 and delivers a 3.1 or 3.2 GHz CMOS
clock from an LC digitally controlled oscillator (DCO). Phase is measured in oscillator cycles: a 5-bit counter
gives the whole cycles and a 56-stage vernier TDC on single edges the fraction, so the loop cannot settle on a wrong
multiple. The TDC also measures the oscillator period in its own steps every 16 reference cycles. The
loop tunes the DCO in three modes, each on its own capacitor bank (PVT, acquisition, tracking), and shifts the
filter's gears at each change with the phase carried over, so that relock after clock gating is fast.

The analog blocks are hand-written SPICE subcircuits on the kit's devices. The loop logic is synthesisable
SystemVerilog, clocked by the reference retimed to the oscillator (ckr), and runs inside ngspice through d_cosim
with Icarus Verilog.

```
 fref ──┬──────────────► retimer (both ckv edges) ──► ckr, count samples r, f ─┐
        │                   ▲                                                 ▼
        └──► TDC (start)    │ ckv            ┌──────── logic (SystemVerilog, clk = ckr) ────────┐
             TDC (stop) ◄───┤                │ TDC decode and normalisation, phase detector,    │
             tdc_q[55:0] ───┼──────────────► │ PI filter with gears, PVT search,                │
             counter ◄──────┤  cnt[4:0]      │ mode sequencer, bank encoders and dither         │
                            │                └──────┬────────────┬────────────┬─────────────────┘
        buffer (CML→CMOS) ◄─┴── ckv                 │ pvt[6:0]   │ acq[127:0] │ trk[63:0], trk_d
              ▲                                     ▼ kit inverters (bank drivers)
              └──────── tank_p/tank_n ◄── DCO core + coil (pi model) + PVT, acquisition, tracking banks
```

## Results

Every figure below is from the schematic (no block is drawn yet) or from the model, as its run says, with the
acquisition bank of 128 units of about 2.4 MHz and its well tied to the supply. The whole list of what is still
open, with the reasons, is `signoff/pending`, which CI prints. The CI check run is the run of CI that
`doc/cost.rst` describes, with its CPU table. It ended in SIGNOFF FAIL, because the loop bench at slow stopped at
its start probe and the drift ramp at slow missed; the transistor decks' shunt, the probe's time-out and the drift
row's open item came after it. At slow the settling run had ended before the bench stopped, and its figures were
read from its waveforms by hand with the bench's own measurement.

| Figure | Typical | Slow | Fast | Limit | Run |
| --- | --- | --- | --- | --- | --- |
| DCO lowest frequency, every bank large | 2.744 GHz | 2.682 GHz | 2.787 GHz | at most 3.08 GHz | dco bench, schematic (CI check run) |
| DCO highest frequency, every bank small | 3.603 GHz | 3.583 GHz | 3.628 GHz | at least 3.22 GHz | dco bench, schematic |
| Least overlap of adjacent PVT codes | 245.5 MHz | 237.8 MHz | 265.6 MHz | at least 0 | dco bench, schematic (small-signal fit at every code) |
| Tank swing, differential peak | 0.89 to 1.10 V | 0.79 to 1.03 V | 0.86 to 1.05 V | 0.8 to 1.1 V (open at slow) | dco bench, schematic |
| DCO supply pushing | -124 MHz/V | -158 MHz/V | -109 MHz/V | | dco bench, schematic |
| TDC widest code and range | 19.1 ps over 644 ps | fails: the stop line loses the ckv edge | 9.0 ps over 400 ps | under 20 ps over more than 330 ps | tdc bench, schematic |
| Loop bench, settling run (35 cycles): wander over the last 10 cycles, start error | 2.17 ps, 73.7 ps | 16.4 ps, 103.9 ps (read by hand, see below) | 3.02 ps, 66.2 ps | 20 ps, at least 50 ps | loop bench, oscillator and counter behavioural, the rest schematic (CI check run) |
| Loop bench, settled PHE from the lock point, settled position | 0.53 steps, -2.7 ps | 1.52 steps, -33.2 ps | 0.63 steps, 5.3 ps | 1 step (own row, open) | loop bench, as above |
| Loop bench, transistor run: count errors, analog power | 0, 15.2 mW | 0, 13.1 mW (loop bench run by hand after the shunt change) | 0, 16.9 mW | 0, 30 mW at typical | loop bench, schematic (CI check run) |
| Model against the settling run (agreement_pct) | 44.8% | 99.4% (as above) | 30.7% | 20% (open) | loop bench with the model (CI check run) |
| Bandwidth, peaking in tracking | 1.82 MHz, 0.63 dB | 1.98 MHz, 0.50 dB | 2.09 MHz, 0.96 dB | 1.4 to 2.6 MHz, under 2 dB | model bench, model with parameters from the schematic (CI check run; at slow the first 22 TDC stages are carried) |
| Cold lock, relock after 10 us | 4.68 us, 1.06 us | 6.05 us, 0.90 us | 6.03 us, 0.99 us | 8 us, 1.5 us | model bench, model, as above |
| Drift ramp in lock: largest phase error, restarts | 17.8 ps, 0 | 22.5 ps (open), 0 | 10.4 ps, 0 | 20 ps, 0 (own rows) | model bench, model, as above |
| Integrated jitter in the model, 10 kHz to 50 MHz | 1.08 ps rms | 1.35 ps rms | 2.23 ps rms | 2.5 ps rms at slow | model bench, estimate from the device noise measured at the corner, as above |
| Static phase error before trim, nominal devices | 21.5 ps | 16.1 ps | 16.4 ps | -30 to 30 ps | phase bench, schematic (CI check run) |
| Static phase error under mismatch, mean and sigma of 10 samples | 18.3 ps, 7.0 ps (mean plus 3 sigma 39.4 ps) | | | within -30 to 30 ps (open) | phase bench, schematic (CI check run) |
| Positions where count and fraction join a cycle off | 0 of 23 (and 0 in every sample) | 0 of 23 | 0 of 23 | 0 | phase bench, schematic, RTL decoder in Icarus |
| Logic bench: failures, cases, bad target flagged, unknown outputs after reset | 0, 42, 1, 0 | | | 0, at least 8, 1, 0 | logic bench, RTL with real-number models (CI check run) |
| Integrated jitter, 10 kHz to 50 MHz | | 0.90 ps rms | | 2.5 ps rms at slow | `make noise`, estimate from device noise (DCO schematic with the 32-unit bank and the well floating, loop from the model, TDC at 11 ps steps; not run again) |

The loop bench runs two decks at every corner, because the whole transistor loop takes over the 30 minutes that a
corner may take. `doc/loop.rst` describes them. The flow and the layout are not built yet, and the
TDC still reads wrong at slow after four recorded attempts (`doc/tdc.rst`). Its replacement, a vernier on single
edges with the logic, model and phase bench for it, is built but not in the design yet, because its benches do not
fit CI's time (open item tdc_single_edge). At slow the model bench carries the
first 22 stages of the line, which convert, and holds the rest stuck (`doc/model.rst`).

The DCO, TDC and clock path benches have also been run once by hand at four crossings of the corners' ranges, with
their own configuration `benches/crossings.toml`, which CI does not run. The frequency rows hold at all four and
the clock path works at each. The tank swing falls below 0.8 V when cold on wcs resistors, the TDC stops at both
slow crossings, and at the fast crossings it gives negative codes or a short range. The crossings description has
the table, and `signoff/pending` lists each miss.

## Using it

Two commands do all the set-up on a fresh machine (a Python environment in `build/venv`, the logic compiled to
`build/rtl`):

| Command | What it runs |
| --- | --- |
| `make loop` | The main job: the closed loop at the typical corner (`signoff sim signoff/ragvane.toml loop --corner typical`). It exits 0 only when every loop row is met there, which waits for the open row model_agreement |
| `make test` | The tests: measurement unit tests (pytest), the logic testbench in Icarus, then `signoff run signoff/ragvane.toml` whole, each bench run's CPU minutes and the list of open items |
| `make dco`, `make tdc` | One bench at the typical corner |
| `make phase` | The phase bench at the typical corner with nominal devices |
| `make loop-full` | The whole transistor loop in one run at typical, which no row reads |
| `make noise` | The noise budget at the slow corner, and the plot `doc/plots/noise_slow.png` |
| `make rtl-test` | The logic testbench cases in Icarus alone |

The project needs these tools on the machine: ngspice 45 with the XSPICE d_cosim model and Icarus Verilog's
`ivlng` library, Icarus Verilog 13, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.11 with `venv` (the Python packages
are in `requirements.txt`), and `signoff`.

`signoff` is the sign-off command of this project (see `signoff help`). It runs the benches named in
`signoff/ragvane.toml` at the typical, slow and fast corners and holds every figure to the specification's limits,
which the project keeps in `signoff/ragvane.limits.toml`, a copy of the locked limits. Its last line is the verdict.
Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items,
`signoff/pending`, which `make test` prints.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `spice/` | One block a file: coil, bias, dco_core, bank_pvt, bank_acq, bank_trk, buffer, tspc_dff, counter, retimer, tdc, and `dco.spice`, the level above the oscillator's leaf blocks |
| `rtl/` | Loop logic, register block and the d_cosim wrapper |
| `model/` | Real-number SystemVerilog models of the oscillator, counter, retimer and TDC, loop gain sizing, and the noise budget script |
| `benches/` | signoff command benches (`dco`, `tdc`, `loop`, `phase`, `model`, `logic`, and `clockpath` for the crossings) and the phase bench's decode harness |
| `ragvane/` | Deck assembly, waveform measurement, DCO tuning, block measurements for the model, model runs, noise and the CPU table |
| `tests/` | pytest tests of the measurement code, the Icarus logic testbench and its cases, test inputs in `tests/cases/` |
| `doc/` | Block descriptions, logic, model, noise budget, loop gains, design review table, notes on design failures, plots |
| `signoff/` | Configuration, locked limits, the crossings configuration run by hand, and the list of open items |
