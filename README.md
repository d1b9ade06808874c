# hilpll

hilpll is a 4.0 GHz integer-N charge-pump PLL in SKY130 that clocks the sampler of a burst ADC. It
multiplies a 125 MHz reference by 32. The oscillator is an ac-coupled current-reuse LC VCO: one
low-threshold PMOS and one NMOS are stacked on the tank, and the PMOS drain drives the NMOS gate
through a MIM capacitor, so the core starts from a 1.0 V rail below the sum of the two thresholds.
Every analog block is a hand-written SPICE subcircuit of kit devices in `cells/`.

```
 REF_CLK ──┬──► ref_retime ─► ref_match ─► pfd ─up/dn─► charge_pump ─► loop_filter ─VCTRL─┐
           │        │ div_rst_q             ▲          (replica amp)    (3rd order)         │
           └─► tspc_div2 ─► clk_logic        │ fb 125 MHz                                    ▼
                                             │                    ldo 1.0 V ─► vco (vco_core + coil, vco_trim)
   fb_count ◄─ tspc_div2 ◄───────────────────┴─ tspc_div2 x4 ◄─ cml2cmos ◄─ cml_div2 ◄──┤ 4.0 GHz tank
                                                                                        └─► cml_buf ─► cml2cmos ─► CLK_OUT
   vctrl_low/high ◄─ vctrl_mon ◄─ VCTRL          bias_gen (beta multiplier, bandgap VREF, Icp = VREF/Rx) ─► every block
   div_rst_q ─► release_sync (clocked by the prescaler) ─► first tspc_div2 of the x4
```

## Results

The figures below come from the clean-clone run of `.ci/run` on commit 2f56a3f (run CI23,
2026-12-25, 8 cores) at the corners of the specification: tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C,
resistors and capacitors high) and ff_cold (1.89 V, -40 C, low), except where a run is named beside
the figure. The cells are the same in both, while the loop model now takes the pump's gain at rest,
measured near zero offset, in place of its DC current, the settling run takes a second step of
10 ps, and the loop bench at tt starts its settling run again where the first operating point meets
a singular matrix. The named runs are `signoff sim` of one bench on the bench branch of this change
(RG5 to RG7 on e2da207, J1 to J4 on 0da9135, 2026-12-26), listed in the design notes. The relock and
wake rows are taken at 105 C at each corner's process and supply. The source column says where
each figure comes from: transistors (schematic netlists with junction areas and estimated wire
loads), the settling run (PFD, pump, filter, bias and the reference path's last stage as
transistors, oscillator and dividers behavioural), the model (fitted to that corner's block
benches) or an estimate (ngspice's devices are silent in a transient, so noise figures are built
from `.noise` and simulated sensitivities). Every row that is not met stands in `signoff/pending`
with its figure.

| Row of the specification | Limit | Source | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Lowest covered frequency (GHz) | at most 3.92 | transistors, VCO bench | 3.633 | 3.444 | 3.836 |
| Highest covered frequency (GHz) | at least 4.08 | transistors, VCO bench | 4.450 | 4.289 | 4.626 |
| Adjacent band overlap (band steps) | at least 0.333 | transistors, VCO bench | 1.88 | 1.34 | 2.50 |
| VCO phase noise at 1 MHz (dBc/Hz) | at most -102 at ss_hot | estimate, pn bench | | -108.6 | |
| Reference spur (dBc) | at most -42 | transistors, pump bench with the measured KVCO | -89.3 | -97.7 | -91.1 |
| Static phase error, worst over VCTRL 0.4 to 1.4 V (ps) | within +-40 | transistors, pump bench | +23.9 | +29.7 | -20.8 |
| Static phase error, 20 mismatch seeds, worst over VCTRL 0.4 to 1.4 V (ps) | within +-40 at every corner | transistors, pump bench | -27.06 to +34.43 | fails: +43.17 (seed 19 at 0.4 V; -22.01 to +43.17, run J2) | not run |
| Bandwidth with the pump's gain at rest, worst over every lock point the band search reaches (MHz) | 1.0 to 2.2 | model | 2.621 (unmet, RG6) | 2.025 (J3) | 3.211 (unmet, RG5) |
| Phase margin, same lock points (degrees) | at least 50 | model | 58.0 (RG6) | 58.6 (J3) | 57.6 (RG5) |
| Lock, phase wander over the last 10 cycles (ps) | at most 5 | settling run | 0.752 (J1) | 1.127 (J4) | 0.271 |
| Lock, frequency error (ppm) | at most 100 | settling run | 3.35 (J1) | 5.45 (J4) | 2.74 |
| Model against the settling run's 100 ps step (% of the step) | at most 20 | model and settling run | 14.99 (J1) | 15.38 (J4) | 10.84 |
| Logic bench failures, unknown outputs after reset | 0, 0 | Icarus and cocotb around a plant | 1 (unmet), 0 | | |
| Jitter, 10 kHz to 62.5 MHz (ps rms) | at most 1.5 | model, estimate | 0.338 (RG6) | 0.351 (J3) | 0.347 (RG5) |
| Jitter, stretch (ps rms) | at most 1.1 | model, estimate | 0.338 (RG6) | 0.351 (J3) | 0.347 (RG5) |
| Supply jitter, 10 mV at 1 MHz (ps), stretch | at most 0.3 | model | 0.77 (unmet, RG6) | 0.43 (unmet, J3) | 0.88 (unmet, RG5) |
| Relock after 1 us to 1 ms of standby at 105 C, to within 5 ps of the locked phase error (us) | at most 3 | model, wake on transistors | 2.372 | 2.772 | 1.836 |
| Cold start with band search (us) | at most 60 | model, logic in Icarus | 37.616 | 37.616 | 37.616 |
| Power, standby power, logic flow | | | not built | | |

