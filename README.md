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

- B: `signoff run signoff/hilpll.toml -j 6` on the cells of this commit, vco and pump benches (the
  run was stopped before its loop benches finished).
- P: `python3 -m hilpll.bench.pump --corner tt`.
- L: `python3 -m hilpll.bench.loop --corner tt` and `--corner ss_hot`, after the loop polarity fix
  and before the preset fix, so the settling run starts from VCTRL 1.4 V rather than the 4.0 GHz point
  and pulls in from a frequency offset as well as the 100 ps step.
- C, D, E: `python3 -m hilpll.blockbench benches/blocks/NAME.spice CORNER` for bias_gen, ldo and
  divider.

| Row of the specification | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest covered frequency (GHz) | at most 3.92 | 3.630 | 3.497 | 3.750 | B, vco bench |
| Highest covered frequency (GHz) | at least 4.08 | 4.445 | 4.355 | 4.516 | B, vco bench |
| Adjacent band overlap (steps) | at least 0.333 | 1.92 | 0.64 | 3.11 | B, vco bench |
| Reference spur (dBc) | at most -42 | -89.0 | -102.3 | -88.7 | P, B, pump bench |
| Static phase error (ps) | within +-40 | 3.3 | 6.6 | 11.7 | P, B, pump bench |
| Static phase error, mismatch seeds (ps) | within +-40 | -20.1 to 45.7 over seeds 1 to 10 | | | B, pump bench, unmet |
| Lock, phase wander over the last 10 cycles (ps) | at most 5 | 0.97, against a wrong reference | 1.13, same | no figure | L, settling run |
| Lock, frequency error (ppm) | at most 100 | 7640.7, unmet | 7127.1, unmet | no figure | L, settling run |
| Phase noise, jitter, bandwidth, phase margin, relock, cold start | | not built | | | pending |
| Power in lock and in standby | | not built | | | pending |

The range rows are met on tuning measured at small swing. The grown tank in the whole IP runs 3.6 %
lower (loop bench at tt), and the table is still to be measured at full swing. At ff_cold the whole
IP's operating point does not converge, so the loop bench gives no figure there. In runs L the
settling bench spaced the reference edges by the oscillator's preset period instead of 8 ns, so the
loop locked to a 124.1 MHz reference; the committed bench keeps the reference at 125 MHz and has
not been run since, so lock at tt is not shown yet.

Other bench figures:

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| KVCO magnitude at the locked point (MHz/V), frequency falls as VCTRL rises | 82.6 | 60.1 | 94.9 | B, vco bench |
| Band step at the locked point (MHz) | 24.6 | 28.0 | 20.0 | B, vco bench |
| Varactor range (band steps) | 3.15 | 2.17 | 4.63 | B, vco bench |
| VCO core current (mA) | 1.94 | 1.50 | 2.32 | B, vco bench |
| Headroom, abs(Vgs,p) + Vdsat,n (V) | 0.681 | 0.668 | 0.679 | B, vco bench |
| Tank DC level (V) | 0.487 | 0.528 | 0.457 | B, vco bench |
| VREF (V) | 1.005 | 1.006 | 0.999 | B, vco bench |
| VCO rail from the LDO (V) | 0.981 | 0.987 | 0.986 | B, vco bench |
| Icp times R1 (V) | 2.963 | 2.990 | 2.923 | P, B, pump bench |
| PFD reset pulse (ps) | 223 | 288 | 170 | P, B, pump bench |
| Whole IP tank frequency at the preset (GHz) | 3.9835 | 3.9759 | no figure | L, transistor run |
| Tank cycles in each feedback period | 32 | 32 | no figure | L, transistor run |
| Correction sign (+1 is right) | +1 | +1 | no figure | L, transistor run |

| Block bench | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| VREF (V), 0.996 to 1.006 at the crossings too | 1.005 | 1.006 | 0.999 | C, bias_gen |
| LDO PSRR at 1 MHz (dB) | 37.0 | 32.8 | 35.4 | D, ldo |
| Feedback at 4.0 GHz in (MHz) | 124.99 | 124.95 | 125.00 | E, divider |
| CLK_OUT duty cycle (%) | 49.8 | 48.2 | 49.7 | E, divider |

![VCO tuning at tt](doc/plots/tuning_curves.png)

The bring-up loop (`make bringup`, behavioural VCO and divider) locked with every block behavioural
(0.02 ps of wander, 0.25 ppm) and with the filter cell in place (0.13 ps, 0.14 ppm). The stages with
the pump and PFD cells were not run to the end.

## Quick start

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command.
Two commands do all the set-up on a fresh machine (they install the Python packages first):

| Command | What it does | Time on one core |
|---|---|---|
| `make lock` | the closed loop at the typical corner (`signoff sim signoff/hilpll.toml loop --corner tt`) | about 30 min |
| `make test` | the tests of the measurements, readers and bench helpers | under a minute |

`signoff run signoff/hilpll.toml` is the sign-off. It runs the `vco`, `pump` and `loop` benches at
every corner and the pump bench over 20 mismatch seeds, and holds each figure to the
specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.
`.ci/run` installs what it uses, runs `make test`, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`.

Other targets:

| Target | What it runs |
|---|---|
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
  transistors. The oscillator and the divide-by-32 are behavioural, fitted to the VCO bench's curve of
  the locked band at that corner and moved to the frequency the whole IP gives at the preset. It starts
  with a 100 ps phase error and runs for 3 us. `phase_wander_ps` and `freq_error_ppm` over its last 10
  reference cycles are the figures of the lock rows.
- Ten reference cycles of the whole transistor loop, started in lock, show the divide ratio (tank
  cycles in each feedback period, `transistor_count_min` and `_max`) and the sign of the correction:
  VCTRL rises while feedback lags by 100 ps (`transistor_vctrl_lead_mv`) and falls once it leads by
  100 ps (`transistor_vctrl_lag_mv`).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, plus `vco.spice` (coil and core) and `hilpll_analog.spice` (the analog top) |
| `benches/blocks/` | block benches, plain ngspice decks |
| `benches/loop/`, `benches/bringup/` | decks of the loop bench and the behavioural bring-up |
| `hilpll/` | measurements (`measure.py`), ngspice runner, corners, and the sign-off benches in `hilpll/bench/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, the logic description and plots |
| `tests/` | pytest tests; `tests/cases/` holds inputs written by the project |

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the run that covers each.
- `doc/design_notes.md`: every design failure met so far, with its cause and fix.
- `doc/logic.md`: what the logic must do, including the fixes of the second review.
