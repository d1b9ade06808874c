# Design notes

Each entry is a design failure met while building the blocks, with its cause and the fix. Figures name
the bench that showed them.

## Plan

**The whole transistor loop is forty times slower than planned.** The plan took one ngspice step of a
200-transistor deck as 0.5 ms and the 3 us loop as 10 minutes a corner. The full deck has about 400
kit MOS devices, and each costs about 9 us per Newton iteration in the kit's models, so one 5 ps step
took 17 to 20 ms (3.7 iterations a step, KLU, device bypass on). The 3 us loop would take 2.5 to 3
hours a corner. Fix: the sign-off loop bench uses the two runs that the specification allows in its
place. The settling run keeps the PFD, pump, filter, bias and VCTRL monitor as transistors, with the
oscillator and divider behavioural and fitted at the corner. Ten reference cycles of the whole
transistor loop, started in lock, show the divide ratio and the sign of the correction. The whole
transistor loop remains a make target (`make lock-full`).

## Loop

- **Loop polarity.** The NMOS varactor has its gate on VCTRL, so the frequency falls as VCTRL rises
  (the tuning curves slope down). With the PFD's up output on the pump's up input the loop feedback
  was positive. Fix: the analog top drives the pump's down input from the PFD's up output, and the
  settling run's deck does the same. The loop bench reports the correction sign with the measured
  slope of the tuning curve.
- **Settling preset clamped at 1.4 V.** The loop bench looked up the preset VCTRL on the falling tuning
  curve with an interpolation that needs rising values, which clamped it at the end of the curve.
  Fix: the curve is sorted by frequency first. The loop runs quoted in the README at ss_hot and tt
  were made before this fix, so they start from VCTRL 1.4 V, away from 4.0 GHz.
- **Reference followed the oscillator.** The settling run spaced its reference edges by the feedback
  period of its open-loop run, so with the clamped preset the loop locked to 124.1 MHz (0.97 ps of
  wander, 7641 ppm off at tt). Fix: the reference keeps 8 ns. Not run again this session.

- **Whole transistor loop at tt pumped the wrong way.** The loop bench's whole transistor run at tt
  (`signoff sim signoff/hilpll.toml loop --corner tt`, 2026-12-22) started in band 15 with the tank at
  3.856 GHz and 2.66 V peak to peak, 3.6 % low and out of VCTRL's reach; with feedback lagging 1.0 ns
  at pump on, VCTRL averaged over reference cycles rose from 0.84 V to 1.69 V in four cycles. Cause:
  signoff runs ngspice in HSPICE compatibility (`ngbehavior=hsa`), and there the transient's own
  operating point fell back on gmin stepping and found the latched bandgap (VREF 1.78 V, rail 0.37 V)
  in spite of the .ic lines on the bias; the VCO started from that state and grew to a larger swing
  and a lower frequency while the bias recovered. The same deck in ngspice's default mode, and the
  op analysis in either mode, keep VREF at 1.005 V; run in default mode, the whole loop started 354 ps
  from lock at 3.993 GHz and VCTRL fell 137 mV, the right way. Fix: the transient starts from the
  whole IP's own operating point (.nodeset of every node), and the bench stops when VREF in the
  operating point or anywhere in the run is more than 0.1 V from the bias powered up alone. A 40 ns
  run at tt in HSPICE compatibility then kept VREF at 0.998 V with the tank at 1.6 V peak to peak and
  3.99 GHz. The bench had also read the correction from VCTRL at two instants, which can fall inside
  a pump pulse across R1; it now reads VCTRL averaged over whole reference cycles, before the error
  passes a quarter period. The settling run at tt shows a 70 mV upward kick of VCTRL in the first
  cycle after the pump turns on, which is left to the pump enable's own bench (`pump-enable-kick`).
  In the CI run of the fixed bench (commit 0d50451) the whole transistor run at tt started 277 ps
  from lock at 3.983 GHz with 1.63 V peak to peak, and VCTRL fell 150 mV, the right way; ss_hot and
  ff_cold did the same.

