# hilpll

hilpll is a 4.0 GHz integer-N charge-pump PLL in SKY130 that clocks the sampler of a burst ADC. It
multiplies a 125 MHz reference by 32. The oscillator is an ac-coupled current-reuse LC VCO: one
low-threshold PMOS and one NMOS are stacked on the tank, and the PMOS drain drives the NMOS gate
through a MIM capacitor, so the core starts from a 1.0 V rail below the sum of the two thresholds.
Every analog block is a hand-written SPICE subcircuit of kit devices in `cells/`.

```
 REF_CLK ──┬──► ref_retime ──ref_pfd──► pfd ─up/dn─► charge_pump ─► loop_filter ─VCTRL─┐
           │        │ div_rst_q          ▲          (replica amp)    (3rd order)         │
           └─► tspc_div2 ─► clk_logic     │ fb 125 MHz                                    ▼
                                          │                    ldo 1.0 V ─► vco (vco_core + coil, vco_trim)
   fb_count ◄─ tspc_div2 ◄────────────────┴─ tspc_div2 x4 ◄─ cml2cmos ◄─ cml_div2 ◄──┤ 4.0 GHz tank
                                                                                     └─► cml_buf ─► cml2cmos ─► CLK_OUT
   vctrl_low/high ◄─ vctrl_mon ◄─ VCTRL          bias_gen (beta multiplier, bandgap VREF, Icp = VREF/Rx) ─► every block
   div_rst_q ─► release_sync (clocked by the prescaler) ─► first tspc_div2 of the x4
```

## Results

Schematic figures, with junction areas and estimated wire loads, at the corners of the
specification: tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C, resistors and capacitors high) and ff_cold
(1.89 V, -40 C, low). Each figure names the run that made it. Power, standby power, the layout and
the OpenROAD flow are not built yet, and every row that is not met stands in
`signoff/pending` with its figure.

The runs named in the tables are these. Earlier runs and their history are in the design notes (Runs).

- CI11: `.ci/run` on a clean clone of commit 9cfc8db (2026-12-24, 8 cores, nothing beside it), 22.0 min of wall time and 126.9 CPU min.
- B: `python3 -m hilpll.blockbench benches/blocks/NAME.spice CORNER` (2026-12-22).

| Row of the specification | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest covered frequency (GHz) | at most 3.92 | 3.606 | 3.463 | 3.735 | CI11, vco bench |
| Highest covered frequency (GHz) | at least 4.08 | 4.408 | 4.317 | 4.487 | CI11, vco bench |
| Adjacent band overlap (steps) | at least 0.333 | 1.97 | 0.96 | 3.07 | CI11, vco bench |
| VCO phase noise at 1 MHz (dBc/Hz), estimate | at most -102 at ss_hot | | -85.9 | | CI11, pn bench |
| Reference spur (dBc) | at most -42 | -91.6 | -100.0 | -82.8 | CI11, pump bench |
| Static phase error, worst over VCTRL 0.5 to 1.3 V (ps) | within +-40 | +23.9 | +28.3 | -20.8 | CI11, pump bench |
| Static phase error, 20 mismatch seeds (ps) | within +-40 | -28.33 to +33.80 | | | CI11, pump bench |
| Bandwidth, worst over every lock point the band search reaches (MHz) | 1.0 to 2.2 | 2.032 | 1.882 | 2.464 | CI11, model |
| Phase margin, same lock points (degrees) | at least 50 | 58.6 | 58.9 | 56.1 | CI11, model |
| Lock, phase wander over the last 10 cycles (ps) | at most 5 | 0.305 | 0.919 | 0.135 | CI11, settling run |
| Lock, frequency error (ppm) | at most 100 | 0.84 | 0.77 | 0.00 | CI11, settling run |
| Model against the settling run's 100 ps step, from the locked error (% of the step) | at most 20 | 9.13 | 6.88 | 18.91 | CI11, loop bench |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | CI11, logic bench |
| Jitter, 10 kHz to 62.5 MHz (ps rms), estimate from .noise and the ISF | at most 1.5 | 5.34 | 10.09 | 3.90 | CI11, model |
| Supply jitter, 10 mV at 1 MHz (ps), stretch | at most 0.3 | 15.78 | 29.88 | 10.58 | CI11, model |
| Relock after 1 us to 1 ms of standby at 105 C (us) | at most 3 | 8.532 | 9.132 | 4.588 | CI11, model |
| Cold start with band search (us) | at most 60 | 37.616 | 37.616 | 37.616 | CI11, model and logic |
| Power, standby power, flow | | not built | | | pending |

