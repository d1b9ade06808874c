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
```

## Results

Schematic figures, with junction areas, at the corners of the specification: tt (1.8 V, 27 C),
ss_hot (1.71 V, 105 C, resistors and capacitors high) and ff_cold (1.89 V, -40 C, low). Each figure
names the run that made it. The model, the logic, layout, power and the standby path are not built
yet, so their rows are open in `signoff/pending`.

The runs are these, all on the schematic with junction areas:

- CI: `.ci/run` on a clean clone of commit 8c7c8d0 (2026-12-22, 8 cores), so `signoff run
  signoff/hilpll.toml -j 8` with the vco, pump and loop benches at the three corners and the pump
  bench over 20 mismatch seeds. It exited 0 with SIGNOFF OPEN: every built row was met, and every
  row that failed stands in `signoff/pending`. It took 55.1 min of wall time and 268.8 min of CPU
  time. Every figure below equals the one of the earlier clean-clone run of commit 0d50451, whose
  one failure (the frequency error at tt read in the wrong unit) is mended by `as_printed`.
- M: `signoff sim signoff/hilpll.toml loop --corner tt` (2026-12-22), before the whole transistor run
  was started from the whole IP's operating point.
- C, D, E: `python3 -m hilpll.blockbench benches/blocks/NAME.spice CORNER` for bias_gen, ldo and
  divider (2026-12-21).

| Row of the specification | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest covered frequency (GHz) | at most 3.92 | 3.630 | 3.497 | 3.750 | CI, vco bench |
| Highest covered frequency (GHz) | at least 4.08 | 4.445 | 4.355 | 4.516 | CI, vco bench |
| Adjacent band overlap (steps) | at least 0.333 | 1.92 | 0.64 | 3.11 | CI, vco bench |
| Reference spur (dBc) | at most -42 | -81.2 | -100.2 | -89.6 | CI, pump bench |
| Static phase error (ps) | within +-40 | -18.2 | -9.5 | -11.1 | CI, pump bench |
| Static phase error, 20 mismatch seeds (ps) | within +-40 | -37.5 (seed 1) to 19.4 (seed 2) | | | CI, pump bench |
| Lock, phase wander over the last 10 cycles (ps) | at most 5 | 0.015 | 1.05 | 0.025 | CI, settling run |
| Lock, frequency error (ppm) | at most 100 | 0.071 | 0.60 | 0.010 | CI, settling run |
| Phase noise, jitter, bandwidth, phase margin, relock, cold start | | not built | | | pending |
| Power in lock and in standby | | not built | | | pending |

Other bench figures:

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| KVCO magnitude at the locked point (MHz/V), frequency falls as VCTRL rises | 82.6 | 60.1 | 94.9 | CI, vco bench |
| Band step at the locked point (MHz) | 24.6 | 28.0 | 20.0 | CI, vco bench |
| Varactor range (band steps) | 3.15 | 2.17 | 4.63 | CI, vco bench |
| VCO core current (mA) | 1.94 | 1.50 | 2.32 | CI, vco bench |
| Headroom, abs(Vgs,p) + Vdsat,n (V) | 0.681 | 0.668 | 0.679 | CI, vco bench |
| Tank DC level (V) | 0.487 | 0.528 | 0.457 | CI, vco bench |
| VREF (V) | 1.005 | 1.006 | 0.999 | CI, vco bench |
| VCO rail from the LDO (V) | 0.981 | 0.987 | 0.986 | CI, vco bench |
| Icp times R1 (V) | 2.959 | 2.990 | 2.923 | CI, pump bench |
| PFD reset pulse (ps) | 222 | 289 | 170 | CI, pump bench |
| Settling to within 5 ps of the final error (us) | 1.26 | 1.71 | 0.94 | CI, settling run |
| Whole IP tank at the VCO bench's preset (GHz) | 3.9831 | 3.9745 | 3.9887 | CI, transistor run |
| Whole IP tank swing, peak to peak (V) | 1.63 | 1.25 | 1.93 | CI, transistor run |
| Tank cycles in each feedback period | 31 in the first, then 32 | 32 | 32 | CI, transistor run |
| VCTRL change while feedback lags, averaged over cycles (mV) | -150 | -296 | -135 | CI, transistor run |
| Correction sign (+1 is right) | +1 | +1 | +1 | CI, transistor run |

In the whole transistor runs, VCTRL falls while feedback lags, which raises the frequency on the
falling tuning curve: the correction has the right sign at all three corners. At tt the first
feedback period after the dividers' release lasts 7.85 ns and holds 31 tank cycles, and every later
one 32. The cause is not found; the prescaler (`cml_div2`), which has no reset and runs through the
release, is the first suspect (`loop-first-count` in the pending list).

In run M the whole transistor run at tt started from the latched bandgap (VREF 1.78 V) under
signoff's ngspice mode, ran at 3.856 GHz with 2.66 V peak to peak and corrected the wrong way; the
bench now starts that run from the whole IP's operating point and stops if VREF leaves its
powered-up level, and run CI is a run of that bench. The range rows are met on the VCO
bench's tuning, timed 2.5 to 24 ns after its start, where the tank already swings about 1.6 V peak
to peak; the whole IP runs 0.3 to 0.6 % lower once grown (swing ratio, run CI), and the loop bench
scales the curve by the measured ratio (`vco-bench-swing`). The worst mismatch seed leaves 2.5 ps of
the static phase error's 40 ps; the dump amplifier's offset is the planned fix (design notes, PFD
and charge pump).

| Block bench | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| VREF (V), 0.996 to 1.006 at the crossings too | 1.005 | 1.006 | 0.999 | C, bias_gen |
| LDO PSRR at 1 MHz (dB) | 37.0 | 32.8 | 35.4 | D, ldo |
| Feedback at 4.0 GHz in (MHz) | 124.99 | 124.95 | 125.00 | E, divider |
| CLK_OUT duty cycle (%) | 49.8 | 48.2 | 49.7 | E, divider |

![VCO tuning at tt](doc/plots/tuning_curves.png)

![Settling run at tt](doc/plots/lock_transient.png)

The settling run at tt (run CI, drawn by `python3 -m hilpll.plots --lock`) pulls the 100 ps step in
to within 5 ps of its final error in 1.26 us. In its first cycle after the pump turns on, VCTRL jumps
up by about 70 mV and the error grows to 130 ps before the loop corrects; the pump enable's own
transient is the suspect and is listed (`pump-enable-kick`).

The bring-up loop (`make bringup`, behavioural VCO and divider) locked with every block behavioural
(0.02 ps of wander, 0.25 ppm) and with the filter cell in place (0.13 ps, 0.14 ppm). The stages with
the pump and PFD cells were not run to the end.

## Quick start

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command.
Two commands do all the set-up on a fresh machine (they install the Python packages first):

| Command | What it does | Time on one core |
|---|---|---|
| `make lock` | the closed loop at the typical corner (`signoff sim signoff/hilpll.toml loop --corner tt`) | about 40 min |
| `make test` | the tests of the measurements, readers, bench helpers, model and logic | about a minute |

`signoff run signoff/hilpll.toml` is the sign-off. It runs the `vco`, `pump`, `pn`, `model`,
`powerup` and `loop` benches at every corner, the pump bench over 20 mismatch seeds, and the `logic`
bench once, and holds each figure to the specification's limits and to the project's own rows. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.
`.ci/run` installs what it uses, runs `make test`, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`.