- **First feedback period short at tt (open).** In the whole transistor run at tt the first feedback
  period after the dividers' release lasts 7.85 ns, 31 tank cycles, and every later one 32 (CI run of
  commit 0d50451); at ss_hot and ff_cold the first one holds 32 too. The cause is not found; the
  prescaler, which has no reset and runs through the release, is the first suspect
  (`loop-first-count`).
- **VCTRL kicks up when the pump turns on (open).** In the first one or two reference cycles after
  the pump is enabled VCTRL rises although feedback lags: 70 mV at its peak in the settling run at
  tt, 8 to 25 mV averaged over a cycle in the whole transistor runs (CI run of commit 0d50451). The
  pump enable's transient is the suspect, to be run on the pump's own bench (`pump-enable-kick`).

## Bias and LDO

- **Whole-IP operating point failed at ff_cold.** With the bias held at its powered-up levels, the
  operating point of the whole IP failed at ff and -40 C: gmin stepping, source stepping and the
  transient operating point all failed, with the VCTRL monitor's inner nodes driven far outside the
  rails and the varactor's cosh out of range, so the loop bench stopped with no figure. The same
  deck with the same models converges at 27 C. Fix in the loop bench: where a deck's operating point
  fails at a corner off 27 C, the bench solves it at 27 C and starts the corner's own solution from
  those node levels (.nodeset); the levels that the corner then settles to are its own. In the CI
  run of commit 0d50451 the loop bench at ff_cold found its operating point this way and locked
  (0.025 ps of wander, 0.010 ppm).

- **Whole-IP operating point fell into a latched bandgap.** ngspice's operating point of the whole
  IP put VREF at 1.72 V and the rail at 0.37 V, with the bench drivers near mid-rail, after gmin
  stepping; source stepping failed. The start-up circuit leaves that state only after a slow
  transient. Fix in the benches: the bias and LDO are powered up alone at the corner, and their
  nodes hold those levels through the whole IP's operating point (initial conditions on the bias,
  node sets on the LDO). Whether the latched state can hold in silicon is open (`bias-latch` in the
  pending list).

- **Bandgap amplifier latched at full current.** Its tail was copied from the core and its loads were
  regular PMOS, so the input pair sat in triode with the sense nodes at 1.5 V. Fix: a tail of its own
  from a long PMOS, and low-threshold loads.
- **Model error at ss and 105 C.** A `pfet_01v8` of W 0.42 um and L 20 um fails the BSIM parameter
  check there (negative Pclm). Fix: L 16 um.
- **VREF spread from amplifier offset.** A 3 mV systematic offset from unequal drain voltages moved the
  PTAT voltage by about 5 %. Fix: loads sized so the drains sit at the diode voltage.
- **Start-up took 4.4 us.** A 2 pF compensation capacitor on a 0.7 uA tail. Fix: capacitor removed,
  tail doubled, start-up kicker weakened. Start-up is now 1.1 to 1.9 us over corners and crossings.
- **Standby current 10.1 uA at ff, 105 C, 1.71 V.** Fix: core branch current cut from 1.2 to 1 uA.
- **30 mV offset in the pump reference amplifier.** A regular-threshold forcing device needed its gate
  at 0.4 V and pushed the amplifier into triode. Fix: low-threshold forcing and copy devices.
- **LDO undershoot of 0.45 V on a load step.** The fast amplifier's tail could not carry the pass gate's
  current at full load. Fix: a 100 uA degenerated tail, a diode-and-resistor gate load and an
  integrator for the DC error.
- **LDO PSRR stuck at 22 dB.** Ripple on VREF from the bandgap passed straight to the rail. Fix: a
  1 MOhm and 1 pF filter on VREF inside the LDO.
- **Rail climbing in standby.** The low-threshold pass device leaks 19 uA at ff and 105 C. Fix: a
  regular-threshold cut switch in series and a small standby drain.
- **VCTRL monitor oscillated.** Its threshold forcing loop had no compensation, and a threshold node
  floated while the switches changed over. Fix: 1 pF of compensation and 50 fF hold capacitors.

## VCO

- **MP too weak.** A `pfet_01v8_lvt` at L 0.35 um carries about 6 uA/um at |Vgs| 0.6 V, so a 60 um MP
  drew 0.12 mA and did not oscillate. Fix: MP 400 um, which also lifts the tank DC level to 0.47 V.