Rows of the project's own configuration:

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| VREF error after power-up from 0 V (%) | at most 3 | 0.50 | 0.55 | 0.15 | CI11, powerup bench |
| Rail error after power-up from 0 V (%) | at most 3 | 0.70 | 0.87 | 0.06 | CI11, powerup bench |
| Tank cycles in a feedback period, fewest and most | 32, 32 | 32, 32 | 32, 32 | 32, 32 | CI11, transistor run |
| Correction sign, every cycle (+1 is right) | at least 1 | 1 | 1 | 1 | CI11, transistor run |
| Whole IP against 4.0 GHz at the preset (%) | within +-0.05 | +0.016 | +0.026 | -0.010 | CI11, transistor run |

Other bench figures:

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Locked band and VCTRL at the grown swing (V) | 14, 0.760 | 10, 0.628 | 19, 0.748 | CI11, vco bench |
| KVCO magnitude at the locked point (MHz/V), frequency falls as VCTRL rises | 83.2 | 49.2 | 101.9 | CI11, vco bench |
| Varactor range (band steps) | 3.36 | 2.41 | 4.65 | CI11, vco bench |
| VCO core current (mA) | 2.04 | 1.70 | 2.33 | CI11, vco bench |
| Icp times R1 (V) | 2.959 | 2.984 | 2.928 | CI11, pump bench |
| PFD reset pulse (ps) | 223 | 291 | 175 | CI11, pump bench |
| Divider latency, tank to the 250 MHz stage (ps) | 617 | 842 | 465 | CI11, transistor run |
| PFD released ahead of the reference edge (ns) | 3.91 | 3.89 | 3.92 | B, retime |
| VCTRL monitor thresholds, rising and falling (V) | 1.398 to 1.413, 0.393 to 0.398 at every corner and crossing | | | B, vctrl_mon |
| CLK_OUT at 4.0 GHz in, duty (%) | 49.2 to 52.6 at every corner and crossing | | | B, divider |

The phase noise misses its limit by 16 dB (run CI11). The pn bench names the LDO's output noise on the VCO
rail as 92 % of it at ss_hot (bias_gen's VREF noise through a 160 kHz filter, at 500 MHz/V of rail
pushing), then the trim diode and Rbias at MN's gate (design notes, VCO). The bandwidth leaves its
window at ff_cold because KVCO reaches 102 MHz/V there. The jitter estimate misses for the same rail
noise, and the relock misses because the rail collapses in standby and overshoots at the wake
(design notes, Loop model).

The settling run now follows the open loop's feedback edges from the release on, locks for 0.8 us,
and only then steps the reference 100 ps. It pulls the step to within 5 ps in 0.94 us (tt), 1.15 us
(ss_hot) and 0.83 us (ff_cold), and the model differs from that response by 9.13, 6.88 and 18.91 %
of the step (run CI11). The same sequence run on the model in place of the transistors reads under
0.4 % (`model_sequence_error_pct`). The ten whole transistor cycles are a count and sign check only,
and no agreement figure is taken from them. Every feedback period holds 32 tank cycles since
`release_sync` releases the first divider stage on a falling prescaler edge, and the first feedback
edge trails REF by 0.98, 1.38 and 0.88 ns at tt, ss_hot and ff_cold (`transistor_release_error_ps`,
run CI11; review cases D1 to D11). The bandwidth is the
worst over every lock point that the band search and acquire reach for 3.92, 4.00 and 4.08 GHz in
both tie directions, and at ff_cold it leaves the window on band 15 at 0.776 V, where KVCO is
108 MHz/V.

The logic steps the band toward the target on this falling VCO, its bench runs on each corner's
tuning table as the VCO bench writes it (`tests/cases/logic_tuning_*.csv`, generated by
`tests/logic/make_tables.py` from runs of the VCO bench on commit 8a1938e), and its clocks are gated
in standby. Four flops and two clock gates stay clocked there, estimated at 24.6 uW from the kit
Liberty (logic bench, run CI3).

![Phase noise by source at ss_hot](doc/plots/phase_noise_sources.png)

![VCO tuning at tt](doc/plots/tuning_curves.png)

![Settling run at tt](doc/plots/lock_transient.png)

The tuning and settling plots come from the clean-clone CI run of commit 8c7c8d0, before the
grown-swing lock point and the wire loads, and were not drawn again.

## Quick start

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command.
Two commands do all the set-up on a fresh machine (they install the Python packages first):