Sign-off judges the 20 mismatch seeds at tt alone. At ss_hot they were run by hand (J2), and at
ff_cold they were not run since the lock window widened to 0.4 V. The bandwidth misses at tt and
ff_cold because near rest the PFD and pump put 1.05 to 1.80 times the DC current's charge on the
filter per picosecond of offset (pump bench, run RG3 and J2), and the settling run's 10 ps step
shows the same gain against the model's DC currents (table below). The pump's repair was tried and
not merged (design notes, PFD and charge pump).

The relock is under 3 us at every corner, started from the worst first-edge error that the retimer
bench measures over the reference's phase at that corner, and the bench's terms not yet applied
stand in the pending list (`relock-terms`). The 5 ps is measured from the loop's locked phase
error, that is from its static phase error, not from zero. The model's locked error comes from its
pump currents' DC mismatch alone, a fraction of a picosecond (`reset_offset_worst_ps`, -0.31 ps at
ss_hot in J3 and -0.02 ps at ff_cold in RG5),
so the bench reads its error against the reference edge, while the transistor loop rests at its own
static phase error (-17.9 ps at tt and +12.9 ps at ss_hot in the settling runs J1 and J4).

Rows of the project's own configuration:

| Row | Limit | Source | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| VREF error after power-up from 0 V (%) | at most 3 | transistors, power-up bench | 0.55 | 0.66 | 0.13 |
| Rail error after power-up from 0 V (%) | at most 3 | transistors, power-up bench | 0.82 | 1.13 | 0.12 |
| Rail error at the end of the bias wait (%) | at most 1 | transistors, power-up bench | 0.66 | 0.90 | 0.68 |
| Tank frequency error at the pump's enable after a wake, 105 C (%) | at most 0.1 | transistors, wake bench | 0.072 | 0.051 | 0.065 |
| Rail error from the pump's enable to 3 us after a wake, 105 C (mV) | at most 2 | transistors, wake bench | 23.4 (unmet) | 26.6 (unmet) | 16.9 (unmet) |
| Slowest tank start from standby, trim codes 0, 8 and 15 (ns) | at most 250 | transistors, VCO bench | 130.3 | 188.0 | 92.7 |
| VCO core current at trim code 15 (mA) | at most 2.5 | transistors, VCO bench | 1.855 | 1.800 | 1.834 |
| Tank cycles in a feedback period, fewest and most | 32, 32 | transistors, whole loop | 32, 32 (J1) | 32, 32 (J4) | 32, 32 |
| Correction sign against the pump's offset, every cycle (+1 is right) | at least 1 | transistors, whole loop | 1 (J1) | 1 (J4) | 1 |
| Whole IP against 4.0 GHz at the preset (%) | within +-0.05 | transistors, whole loop | -0.020 (J1) | -0.020 (J4) | -0.028 |
| Pump's gain at rest over its DC current, highest and lowest over 0.4 to 1.4 V and the lock point | at most 1.15, at least 0.75 | transistors, pump bench | 1.446 (unmet), 1.055 (RG3) | 1.232 (unmet), 0.919 (J2) | 1.796 (unmet), 1.166 (RG3) |
| Model against the settling run's second step of 10 ps (% of the step) | at most 20 | model and settling run | 34.50 (unmet, J1) | 40.89 (unmet, J4) | 28.90 (unmet, RG7) |

The whole transistor run holds the trim DAC's nodes at the whole IP's operating point when it
starts, as it holds the bias and the LDO, since without the hold its own operating point started
with VREF disturbed and read +0.158 % at ss_hot in CI23.

Other figures of the same run:

| Figure | Source | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Locked band and VCTRL at the grown swing (V) | transistors, VCO bench | 15, 0.846 | 8, 0.910 | 24, 0.876 |
| KVCO at the locked point (MHz/V), frequency falls as VCTRL rises | transistors, VCO bench | 76.0 | 70.0 | 78.6 |
| KVCO over every lock point, grown or screened (MHz/V) | transistors, model bench | 70.4 to 81.6 | 61.4 to 79.4 | 73.7 to 84.2 |
| Bandwidth over every lock point, grown or screened, with the gain at rest (MHz) | model | 1.711 to 2.621 (RG6) | 1.312 to 2.025 (J3) | 2.063 to 3.211 (RG5) |
| Bandwidth over the same points with the DC current (MHz) | model | 1.581 to 1.851 | 1.401 to 1.812 (J3) | 1.649 to 1.997 (RG5) |
| Rail push at the grown swing (MHz/V) | transistors, VCO bench | -89.4 | -46.3 | -144.2 |
| MN's gate push at the grown swing (MHz/V) | transistors, VCO bench | -235.2 | -180.1 | -281.4 |
| VCO push from the 1.8 V supply, all paths (MHz/V) | transistors, VCO bench | -7.04 | -8.78 | -8.37 |
| vtrim from the 1.8 V supply at 1 MHz (V/V) | transistors, VCO bench | 0.0013 | 0.0026 | 0.0006 |
| VCO push from the supply at 1 MHz, and the feedback edge's part of the supply jitter (MHz/V, ps) | model | 1.15, 0.490 | 0.77, 0.212 | 2.56, 0.428 |
| Varactor range (band steps) | transistors, VCO bench | 3.08 | 2.50 | 3.84 |
| VCO core current at trim code 8 (mA) | transistors, VCO bench | 1.804 | 1.745 | 1.788 |
| Icp times R1 (V) | transistors, pump bench | 2.959 | 2.984 | 2.928 |
| PFD reset pulse (ps) | transistors, pump bench | 219 | 280 | 168 |
| Settling run's resting error, and the pump bench's offset at that VCTRL (ps) | settling run, transistors | -17.9, -16.0 (J1) | +12.9, +12.1 (J4) | -21.5, -19.8 |
| Divider latency, tank to the 250 MHz stage (ps) | transistors, whole loop | 618 (J1) | 839 | 465 |
| First feedback edge after the release, whole loop and settling run (ps) | transistors, settling run | -67, -68 (J1) | -209, -211 (J4) | +55, +55 |
| First edge's early and late bounds over the reference's phase, 105 C (ps) | transistors, retimer bench in the model bench | -210, +102 | -347, +89 | -167, +269 |

The trim DAC takes its current from VREF through a 4 kHz filter into a replica of four of MN's
fingers, so vtrim follows neither the rail nor the 1.8 V supply; the filter is tied to the rail
while the VCO is off. The matched reference path's fixed time is read by a low-threshold receiver
and partly made by a fifth replica stage. The supply push at the PFD takes the worse of REF_CLK's
two likely sources. MN's gate sources (-110.5 dBc/Hz against the architecture's -112) and the gate
push at ss_hot (5.1 MHz/V over its line) stay open. Power, standby power, the layout and the
OpenROAD flow are not built yet.

![Phase noise by source at ss_hot](doc/plots/phase_noise_sources.png)

![VCO tuning at tt](doc/plots/tuning_curves.png)

![Settling run at tt](doc/plots/lock_transient.png)

The plots are drawn by `python3 -m hilpll.plots` from run CI21 on 13ca423, before the trim DAC fed
from the filtered vref and before the settling run's second step, and were not drawn again: the pn
bench's sources at ss_hot, the loop bench's settling run at tt and the VCO bench's tuning table at
tt, which holds three VCTRL points a band (0.4, 0.9 and 1.4 V). The settling run's first error of -1.07 ns there is
the bench's own, from its free-running divider; the bench now moves that divider to the whole
transistor run's release (-94.6, +4.9 and +92.9 ps at tt, ss_hot and ff_cold against -93.4, +5.7 and
+92.7 ps, runs LB6, LB9 and LB8), and the plot was not drawn again.

## Quick start

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command.
Two commands do all the set-up on a fresh machine (they install the Python packages first):

| Command | What it does | Time on one core |
|---|---|---|
| `make lock` | the closed loop at the typical corner (`signoff sim signoff/hilpll.toml loop --corner tt`) | about 25 min on two cores, 24 CPU min (`signoff sim` on f079a32, beside other runs) |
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
`signoff/` and prints `signoff/pending` and its own wall and CPU time. Run CI21 on 13ca423 took
46.2 min of wall time on 8 cores, inside the aim of 50 min, and 216.8 CPU min, over the aim of 180,
most of it in the loop bench and the wake runs (`ci-cpu-time` in `signoff/pending`). It ended
`SIGNOFF FAIL` on three items that the pending list did not yet hold: the correction sign at ss_hot,
the LDO fault's stopped run at tt and a pending row for the relock under which nothing failed any
more. The list now holds the first two and states the relock's open terms under a key of its own
(`relock-terms`), and `.ci/run` was not run again on it.

