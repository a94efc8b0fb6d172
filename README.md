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
56-stage single-edge TDC and the acquisition bank of 128 units of about 2.4 MHz with its well tied. The TDC, phase and model
figures come from the CI check run of this landing (`.ci/run` on a clean clone, empty HOME, 8 cores), with the
TDC's keeper latch. The whole list of what is still open is `signoff/pending`.

| Figure | Typical | Slow | Fast | Limit | Run |
| --- | --- | --- | --- | --- | --- |
| TDC widest code and range | 10.93 ps over 579 ps | 15.24 ps over 799 ps | 8.18 ps over 422 ps | under 20 ps over more than 330 ps | tdc bench, schematic (CI check run) |
| TDC history, power | 0.0 ps, 0.997 mW | 1.0 ps, 0.832 mW | 0.0 ps, 1.156 mW | under 1 mW at typical | tdc bench, as above |
| Static phase error before trim, nominal devices (FCW 31, FCW 32) | -4.9 ps, 1.5 ps | -32.5 ps, -23.2 ps (open) | 6.1 ps, 1.8 ps | -30 to 30 ps | phase bench, clock path on transistors with TDC snapshots from its measured thresholds (CI check run) |
| Positions where count and fraction join a cycle off | 0 | 0 | 0 | 0 | phase bench, as above |
| Bandwidth, peaking in tracking, worst of 64 cold starts | 1.86 MHz, 0.74 dB | 2.13 MHz, 0.71 dB | 1.92 MHz, 0.75 dB | 1.4 to 2.6 MHz, under 2 dB | model bench, cold starts at 32 phases and FCW 31 and 32, model with parameters from the schematic and the first launcher's lateness near a ckv edge (CI check run) |
| Tracking K_DCO estimate, largest error | 2.2% | 4.5% | 2.2% | 10% (own row) | model bench, as above |
| Cold lock, relock after 10 us | 5.32 us, 1.04 us | 6.37 us, 1.56 us (open) | 5.47 us, 1.09 us | 8 us, 1.5 us | model bench, as above |
| Drift ramp in lock: largest phase error, restarts | 18.9 ps, 0 | 19.3 ps, 0 | 12.2 ps, 0 | 20 ps, 0 (own rows) | model bench, as above |
| Integrated jitter in the model, 10 kHz to 50 MHz | 1.05 ps rms | 1.13 ps rms | 1.17 ps rms | 2.5 ps rms at slow | model bench, estimate from the device noise measured at the corner, as above |

The DCO figures are unchanged from the previous landing (doc/dco.rst). In this landing's CI check run the loop
bench gave no figure at any corner, because its settling run passed its 40-minute time-out at typical, slow and
fast, with the model bench's launch measurement and 64 cold starts a corner now loading the machine beside it. In
the previous landing's CI check run it finished at typical and slow: wander 4.16 and 3.78 ps over the last ten
cycles from starts 91.5 and 128.2 ps from lock, no count error in the transistor runs, 11.45 mW at typical,
settled 0.60 and 0.49 TDC steps from the lock point, and the model's agreement 20.5% and 44.9% against 20%. The
loop rows stay open (note on the settling run over its time-out). The flow and the layout are not built yet.

## Using it

Two commands do all the set-up on a fresh machine (a Python environment in `build/venv`, the logic compiled to
`build/rtl`):

| Command | What it runs |
| --- | --- |
| `make loop` | The main job: the closed loop at the typical corner (`signoff sim signoff/ragvane.toml loop --corner typical`). It exits 0 only when every loop row is met there, and the model's agreement (20.5% in the previous landing's CI check run) still misses. It took about 95 CPU minutes at typical in that run, where it ran about 55 minutes of wall time beside the other benches. In this landing's CI check run its settling run passed its 40-minute time-out |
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
| `benches/` | signoff command benches (`dco`, `tdc`, `loop`, `phase`, `model`, `logic`, and `clockpath` for the crossings), the crossings configuration `crossings.toml` run by hand, and the phase bench's decode harness |
| `ragvane/` | Deck assembly, waveform measurement, DCO tuning, block measurements for the model, model runs, noise and the CPU table |
| `tests/` | pytest tests of the measurement code, the Icarus logic testbench and its cases, test inputs in `tests/cases/` |
| `doc/` | Block descriptions, logic, model, noise budget, loop gains, design review table, notes on design failures, plots |
| `signoff/` | Configuration, locked limits and the list of open items |