| Command | What it does | Time on one core |
|---|---|---|
| `make lock` | the closed loop at the typical corner (`signoff sim signoff/hilpll.toml loop --corner tt`) | about 13 min on two cores, 23 CPU min (`signoff sim` on 6ac31af's tree) |
| `make test` | the tests of the measurements, readers, bench helpers, model and logic | about two minutes |

`make lock` prints the loop bench's progress into
`build/signoff/hilpll.sim.loop/spec/loop/tt/command.log` and, when the bench ends, a line of its
figures, one line for each of its rows with the figure, the limit and whether it was met, and "Not a
sign-off". The command exits 1 when any row of the bench misses at that corner, pending or not, so
read the rows as well as the exit status.

`signoff run signoff/hilpll.toml` is the sign-off. It runs the `vco`, `pump`, `pn`, `model`,
`powerup` and `loop` benches at every corner, the pump bench over 20 mismatch seeds, and the `logic`
bench once, and holds each figure to the specification's limits and to the project's own rows. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.
`.ci/run` installs what it uses, runs `make test`, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending` and its own wall and CPU time: 23.4 min and 134.4 CPU min on
8 cores (run CI11; 23.4 min and 134.4 CPU min in run CI10), inside the aim of 50 min and 180 CPU min.

Other targets:

| Target | What it runs |
|---|---|
| `make logic` | the logic's Icarus reset test and its cocotb cases around a plant of the loop |
| `make bringup` | the loop closed on behavioural blocks, then the filter, pump and PFD cells swapped in one at a time |
| `make blocks` | every block bench in `benches/blocks/` at tt, ss_hot and ff_cold |
| `make crossings` | the block benches at the crossings (ss at -40 C, ff at 105 C and 1.71 V, passives against transistors) |
| `make lock-full` | the ten transistor cycles, then the whole transistor loop locked for 0.8 us, stepped 100 ps and compared with the model (about 1.5 hours) |
| `make bench-model` | simulated microseconds per CPU second of the loop model and of the whole transistor loop at one corner |
| `make plots` | the datasheet plots from a full-table VCO run and a loop run |

## How the loop is verified

The `loop` bench first asks the VCO bench for the band and VCTRL that give 4.0 GHz at the loop's
5 ps step, with VCTRL driven through the loop filter cell as in the analog top. The whole
transistor loop costs 17 to 20 ms of CPU a 5 ps step with ngspice's Sparse solver (about 400 kit MOS
devices at about 9 us a Newton iteration), so 3 us would take 2.5 to 3 hours a corner. Run CI5 and
the run of 84cbf27 used KLU in this run; it is back on Sparse (design notes, CI time). Two runs therefore stand in its place,
as the specification allows:

- The settling run keeps the PFD, release retimer, charge pump, loop filter, bias and VCTRL monitor as
  transistors. The oscillator and the dividers up to the 250 MHz stage are behavioural, fitted to the
  VCO bench's curve of the locked band at that corner, moved to the frequency the whole IP gives at
  the preset and delayed by the divider's traced latency; the last divide-by-2 is a transistor stage
  that drives the PFD and the counter stage. Its reference follows the open loop's feedback edges
  from the release on; the loop locks for 0.8 us, then the reference steps 100 ps and the run goes
  on for 1.5 us. `phase_wander_ps` and `freq_error_ppm` over its last 10 reference cycles are the
  figures of the lock rows.
- Ten reference cycles of the whole transistor loop, started at the VCO bench's lock point for the
  grown swing, show the divide ratio (tank cycles in each feedback period, `transistor_count_min` and
  `_max`) and the sign of the correction. The tank is timed 100 to 120 ns after its kick, the window
  in which the VCO bench reads its grown swing, and the PFD and dividers are released just after it.
  The pump is enabled 120 ns before that release with the PFD in reset, as the sequencer arms it.
  Each cycle's correction is read from the filter's charge (C1, C2 and C3 with the varactor port,
  times their voltages) just before each reference edge, and each cycle whose error is 3 ps or more
  must move it the way that cuts that error on the measured tuning curve
  (`transistor_correction_sign`, +1 when every cycle does). The same run gives the whole IP's tank
  frequency against 4.0 GHz (`transistor_start_offset_pct`) and traces the divider's latency from a
  tank edge to the 250 MHz stage, and the settling run's curve and divider take both. Count, sign and
  start offset are rows of the project's own configuration.
- The settling run's response to its step, from its locked error, is compared with the loop
  model's (`model_error_pct`, the model agreement row). The ten whole transistor cycles give no
  agreement figure.

Where a deck's operating point fails at a corner off 27 C (the whole IP at ff_cold), the bench solves
it at 27 C first and starts the corner's own operating point from those node levels.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, plus `vco.spice` (coil and core) and `hilpll_analog.spice` (the analog top) |
| `benches/blocks/` | block benches, plain ngspice decks |
| `benches/loop/`, `benches/bringup/` | decks of the loop bench and the behavioural bring-up |
| `hilpll/` | measurements (`measure.py`), ngspice runner, corners, and the sign-off benches in `hilpll/bench/` |
| `model/` | the loop model: its linear part and the edge-by-edge loop |
| `rtl/` | the logic in SystemVerilog (top `hilpll_logic`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, the logic description and plots |
| `tests/` | pytest tests; `tests/logic/` holds the logic's benches, `tests/cases/` inputs written by the project and `tests/faults/` the planted faults |

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the run that covers each.
- `doc/design_notes.md`: every design failure met so far, with its cause and fix.
- `doc/logic.md`: the logic, its registers and sequence, and how it is verified.