- **Kick too large.** An initial condition of 0.2 V across the coil put 44 mA in it, and the
  varactor model's cosh went out of range. Fix: the operating point first, then a kick of 10 mV each
  side around it.
- **Off-centre kick.** A kick away from the DC level moves the charge on Cc, and the frequency drifted
  9 MHz over 40 ns while Rbias restored it. Fix: the kick is centred on the operating point of the deck
  itself. The loop bench computes the whole IP's operating point before each open-loop run for this.
- **Bank not binary.** Pull-up and pull-down devices of one size on every bit made the LSB step 30 %
  smaller than the MSB step. Fix: they scale with the bit.
- **Model bins.** `pfet_01v8_lvt` with 0.42 um fingers gave a negative u0, and `nfet_01v8` with 2.7 um
  fingers at L 0.15 um failed its parameter check at -40 C. Fix: 5 um switch fingers and single-finger
  pull devices.
- **Trim switches dead at ss and -40 C.** NMOS switches next to the 0.86 V diode node did not turn on.
  Fix: PMOS switches on the rail side.
- **KVCO peaked at 121 MHz/V** with the varactor straight on the tank, and followed the tank DC level.
  Fix: ac-coupled varactor wells biased at spread levels.
- **Band overlap of 0.19 steps at ss_hot** with three varactor slices at 0.2, 0.5 and 0.8 of the rail.
  Fix: four slices at 0, 1/3, 2/3 and 1, which gives 0.61.
- **VCO bench too slow with the real converters.** `cml2cmos` and `tspc_div2` behind the CML stages
  tripled the cost of each tuning run. Fix: a 25 fF MIM for the converter input in the tuning runs;
  the loop bench keeps the real chain.
- **Tuning measured at small swing.** The VCO bench times the tank 2.5 to 24 ns after a 10 mV kick,
  before the swing has grown. In the whole IP the tank grows to 2.7 V peak to peak in about 200 ns
  and then runs 3.6 % lower (3.856 GHz against 3.998 GHz at tt, band 15, VCTRL 0.931 V, loop bench).
  Fix so far: the loop bench scales the bench's tuning by the ratio it measures in the whole IP
  before it picks the settling band. The tuning table itself must be measured at full swing
  (`vco-bench-swing` in the pending list).
- **Slow start from enable (open).** In standby p and n float up to the rail while MN's gate is held low,
  so on wake Cc must swing about 1.4 V through Rbias. Start takes 137 ns at tt and fails within 400 ns
  at ss_hot with trim code 0. A bleed from p to ground or a smaller Rbias are the candidate fixes.

## Dividers and buffers

- **cml2cmos toggled at 1 GHz.** Cross-coupled keepers between the two self-biased inverters formed a
  latch with hysteresis. Fix: keepers removed.
- **Inverter chain too weak for 60 fF at 4 GHz.** Fix: a four-stage taper with a fanout near 2.
- **Duty cycle of 42 to 46 %.** The slicer's trip point sat away from the next stage's. Fix: the slicer
  is biased from the inverting driver through 150 kOhm, a duty loop that gives 46.5 to 50 %.
- **Model error at ff.** An `nfet_01v8` of W 6 um, nf 2 and L 0.15 um falls in a bin with negative
  Pclm. Fix: W 5 um; every size was then run at all five corners.
- **Feedback path stopped at ss, -40 C and 4.5 GHz.** The 0.44 V CML swing was too small for the
  slicer. Fix: CML loads raised to 1 kOhm (divider) and 1.25 kOhm (buffer), slicer widened. The
  CLK_OUT converter still fails at that crossing and is listed as pending.

## PFD and charge pump

- **Pump bench with the mirrored wiring.** After the loop polarity fix the analog top drives the pump's
  down input from the PFD's up output, but the pump bench still wired up to up, so its static phase
  error and spur belonged to a pump the top does not build. Fix: the bench wires the pump as the top.