Other targets:

| Target | What it runs |
|---|---|
| `make logic` | the logic's Icarus reset test and its cocotb cases around a plant of the loop |
| `make bringup` | the loop closed on behavioural blocks, then the filter, pump and PFD cells swapped in one at a time |
| `make blocks` | every block bench in `benches/blocks/` at tt, ss_hot and ff_cold |
| `make crossings` | the block benches at the crossings (ss at -40 C, ff at 105 C and 1.71 V, passives against transistors) |
| `make lock-full` | the whole transistor loop for 3 us at one corner (about 3 hours) |
| `make plots` | the datasheet plots from a VCO and a loop run |

## How the loop is verified

The `loop` bench first asks the VCO bench for the band and VCTRL that give 4.0 GHz at the loop's
5 ps step, then trims VCTRL in short runs of the whole IP with the pump held off. The whole
transistor loop costs 17 to 20 ms of CPU a 5 ps step (about 400 kit MOS devices at about 9 us a
Newton iteration), so 3 us would take 2.5 to 3 hours a corner. Two runs therefore stand in its place,
as the specification allows:

- The settling run keeps the PFD, release retimer, charge pump, loop filter, bias and VCTRL monitor as
  transistors. The oscillator and the dividers up to the 250 MHz stage are behavioural, fitted to the
  VCO bench's curve of the locked band at that corner, moved to the frequency the whole IP gives at
  the preset and delayed by the divider's traced latency; the last divide-by-2 is a transistor stage
  that drives the PFD and the counter stage. It starts
  with a 100 ps phase error and runs for 3 us. `phase_wander_ps` and `freq_error_ppm` over its last 10
  reference cycles are the figures of the lock rows.
- Ten reference cycles of the whole transistor loop, started at the VCO bench's lock point for the
  grown swing after the tank has grown for 30 reference cycles, show the divide ratio (tank cycles in
  each feedback period, `transistor_count_min` and `_max`) and the sign of the correction. VCTRL is
  read just before each reference edge, and each cycle whose error is 3 ps or more must move it the
  way that cuts that error on the measured tuning curve (`transistor_correction_sign`, +1 when every
  cycle does). The same run times the whole IP's tank before release (`transistor_start_offset_pct`
  against 4.0 GHz) and traces the divider's latency from a tank edge to the 250 MHz stage, and the
  settling run's curve and divider take both. Count, sign and start offset are rows of the project's
  own configuration.
- The settling run's response is compared with the loop model's response to the same step
  (`model_error_pct`, the model agreement row).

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