Other targets:

| Target | What it runs |
|---|---|
| `make logic` | the logic's Icarus reset test and its cocotb cases around a plant of the loop |
| `make bringup` | the loop closed on behavioural blocks, then the filter, pump and PFD cells swapped in one at a time |
| `make blocks` | every block bench in `benches/blocks/` at tt, ss_hot and ff_cold |
| `make crossings` | the block benches at the crossings (ss at -40 C, ff at 105 C and 1.71 V, passives against transistors) |
| `make lock-full` | the ten transistor cycles, then the whole transistor loop locked for 0.8 us, stepped 100 ps and compared with the model (1.5 to 4 hours) |
| `make bench-model` | simulated microseconds per CPU second of the loop model and of the whole transistor loop at one corner |
| `make plots` | the datasheet plots from a full-table VCO run and a loop run |

## How the loop is verified

The `loop` bench first asks the VCO bench for the band and VCTRL that give 4.0 GHz at the loop's
5 ps step, with VCTRL driven through the loop filter cell as in the analog top. The whole
transistor loop costs 17 to 20 ms of CPU a 5 ps step with ngspice's Sparse solver (about 400 kit MOS
devices at about 9 us a Newton iteration), so 3 us would take 2.5 to 3 hours a corner. Two runs
therefore stand in its place,
as the specification allows:

- The settling run keeps the PFD, release retimer, charge pump, loop filter, bias and VCTRL monitor as
  transistors. The oscillator and the dividers up to the 250 MHz stage are behavioural, fitted to the
  VCO bench's curve at that corner; the last divide-by-2 is a transistor stage that drives the PFD
  and the counter stage. The PFD's reference comes through the matched path's last stage from a
  source of its own, timed by the whole transistor run's delay through the whole path (the whole
  path took about 40 % of this run's CPU time). The oscillator cannot be reset, so after an open run
  its phase is moved until its first edge after the release lands where the whole transistor run's
  does. The reference then follows the open loop's feedback edges; the loop locks for 0.8 us, then
  the reference steps 100 ps and the run goes on for 1.3 us. `phase_wander_ps` and
  `freq_error_ppm` over its last 10 reference cycles are the figures of the lock rows.
- Ten reference cycles of the whole transistor loop, started at the VCO bench's lock point for the
  grown swing, show the divide ratio (tank cycles in each feedback period, the period over the
  mean tank period inside it, `transistor_count_min` and `_max`) and the sign of the correction.
  The reference edges after the releasing one come 250 ps early for six edges and 250 ps late
  after them, so the feedback lags and then leads well beyond the pump's offset.
  The tank is timed 100 to 110 ns after its kick, the window in which the VCO bench reads its grown
  swing, and the PFD and dividers are released just after it.
  The pump is enabled 120 ns before that release with the PFD in reset, as the sequencer arms it.
  Each cycle's correction is read from the filter's charge (C1, C2 and C3 with the varactor port,
  times their voltages) just before each reference edge, and each cycle whose error lies 3 ps or
  more from the pump bench's zero-drift offset must move it toward that offset on the measured
  tuning curve (`transistor_correction_sign`, +1 when every cycle does). The same run gives the
  whole IP's tank frequency against 4.0 GHz (`transistor_start_offset_pct`), its first feedback
  edge after the release, which the settling run takes, and the divider's latency from a tank edge
  to the 250 MHz stage. Count, sign and start offset are rows of the project's own configuration.
- The settling run's response to its step, from its locked error, is compared with the loop
  model's (`model_error_pct`, the model agreement row). After that step's 1.3 us window the
  reference steps 10 ps more and the run goes on for 0.8 us; the model takes the same two steps from
  lock, and each response to the second step is read from its own level over the ten cycles before
  it (`model_error_small_step_pct`, a row of the project's own). Pulses a few picoseconds past the
  reset pulse carry the PFD and pump's gain at rest, which the 100 ps step's first cycles do not.
  The ten whole transistor cycles give no agreement figure.

`make lock-full` runs the whole transistor loop through the same sequence. At tt on the final core
(run F5 in the design notes, f079a32) it locked before the step, ended with 0.243 ps of wander and
3.71 ppm, and the model differs from its response by 15.47 % of the step. On 4ab5bc1, with the held
standby rail and the LDO's filtered reference, it did not settle (run F6: 117.4 ps before the step,
6.78 ps of wander, 90.9 ppm and 84.05 % against the model at the end, still drifting). It was not
run on the current design (`lock-full-signs`).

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