- **Pump bench stopped at tt under signoff.** The DC sweep of the pump currents printed "out of range
  for ^" from the kit's poly resistor body in bias_gen while gmin stepping searched one sweep point,
  and the runner, which stops on every ngspice error, stopped, so the spur and static phase error
  rows had no value at tt in the CI run. Fix: the sweep is a slow ramp in a transient (Benches,
  below), which solves the operating point once; no run of the CI of commit 0d50451 printed the
  message. The runner still stops on it.

- **Current per finger depends on nf.** An `nfet_01v8` of 6 by 1 um gave 2.2 % more current with nf 2
  or more than with nf 1, which showed as a fixed up/down mismatch. Fix: replica and main devices use
  nf 2 against nf 20, with finger widths checked to scale exactly (PMOS 8 um, NMOS 6 um).
- **Series isolation switch dropped 0.55 V.** A transmission gate in series with the output is weak near
  mid-rail. Fix: removed, with larger steering switches.
- **Reset pulse of 670 ps.** Two long-channel delay inverters in the reset path. Fix: removed, and the
  gates on the path upsized. The pulse is now 176 to 279 ps over corners.
- **Dump-node offset under mismatch.** The idle current difference flows into the dump node, so its
  holding amplifier needs an input offset to sink it, and the source drains jump by that offset when
  they switch to the output. Four amplifiers in parallel bring the offset to about 10 mV. The static
  phase error still spreads by about 19 ps over three seeds, and a dump amplifier that holds the node
  within 1 mV is the planned fix.

## Benches

- **A locked loop's ppm figure taken for a wrong unit.** signoff refused the 0.071 ppm frequency error
  at tt, a thousandth of the 100 ppm limit, as a figure that seems to lack its unit's prefix (CI run
  of commit 0d50451). The measure is in ppm (tested against a known answer), so the loop bench names
  `freq_error_ppm` under `as_printed`; `signoff sim signoff/hilpll.toml loop --corner tt` then judged
  the row met.

- **Own runs and signoff's in different ngspice modes.** signoff gives ngspice a start-up file with
  `ngbehavior=hsa`; `python3 -m hilpll.bench.NAME --corner C` and the block benches run ngspice with
  no such file, in its default mode. The figures of the two can differ (see the whole transistor loop
  at tt above). Open: the own runs are to use the same start-up settings (`own-runs-mode` in the
  pending list).

- **CI too long for a 2-core machine.** The clean-clone run of commit 8c7c8d0 took 268.8 min of
  CPU time (55.1 min of wall time on 8 cores), so with 2 cores it would take about 134 min, past CI's
  120. The next clean-clone run, of commit 5896992, took 352.3 min of CPU time and 73.6 min of wall time. The cause is the pump bench, which finds the VCO's lock point by timing all 32 bands at mid
  VCTRL in each of its 23 runs (corners and mismatch seeds). At tt that search took 4.5 of the
  bench's 7 min, in two ngspice processes. The planned fix is a bisection over the band code, since
  the mid-VCTRL frequency falls with the code at every corner of that run (17 to 34 MHz a band),
  with the ends timed first so that a rising or short table stops the bench. Open
  (`ci-cpu-time` in the pending list); not built or run yet.

- **Pump current sweep failed under two mismatch seeds.** A DC sweep of the pump output solves the
  whole bench again at each point, and at seeds 13 and 15 the bandgap in it fell back on gmin
  stepping with a singular matrix at its PNP emitters. Fix: the output is swept by a 100 us ramp in a
  transient, which solves the operating point once; at tt the currents agree with the DC sweep within
  0.13 %, and the output capacitance carries under 0.01 % of the pump current.

- **Shared source resistor gave a false PFD skew of 34 ps.** One resistor drove three PFD inputs. Fix:
  one driver for each input.
- **Two pump instances under mismatch compared different random draws.** Fix: up and down are measured
  in one pump, with the drive levels switched between the sweeps.
- **Event-driven models repeat time points.** ngspice writes the same time twice at XSPICE events, which
  the crossing measurement refuses. Fix: the reader keeps the later of the repeated points.
- **Measured ripple amplitude 0.3 % off with a second harmonic present.** A straight-line drift fit
  absorbed part of the harmonic. Fix: the drift slope is taken from the means of whole periods.
