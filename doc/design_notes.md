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

- **First feedback period short at tt (mended).** The first TSPC stage evaluates for as long as its
  2 GHz clock is high. At tt the release reached it 196 ps into a high half, so it toggled on the
  release: `fb_1g` rose 120 ps late, and the first feedback period lasted 7.878 ns, 31.5 tank cycles,
  counted 31. The count was right, because the period itself was short (loop bench at tt on 3a00ffa,
  2026-12-23). The retime block bench had missed this. It moved the tank alone, and the prescaler
  takes its phase at its enable, so it ran only two phases. With the enable moved as well, 4 of 8
  phases cut the first period at every corner (780 to 988 ps against 1000). Fix: `release_sync`
  passes the release to the first stage on a falling prescaler edge. No phase cuts it now at tt,
  ss_hot or ff_cold, and the release comes 82 to 163 ps ahead of the next rising clock. The count
  reads 32 and 32 at all three corners (`signoff sim` of the loop bench on 797e0c7). The first
  feedback edge now trails REF by 0.98, 1.38 and 0.86 ns in the whole transistor run (tt, ss_hot,
  ff_cold), and by 0.80 to 1.62 ns over eight phases of the retime bench. The TSPC supply rises by
  61 uA. A release within about 1 ps of a falling prescaler edge (ss_hot, 4.5 GHz, 0.5 ps sweep)
  still resolves late and leaves that first period up to 23 ps off.
- **Whole loop not locked when its reference stepped (open).** `make lock-full` at tt on 3a00ffa
  (run F4) released 598 ps off, and its error rose steadily from -25 ps at 0.2 us to +86 ps at
  0.9 us, so the step came on a loop that was still tracking, and the response differed from the
  model's by 79.87 % of the step. The VCO rail falls 20 mV when the core starts and the LDO's
  integrator brings it back as 22 mV times exp(-t/0.52 us). At -373 to -422 MHz/V of rail pushing
  the oscillator slows 5.9 MHz after the release, and the loop pulls VCTRL down 73 mV to follow.
  A linear loop driven by the run's own rail gives +86 ps at 0.9 us against +85 observed, and with
  the rail frozen -2 ps (analysis of run F4's waveforms, and a 2.5 us VCO-bench run at tt with VCTRL
  held, 2026-12-23). The same recovery follows every wake, and the VCO bench reads its lock point at
  100 to 120 ns, when the rail is still 16 mV low, so the settled oscillator runs about 6 MHz slow
  there. Not mended: a stronger DC correction in the LDO or a constant LDO load across the VCO
  enable, less rail pushing, and a bench that starts the whole loop with the LDO's integrator at its
  oscillating level (`vco-bench-swing`). With the core's rail push cut to -91 MHz/V at tt, run F5
  locked before its step (Runs).
- **VCTRL kicks up when the pump turns on.** On the pump's block bench at tt the pump was enabled
  with both PFD outputs idle into the loop filter and varactor port (new enable step in
  `benches/blocks/charge_pump.spice`, 100 ps edge through a kit resistor). VCTRL moved +3.7 mV at its
  peak and -1.9 mV after 40 ns (-2.0 fC), far below the 70 mV of the settling run
  (`python3 -m hilpll.blockbench benches/blocks/charge_pump.spice tt`: enable_kick_up_mv 3.745,
  enable_kick_down_mv -0.644, enable_step_mv -1.900, enable_charge_fc -2.043, 3.0 CPU min; the inner
  nodes below were read from its `kick.txt`). The enable itself
  upsets the pump's inner loops, though. The down sink starts about 1.5 ns before the up source
  (`dn_s` reaches ground at 0.5 ns, `up_s` rises at 2 ns, because en_b comes through the minimum
  inverter that drives the 160 um enable PMOS). Rising `up_s` kicks `icp_ref` up by 160 mV, and `sense`
  falls from 0.69 to 0.51 V. The dump node, which only four amplifiers of a few uA each hold, goes
  from 0.90 to 1.30 V after 14 ns and to 0.72 V after 39 ns, and has not settled 40 ns after the
  enable. Any PFD pulse in that time connects drains that sit up to 0.4 V above VCTRL to the output.
  With about 0.4 pF of drain capacitance, that is of the order of 100 fC on C2 (1.6 pF), about
  60 mV, which matches the kick. The fix, arming the pump before the release, is in the note on
  the pump's enable below.

- **The PFD missed the reference edge that released it, and the loop ran away.** With the wire
  loads added to the analog top, the whole transistor run at tt released the PFD just after the
  reference edge it had to catch (second review case S2). The first feedback edge then set the
  PFD's down output, and every later cycle the PFD read feedback 7.4 ns early, while the true error
  was feedback 0.6 ns late. VCTRL rose from 0.82 V to the 1.72 V rail in six cycles and the error
  grew to 2 ns; the cycle-by-cycle correction sign read -1 for eight cycles (`signoff sim
  signoff/hilpll.toml loop --corner tt`, 2026-12-22). The earlier runs caught the edge by tens of
  picoseconds. Fix: `ref_retime` releases the PFD on the falling reference edge and the dividers on
  the next rising edge, through a second flop clocked by the inverted reference. The retime block
  bench shows the PFD out of reset 3.89 to 3.92 ns before the reference edge at tt, ss_hot and
  ff_cold, with the dividers' release skew unchanged (46 to 66 ps). The loop bench's release
  request now rises 2 ns before that falling edge.
- **The cycle-by-cycle sign was masked by the filter's charge sharing.** The loop bench read
  VCTRL in the nanosecond before each reference edge and judged each cycle's change against that
  cycle's error. In the whole transistor runs at tt and ff_cold, started with feedback 300 ps late,
  the signs came out -1 -1 +1 +1 +1 +1 -1 -1 -1 (tt) and -1 -1 +1 +1 -1 +1 +1 -1 +1 (ff_cold), so
  the sign figure read 0 (`signoff sim signoff/hilpll.toml loop --corner tt` and
  `python3 -m hilpll.bench.loop --corner ff_cold`, 2026-12-22). The first two cycles went the wrong
  way with the pump's enable (next note). After the large corrections of cycles 3 and 4, C2 shares
  its charge with C1 through R1 (24 ns), which lifts VCTRL by more than the next small pulse lowers
  it. Fix: each cycle's correction is read from the filter's charge, C1, C2 and C3 (with the varactor
  port) times their voltages, which only the pump changes (`measure.filter_charge`); the
  capacitances come from the filter's AC run at the corner.
- **The pump was enabled with the PFD running.** Enabling the pump pushes its dump node about 0.4 V
  away from VCTRL for more than 40 ns, and any PFD pulse in that time carries the source drains'
  charge onto VCTRL. The logic turned the pump on at acquire with the PFD and dividers running since
  the search, and at wake only half a reference period before their release; the loop bench did the
  same 1.5 cycles after the release. Fix: the sequencer arms the pump in a new state ARM, with
  `div_rst_n` holding the PFD and dividers in reset and the preset holding VCTRL, and releases them
  8 logic cycles (128 ns) later; at wake the standby controller turns the pump on 16 reference
  cycles before it releases the dividers. Because the analog top asserts the PFD reset only on a
  falling REF edge, `div_rst_n` falls one logic cycle before `cp_en` rises when the dividers were
  running. The loop bench's transistor runs enable the pump 120 ns before the release request.
  With both fixes the whole transistor run at tt (old release timing, 242 ns) moved VCTRL 3.3 mV
  while armed and read +1 in all nine cycles, the error falling from 754 to 582 ps (scratch run of
  `hilpll.bench.loop.transistor_check` at tt, 2026-12-23).
- **The whole IP ran below the VCO bench's lock point.** The whole IP ran 0.11 to 0.16 % below
  4.0 GHz at the preset. Two causes were found by rerunning the VCO bench's grown-swing run at tt
  (band 14, VCTRL 0.788 V, 250 ns at 10 ps): the analog top's tank wires were sized for 7.2 fF
  without the MIM's edge growth (8.4 fF each), which moved the tank 0.038 %, and the whole IP was
  timed 182 to 242 ns after the kick while the VCO bench reads 100 to 120 ns, where the LDO has not
  finished raising the rail, 0.031 % apart. The real CLK_OUT and feedback converters in place of
  the VCO bench's 25 fF loads moved it only 0.003 %. Fix: every wire MIM of the analog top is sized
  with the edge growth, as in the VCO bench, and the whole IP's tank is timed in the VCO bench's
  window, from the same kick, with the release just after it. The start offset came to -0.037 %
  at tt and -0.017 % at ss_hot, but -0.089 % at ff_cold, where rail, swing and core current match
  the VCO bench's (scratch runs of `transistor_check`, 2026-12-23). A 120 ns VCO bench run at
  ff_cold with VCTRL driven through the loop filter cell, instead of through 1 kOhm, ran 0.067 %
  slower, within 0.015 % of the whole IP, and 0.058 % slower at tt: the filter's C3 holds the
  varactors' control node at the tank's second harmonic, which the bare resistor did not. Fix: the
  VCO bench drives VCTRL through the filter cell in every tuning run (the VCTRL port's admittance
  is still read through the resistor). The start offset then came to +0.014 % (tt), +0.016 %
  (ss_hot) and +0.021 % (ff_cold), and the sign read +1 in every cycle at every corner (scratch
  runs, 2026-12-23). Note that ngspice's
  trapezoidal rule lowers a 4 GHz tank's frequency by about (w h)^2/12, 0.13 % at a 5 ps step and
  0.5 % at 10 ps, so the VCO bench's short runs, the whole IP and the settling run's curve all take
  their frequencies at the same 5 ps step.

- **Two runs at ff_cold stopped on numerics.** In the clean-clone CI run
  of commit 01a45fa the loop bench at ff_cold stopped on ngspice's "singular matrix" warning at node
  xmonitor.sense in the first Newton iteration of the settling run's operating point, which gmin
  stepping then recovered; the bench takes that warning as a failure. Fix: such a warning at a corner
  off 27 C starts the operating point again from the 27 C one, as a failed one already did; the same
  deck then ran clean (scratch rerun of its open run, 2026-12-23). The power-up bench's 10 us ramp at
  ff_cold stopped 6.9 us in, with the varactor model's cosh out of range, after the analog top's
  wire MIMs were resized. Fix: the 10 us and kick ramps take a 20 ns step instead of 50 ns; the bench
  at ff_cold then gave 0.15 % of VREF error and 0.06 % of rail error (scratch run, 2026-12-23, the
  same with 10 ns). The clean-clone CI run of f67aeaa then ran both at ff_cold through (SIGNOFF
  OPEN), the settling run's operating point starting again from 27 C in both of its runs.

- **Correction sign read against zero at ss_hot (mended).** In run CI21 the whole transistor run at
  ss_hot released +5.7 ps from the reference, its nine judged cycles ran from +17.3 to +39.0 ps,
  and the filter's charge rose by 5.5 to 1.1 fC a cycle, the way a leading feedback needs. The pump
  bench puts its zero-drift offset at the lock point at +29.5 ps, so the first five cycles
  corrected toward that offset, and the row, judged against zero, read -1. Judged against the
  offset it would still have read 0, because the four cycles 1.2 to 9.6 ps past it went on pushing
  the same way (CI21's waveforms read again). A line through each cycle's charge against its error
  crossed zero at +43.6 ps at ss_hot and, extrapolated over 50 to 120 ps, at +34.3 ps at tt and
  -28.4 ps at ff_cold, against the pump bench's -13.2 and -19.3 ps. Near lock a cycle moves only a
  few fC, as much as the pump puts on the filter besides its error right after the release, so such
  a cycle cannot show which way the pump is wired. Fix: `measure.correction_signs` judges each
  cycle against its error less the pump bench's offset, taken from the settling run's offset run
  when its VCTRL lies within 5 mV of the whole transistor run's preset and from a run of its own
  otherwise. The whole transistor run's reference edges after the releasing one come 250 ps early
  for six edges and 250 ps late after them, so the feedback first lags and then leads, well beyond
  the offset, and both halves of the pump are judged. At ss_hot the nine cycles read +266.6 to
  +258.7 ps and then -249.3 to -251.0 ps, each moved the charge 34.6 to 44.1 fC the right way, and
  the row reads +1 with every cycle 229 ps or more from the offset (run LB5). A line through those
  cycles' charge crosses zero at +28.5 ps, within 1 ps of the pump bench's offset, while CI21's
  cycles near the offset carried 2.7 to 3.8 fC a cycle more than that line gives. The cause of that
  excess near lock is not separated (`review-arm-settle`). LB9 at ss_hot repeated LB5's transistor
  figures exactly. At tt the cycles
  read +164.7 to +155.7 ps and then -350.4 to -348.1 ps, the row reads +1 with every cycle 169 ps
  or more from the offset of -13.2 ps, and the line crosses zero at -14.5 ps (run LB6). At ff_cold
  they read +344.7 to +315.5 ps and then -192.4 to -181.3 ps, and the row reads +1 with every cycle
  162 ps or more from the offset of -19.3 ps (run LB8). There the line crosses zero at +8.3 ps, but
  the run's VCTRL moved from 0.78 to 0.89 V, over which the pump bench's offsets run from -2.0 ps at
  0.8 V to -20.8 ps at 0.9 V (CI21). The sign's known answers cover lagging and leading feedback,
  both tuning slopes, a reversed pump and offsets of either sign.
- **The settling run's first edge fell where its oscillator's phase put it (mended).** The
  settling run's behavioural oscillator runs through the release, so its first feedback edge came
  1.07 ns (tt) and 1.40 ns (ss_hot) before the reference, which now reaches the PFD through the
  matched path, while the whole transistor run's comes -93 and +6 ps from it (CI21). Fix: after the
  open run the bench moves the oscillator's starting phase so that the first feedback edge after
  the release follows the releasing edge at the PFD by the whole transistor run's release error,
  measured at the same corner, and it stops when the closed run lands more than 20 ps from it.
  The move is read from the open run's later edges. Released in its clock's high half, the last
  TSPC stage rises at once, so the open run's first edge can sit off the oscillator's grid. A
  first attempt that moved by that first edge left it at -1127.1 ps against a target of -93 ps
  (run LB2), and moved by the later edges it landed at -95.7 ps (run LB3). At ss_hot the settling
  run now releases +3.6 ps from the reference against the whole transistor run's +5.7 ps (run
  LB5; +4.9 ps in LB9), at tt -94.6 ps against -93.4 ps (run LB6) and at ff_cold +92.9 ps against
  +92.7 ps (run LB8). The model's own run of the sequence differs from the model by 0.22, 0.01 and
  0.30 % of the step at tt, ss_hot and ff_cold, against 2.43, 2.25 and 2.42 % with the old release.
- **Open settling run at tt stopped on a singular matrix.** In CI23 and again in H1 the open
  settling run at tt met a singular matrix at xmonitor.sense in its transient's first iteration;
  dynamic gmin stepping then converged, but the runner stops on the message, so every loop row had
  no value at tt. At corners off 27 C the bench already starts such a run again from the 27 C
  levels, and at 27 C it gave up. Fix: at 27 C the run starts again once from the body's own
  operating point, found by a plain op, which converges without the message; from its levels the
  transient starts on the same solution, with the supply current within 1e-11 A of the first run
  (H1's deck cut to 2 ns). With it the loop bench at tt ran through and met every row but the second step's (J1).

## Loop model

The model is in `model/` and uses NumPy only. Its linear part takes the pump current into the whole
third-order network (R1 with C1 in parallel with C2, then R3 into C3 and the varactor port), KVCO,
N = 32 and a sampling delay of half a reference period. The edge-by-edge part follows every
reference and divider edge through a tri-state PFD with its reset pulse, advances the three
capacitor voltages exactly between pump events, and integrates the VCO phase on the tuning table.
For a 10 ps step it agrees with the sampled linear loop within 0.1 ps on every cycle (tests).

- **Bandwidth out of its window at ss_hot and ff_cold.** The model bench gives a worst bandwidth of
  0.996 MHz at ss_hot and 2.348 MHz at ff_cold over the locked band's curve from 0.4 to 1.4 V
  (`python3 -m hilpll.bench.model --corner C`, 2026-12-22). The cause is the oscillator's gain
  along VCTRL and over the corners: its segment slopes run from 43.8 to 78.1 MHz/V at ss_hot and
  from 69.3 to 103.6 MHz/V at ff_cold, a ratio of 2.37 across the corners against the window's 2.2.
  At ff_cold the loop locks at 0.773 V, where the gain is highest. Icp times R1 holds 2.92 to
  2.99 V, so the pump and filter are not the cause, and the phase margin stays at 55.8 degrees or
  more. Narrowing the lock window alone mends only ss_hot. With each corner's pump and filter, a
  KVCO of 45 to 95 MHz/V gives 1.02 to 2.17 MHz and at least 51 degrees, so the varactor's gain is
  to be flattened over 0.4 to 1.4 V and across the corners (review case L2). Fixed by the
  seven-slice varactor (VCO, KVCO spread across corners).
- **Cold start timed on a first-order plant.** The logic bench's lock times came from a plant with a
  1 us time constant, so no figure said how long the loop takes from reset. The model bench now
  runs the unchanged logic in Icarus around the edge model on the bands that its survey measured at
  the corner (`hilpll/bench/coldstart.py`), for 3.92, 4.00 and 4.08 GHz. The lock flag follows the
  sequence, 36.864 us at 4.00 GHz and 37.616 us at 3.92 GHz at every corner, and the phase error is
  under 5 ps 6 to 8 us before it (model bench on ad6ce34 at tt and 4308b8a at ss_hot and ff_cold,
  2026-12-23). A band that the search visits and the survey did not measure stops the run. The
  cold start costs about 20 CPU s a corner.
- **Jitter held up by the rail, not the core.** The model's jitter is an estimate from `.noise` and
  the ISF, shaped by the linear loop, because ngspice's devices are silent in transient. It gives
  10.08 ps at ss_hot, 5.34 at tt and 3.91 at ff_cold against 1.5 (model bench on d61ca55,
  2026-12-23). The LDO's rail noise through the rail pushing gives 9.96 ps of the 10.08, and that
  noise is mostly bias_gen's VREF (2.0 uV/rtHz at 10 kHz, 134 nV/rtHz at 1 MHz). The pump, divider
  and filter resistors give 0.16 to 0.21, 0.09 to 0.11 and 0.07 to 0.08 ps. Fixed by cutting the
  core's rail push at its cause (VCO, rail and gate pushes set by the core's sizes), which brings
  the jitter under 1.5 ps at every corner.
- **Relock held up by the rail's collapse in standby (open).** In standby the LDO is cut off and
  the rail collapses to 0.003 to 0.086 V. At wake it charges back and overshoots +130 to +142 mV at
  the dividers' release, so with -513 to -619 MHz/V of rail pushing the tank runs 73 to 88 MHz slow,
  the loop slips cycles, and the relock took 4.6 to 8.5 us against 3 us (model bench's relock at
  105 C on 41adc9e, 2026-12-23). The droop (0.39 to 0.43 mV in 1 ms from 13 to 15 pA) and the VCO's
  start cost little: with the rail's error left out the relock takes 0.236 us. The bias run now
  loads the rail with the core current that the VCO bench measures, in place of a fixed 400 Ohm.
- **LDO standby regulator tried and taken out.** A 2 uA standby regulator in the LDO (a pair biased
  from VREF whose feedback side sinks from the rail, driving a regular-threshold pass), the
  integrator preset to the rail in standby, and the reference filter changed from 1 MOhm and 1 pF
  to 100 kOhm and 10 pF held the rail at 1.000 to 1.028 V in standby and brought the relock to
  2.276, 3.180 and 1.452 us at tt, ss_hot and ff_cold with the core's current as the load, the
  jitter at ss_hot from 10.08 to 4.75 ps and the phase noise there to -91.4 dBc/Hz (branch
  `ldostandby`, 6ef92fe; model and pn benches of the clean-clone CI run of 4f5bcb3). In that run the
  loop bench stopped at tt on a singular-matrix warning in the settling run's operating point
  (node `xmonitor.sense`) and at ss_hot on an overflow in the whole transistor run, and VREF took
  20 to 30 us to settle as it charged the 10 pF filter. The merge was reverted, and the cause was not
  separated before the session ended. Two more faults of that design are open: the VCO's tap divider
  pulls the whole IP's standby rail to 0.32 to 0.35 V against the 2 uA regulator, and with the
  integrator preset a wake at no load overshoots 104 to 205 mV.
- **`.noise` wrote only totals.** ngspice's `noise` command writes each device's density only when
  its points-per-summary argument is given, so a sweep without it lost every source. Each sweep
  now ends in that argument.
- **Divider delay follows the raw supply.** The feedback edge moves 0.48 to 1.15 ps per mV of the
  1.8 V supply (model bench, supply part, same runs), against the architecture's 0.03 ps/mV, so the
  divider alone puts the supply-jitter stretch row out of reach (review case L9). No fix has been
  tried (`stretch-rows`).
- **Varactor wells counted twice in the supply gain (review case P4).** The VCO's part of the
  supply jitter added the wells' transfer from the supply, times KVCO, to a rail push that is read
  on the whole VCO with its wells biased from the pushed rail, so the wells' move at their DC share
  of the rail (0.589: two wells on vss, six on the 3/8 tap, six on the rail) was in both. The same
  AC run shows the wells moving beyond that share at 1 MHz (the tap at 0.032 V/V, 40 degrees off
  the phase of the rail's 0.036 V/V at tt), and that part has no other path into the figure. Fix:
  the wells add only their move beyond the DC share, which the bench reads from the operating
  point. With the rail and gate pushes of run CI19 and the supply's AC run (PH12), the VCO's supply
  gain falls from 23.12 to 21.60 MHz/V at tt, 19.99 to 18.50 at ss_hot and 26.66 to 25.56 at
  ff_cold. The model bench was not run again, so `stretch-rows` keeps CI19's figures.
- **Wake bench.** The relock run at 105 C now wakes the blocks on transistors. bias_gen, the LDO,
  vco_trim, the loaded VCO, the charge pump, the PFD held in reset and the loop filter start awake at
  the lock point's VCTRL, go to standby for 1 us and for 1 ms, and wake with `bias_lp`, `vco_en` and
  the pump's enable at the standby controller's times. Each standby time takes three runs. The
  standby run has no oscillating tank, and its final levels start the other two. The first wake run
  holds every transistor at the VCO bench's 10 ps step up to the pump's enable. The second runs to
  3 us at a 1 ns step with a kit resistor drawing the core's grown current in place of the VCO,
  and the frequency at 1 and 3 us is its rail, vtrim and VCTRL moves times the grown-swing pushes.
  Bandgap nodes held by `.ic` stalled the first time step at ss_hot, and the varactor model's inner
  nodes held there drove its cosh out of range. So only the nodes that store charge are held, and
  the rest only guide the operating point.
- **Tank started after the pump's enable.** With the wake at 25 cycles the pump came on 80 ns after
  `vco_en`. After 1 us of standby at ss_hot and 105 C the tank starts 197 ns after `vco_en` and
  comes within 0.1 % of its locked frequency at about 260 ns, and at tt it starts at 91 ns and comes
  within 0.1 % at about 160 ns (run `w_dev`, the wake bench with the pump's enable at 400 ns, at
  ss_hot and tt, 105 C, on the tree that became cbf17cd, 2026-12-24). From the standby operating point, as the old decks started, it took
  59 to 63 ns at ss_hot. The waking state now lasts 53 cycles, so the pump comes on at 304 ns and
  the dividers are released at 432 ns, 224 ns later than before at every wake.
- **Wake figures on main's circuits.** Run `w_m_ss_hot` (`runbench3.sh`, model bench at ss_hot on
  cbf17cd) and runs `w_m105_tt` and `w_m105_ff_cold` (the same steps with `--at temp=105`, on
  368155f, which changes only a time-out and printed text), all at 105 C on 2026-12-24. The
  frequency error is the tank's own at the pump's enable, and the rail error is the largest from the
  pump's enable to 3 us.

  | Corner | Tank start after 1 us, 1 ms | Frequency error at the pump's enable after 1 us, 1 ms | Rail error | VCTRL at the release after 1 us, 1 ms | Relock |
  |---|---|---|---|---|---|
  | ss_hot | 197, 90 ns | +0.032, +0.011 % | 6.45 mV | −0.43, −3.98 mV | 1.684 us |
  | tt | 91, 58 ns | +0.058, +0.024 % | 11.45 mV | −0.54, −3.75 mV | 1.740 us |
  | ff_cold | 48, 39 ns | +0.060, −0.049 % | 48.79 mV | −0.74, −5.61 mV | 1.772 us |

  The rail row fails on main's LDO, which is cut off in standby. The rail falls to 1 to 32 mV in
  1 ms, overshoots to 1.23 to 1.25 V some 60 to 80 ns after the wake, is still 74 mV high at
  0.2 us at ff_cold after 1 ms, and is 1 to 4 mV low at 3 us. The LDO's standby regulator is the fix. VCTRL
  ends 3.8 to 5.6 mV low after 1 ms against 0.43 to 0.48 mV from the leakage sweep, whose deck holds
  VCTRL from a source and has no varactor. Its cause is not separated. The model's relock now takes
  the bench's move at the release in place of the leakage alone for the standby times run.
- **Relock after the wake bench.** The relock is now 1.684, 1.740 and 1.772 us at ss_hot, tt and
  ff_cold against 3.292, 2.684 and 1.940 us in CI18, although every wake is 224 ns longer. The old
  bias deck woke from the standby operating point without the VCO, trim and CML loads and read the
  rail 133 to 155 mV high at 0.2 us. The wake bench reads it 6 to 74 mV high there and under 6 mV
  off from 1 us on. Why the two decks differ so much is not separated.
- **Wake bench's CPU time.** The wake runs took 874, 743 and 743 CPU s at ss_hot, tt and ff_cold
  (the runs above, ss_hot's beside a loaded machine) against 146, 145 and 123 CPU s for the old
  decks in CI18, about 10 to 12 CPU min more a corner against an aim of 3. The two all-transistor
  runs to 305 ns cost most of it. They grew with the wake's length, and no equal cut has been
  found. The model bench's run at 105 C now takes 15 to 17 CPU min, so its time-out is 45 min.
- **Bandwidth from the pump's DC current.** The linear loop took the pump's DC current at each lock
  point, while near rest the PFD and pump put up to 1.8 times that charge on the filter per
  picosecond of offset (PFD and charge pump, gain at rest). Over a 100 ps step the extra gain
  averages out, so the settling run's 100 ps comparison did not show it. Fix: the pump bench prints
  the gain at rest, the charge per second of offset through the zero from offsets 10 ps apart, at
  its levels and its lock point against the DC current there (rows `pump_rest_gain_ratio_high` and
  `_low` of the project's own, 0.75 to 1.15, the bounds that keep the bandwidth window at ff_cold's
  highest and ss_hot's lowest point); the model bench runs the same measurement at each lock
  point's VCTRL, and its linear part takes that gain for the bandwidth, crossover, phase margin and
  the jitter's loop shaping, while the edge-by-edge part keeps the DC currents; and the settling
  run takes a second reference step of 10 ps after its 100 ps step's window, compared with the
  model over the same two steps (`model_agreement_small_step`, within 20 %). On the pump as it
  stands the bandwidth reads 2.621 MHz at tt and 3.211 MHz at ff_cold, and the small step 28.9 % at
  ff_cold (runs RG6, RG5, RG7). The gain run holds the PFD in reset until 1 ns through a kit
  resistor, because a flop that left the operating point set gave a 1.3 ns pulse before the first
  edge and moved the gain by 2.8 % from run to run (RG1). Each response to the second step is read
  from its own level over the ten cycles before it, where the first step's slow tail still lies:
  read from the locked level, the model against itself gave 14.7 %, and this way 0.26 % (RG7).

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
  filter on VREF inside the LDO, first 1 MOhm and 1 pF, now 500 kOhm and 10 pF (see the reference
  filter entry below).
- **Rail climbing in standby.** The low-threshold pass device leaks 19 uA at ff and 105 C. Fix: a
  regular-threshold cut switch in series. The rail is now held in standby by a standby regulator
  (see the entry below).
- **VCTRL monitor oscillated.** Its threshold forcing loop had no compensation, and a threshold node
  floated while the switches changed over. Fix: 1 pF of compensation and 50 fF hold capacitors.

- **Latched bandgap is not a stable state.** The whole IP's operating point had been seen with VREF at
  1.72 to 1.78 V and the rail at 0.37 V, so the loop bench held the bias at a state powered up
  alone. The power-up bench ramps the whole IP from 0 V in 10 us and in 1 ms with the logic in
  reset and no initial conditions. At tt, ss_hot and ff_cold, and at the ss_cold and ff_hot_low
  crossings, VREF settles to 0.9955 to 1.0055 V every time. A third run pulls the bandgap's mirror
  gates to ground for 2 us, which puts VREF at 1.63 to 1.84 V, and VREF returns within 1 % in 2.5 to
  4.2 us (powerup bench, `python3 -m hilpll.bench.powerup --corner C`, 2026-12-22). The latched
  level is a solution that gmin stepping can reach, but the circuit does not hold it, so the
  start-up circuit was left as it is.
- **Operating point stopped at ss and 1.70 V.** The VCO bench's operating point at ss_hot with the
  supply at 1.70 V stopped on "singular matrix: check node xbias.ptat_top", although gmin stepping
  then solved it with VREF at 1.0055 V. The node only joined the 75.6 um lift strip and the 17 um
  PTAT strip of branch b, and the kit's xhigh_po model scales its voltage coefficient with
  1/length, so the short strip is the likely cause (not isolated). Fix: the two strips are one strip
  of 92.6 um. VREF moves by -0.1 to -0.4 mV, the operating point solves from 1.60 to 1.75 V at
  ss_hot, and the bias_gen block bench keeps VREF within 1 % down to 1.45 V.
- **Rail 7 % high at ff and 105 C with the VCO off (open).** At the ff_hot_low crossing the rail
  settles at 1.0727 V after power-up while VREF is 1.0024 V (powerup bench). In its operating point
  the pass gate sits 0.15 V below its source and the integrator is at its floor, so the DC loop,
  which can only pull the gate down, has no effect. The idle rail then follows the fast amplifier's
  residual gate current. This was read from one operating point and is listed
  (`crossing-ldo-idle-rail`).

- **Rail held through standby.** The LDO was cut off in standby and the rail collapsed to 0.003 to
  0.086 V (review case M5). The low-threshold pass stays cut, and a standby regulator now holds the
  rail: a pair biased from VREF (about 2 uA at tt) whose reference side feeds a regular-threshold
  PMOS diode and its copy, the standby pass, while its feedback side is a diode on the rail and
  sinks the other half. The pair reads the unfiltered VREF, so its start and stop leave the
  reference filter alone. The earlier 1 uA drain from VREF is gone. With the tails off the rail's
  only load is leakage, and at ff and 105 C the gate diode leaked 0.3 uA from the gate (pulled to
  vdd) through the cut source and the pass into the rail, more than the pair's margin, so the rail
  sat 16 mV high. Fix: a regular-threshold switch opens the gate diode's source in standby. A
  forced 1.0 V rail then takes 13 nA from the LDO at the ff_hot_low crossing (scratch operating
  point on 7ea2a3b's LDO, 2026-12-24). The ldo block bench now loads the rail with 1.9 mA through
  two kit strips (the core) before standby and from the wake, and holds standby for 80 us. Figures
  on 0b71e90 (`python3 -m hilpll.blockbench benches/blocks/ldo.spice C`, 2026-12-24):

  | Corner | Rail in standby (V) | Drift at its end (mV/us) | LDO supply in standby (uA) | Error at 0.2 / 1 / 3 us (mV) | Overshoot from 0.2 us (mV) |
  |---|---|---|---|---|---|
  | tt | 0.9989 | -0.018 | 4.29 | -21.8 / -5.2 / -1.3 | 0.020 |
  | ss_hot | 0.9999 | -0.041 | 3.37 | -17.3 / -6.2 / -1.4 | 0.027 |
  | ff_cold | 0.9927 | -0.004 | 5.49 | -23.0 / -3.2 / -1.2 | 0.012 |
  | ff_hot_low | 1.0007 | -0.016 | 4.68 | -17.9 / -4.1 / -1.6 | 0.015 |

  The errors are read against the rail's level 18 to 20 us after the wake. The rail dips 58 to
  129 mV in the first 50 ns, while bias_gen restarts `nbias` and the fast amplifier's tail with it.
  The 4.29 uA at tt (7.7 uW) goes in the standby table's LDO line. The same runs give 46.1, 38.0
  and 41.7 dB of PSRR at 1 MHz at tt, ss_hot and ff_cold, and 27.3 dB at the ff_hot_low crossing,
  where the LDO of 1c1a8c5 gives 25.5 dB (and 38.2 dB at tt) on the same bench's supply rejection
  (run by hand on an archive of 1c1a8c5). The VCO's tap divider is still on
  in standby in this tree, and it draws about 7 uA, more than the standby regulator can source, so
  the whole IP's standby rail waits for that divider to be switched off.
- **Integrator preset.** Left idle in standby, the integrator sat at its no-load level and took 2 us
  to climb to its level at the core's current after the wake, so the rail was 9 to 24 mV low at
  1 us. The integrator now rests at the rail through a switch in standby, 0.05 to 0.1 V under its
  level at 1.9 mA, because every wake brings the core on. A wake at no load will overshoot (the
  earlier attempt measured 104 to 205 mV), and the first 60 ns of every wake are such a wake
  (next entry).
- **Rail rise at the wake (open, `wake-rail-rise`).** From the true standby state the rail climbs to
  1.12 to 1.21 V some 35 to 65 ns after the wake, and the cause is the LDO's hand-over, not the
  start deck. At the wake the standby switch closes the integrator's inject path at once, and the
  integrator, preset to the rail, pulls the pass gate from vdd to 1.0 to 1.2 V within 20 ns. The
  fast amplifier that should hold the gate back has its tail on `nbias`, which bias_gen's beta
  multiplier brings to 0.5 V only 27 ns (ff_cold), 39 ns (tt) and 56 ns (ss_hot) after the wake.
  Until then nothing pulls the gate up but the gate diode and the 40 kOhm gate resistor, so the pass
  sources 0.85 to 1.33 mA into the rail's 280 pF. The core draws 0.07 to 0.11 mA over that time,
  because its tank has not started, so at ss_hot the rail rises about 4.2 mV a nanosecond. Once
  `nbias` is up the fast amplifier shuts the pass within 10 ns, and the core's current brings the
  rail down as the tank grows. VREF moves 21 to 23 mV at the wake, but the amplifiers read the
  filtered copy, which moves under 0.1 mV. The trim DAC draws its 0.9 mA from the 1.8 V supply, not
  the rail. The standby controller turns `bias_lp` and `vco_en` on the same edge, as the deck does,
  so the deck matches the real wake. The integrator preset assumed that every wake brings the core's
  current at once, but the core draws little until its tank grows, so each wake is a wake at no load
  for its first 60 ns. The LDO's block bench draws its 1.9 mA through kit strips from the wake on,
  which is why it reads the same 50 ns as a dip.

  Start deck of the VCO bench without its stop, band 8 at ss_hot, 15 at tt and 24 at ff_cold,
  code 8, VCTRL 0.9 V (runs W1), and the wake bench's all-transistor wake after 1 us of standby at
  105 C on each corner's process and supply, at the corner's own lock point (runs W2). Times are
  after the wake.

  | Run | Rail in standby (V) | Peak (V) at (ns) | LDO current, core current, 15 to 50 ns (mA) | Tank at 0.2 V (ns) | Rail at 299 ns (V) |
  |---|---|---|---|---|---|
  | W1, ss_hot | 0.9993 | 1.2125 at 64.9 | 1.33, 0.066 | 123.2 | 0.9736 |
  | W1, tt | 0.9988 | 1.1696 at 48.1 | 1.27, 0.094 | 95.5 | 0.9775 |
  | W1, ff_cold | 0.9926 | 1.1199 at 35.0 | 0.85, 0.110 | 75.2 | 0.9787 |
  | W2, ss_hot | 0.9669 | 1.1455 at 65.1 | not written, 0.066 | 123.5 | 0.9731 |
  | W2, tt at 105 C | 0.9731 | 1.1492 at 49.1 | not written, 0.231 | 88.3 | 0.9788 |
  | W2, ff_cold at 105 C | 0.9789 | 1.1432 at 37.8 | not written, 0.637 | 60.0 | 0.9878 |

  The wake bench's tank run shows the same rise, 164 to 179 mV over its standby level. Its rail row is
  read from 304 ns on, in the run where a resistor draws the core's current from the enable, so
  neither run's rise is judged by a row. The peak stays under the 1.8 V devices' rating, but the
  start runs count on it: the core starts 15 to 21 ns sooner than with the rise removed at ss_hot
  and tt (W1 against W3), so the start rows and the wake's 304 ns budget are read on a rail that
  the design does not intend. The rail is back within 10 mV of its standby level 83 to 138 ns
  after the wake.

  Proposed fix, not built: the inject path's switch takes `nbias` on its gate in place of the
  standby inverse, so the integrator drives the gate only as far as the fast amplifier's tail is
  up. At the switch's present 4/0.15 um its resistance added to the 6 kOhm and the rail sat 13 to
  16 mV lower at 299 ns (W3). At 16/0.15 um, four fingers, the rise falls to 21.5, 28.0 and
  32.5 mV at ss_hot, tt and ff_cold, the rail at 299 ns rises by 1.5 to 3 mV and the start comes
  4.7 to 15.9 ns later (W4). But a load drawn from the wake on, as in the LDO's block bench, then
  meets a pass held off until `nbias` is up: at ss_hot the rail dips 280.9 mV against 58.1, reads
  19.1 mV low at 0.2 us against 17.3, and the PSRR at 1 MHz falls to 37.2 dB from 38.0 (W6
  against W5). So the switch alone trades the rise at a wake without load for a deep dip at one
  with load. A fix that keeps both needs the fast amplifier alive when the inject path closes, by a
  faster restart of `nbias` or a tail that runs from VREF through standby as the filter's buffers
  do, and neither was tried. The start rows, the wake and power-up benches were not run on any
  variant.

  | Run | Switch | Peak over standby at ss_hot, tt, ff_cold (mV) | Tank at 0.2 V (ns) | Rail at 299 ns (V) |
  |---|---|---|---|---|
  | W1 | 4/0.15 um on the standby inverse | 213.2, 170.8, 127.3 | 123.2, 95.5, 75.2 | 0.9736, 0.9775, 0.9787 |
  | W3 | 4/0.15 um on `nbias` | 0.6, 14.0, not run | 144.0, 110.0, not run | 0.9610, 0.9620, not run |
  | W4 | 16/0.15 um on `nbias` | 21.5, 28.0, 32.5 | 139.1, 107.0, 79.9 | 0.9758, 0.9803, 0.9802 |

- **Reference filter and its precharge.** The rail's noise was bias_gen's VREF through a 1 MOhm and
  1 pF filter (128 of 132 nV/rtHz at 1 MHz at ss_hot, review cases M4 and M14). The filter is now
  500 kOhm and 10 pF (32 kHz). A filter shorted onto the bandgap's 2 uA output would take 20 us or
  more to charge, so two buffered copies of VREF work on it instead: one sources only when the filter
  lies about 4 mV below VREF, the other sinks only when it lies 4 mV above. A mirror skewed 1.1 to 1
  in each sets that window, so in lock both are off and add no noise, and no signal opens them. The
  first version with a 1 MOhm resistor, the sourcing side only and a tail on `nbias` failed three
  ways. The tail restarted at the wake and pulled the buffer's output low for 50 ns, which lifted the
  filter 6 mV. VREF itself jumps 25 mV for about 50 ns at the wake, which also started it. And the
  powerup bench's kick dragged the filter up with VREF to about 1.5 V, and it came back through the
  resistor into VREF in 47 us (ldo block bench and powerup bench at tt, run by hand on the working
  trees of bdc7274 to 3b83474, 2026-12-24). Fixes: tails from VREF that run through standby, the buffers reading
  VREF through 500 kOhm and 1 pF, the sinking side, and 500 kOhm in place of 1 MOhm so that the rail
  meets the bias-wait row below at ss_hot (1.47 % with 1 MOhm, powerup bench run by hand on the
  working tree of 7ea2a3b). The amplifiers' inputs still move the filter 1.7 to 2.4 mV at standby
  entry and 2.3 to 3.2 mV at the wake (ldo block bench), and that is the rail's remaining error at
  3 us. Under mismatch the window is narrow: over 20 seeds at tt
  (operating point of bias_gen and the LDO with a 526 Ohm load, on 0b71e90 with scratch decks) the
  filter sits within 0.13 mV of VREF in 19, and in seed 17 it sits 1.1 mV above with the sourcing
  side's output at 1.14 V, partly on. Its effect on the rail's noise was not run.
- **Rail noise with the filter.** The pn bench at ss_hot gives 34.9 nV/rtHz on the rail at 1 MHz,
  19.1 of it bias_gen's VREF, at -42.9 MHz/V of rail pushing, so the rail's sources sum to
  -120.1 dBc/Hz against the budget of -112 (8.1 dB of margin). The whole phase noise is -108.3 dBc/Hz
  against the specification's -102 (run r_pn_ss, `signoff sim signoff/hilpll.toml pn --corner
  ss_hot` on 0b71e90, 2026-12-24, 6.96 CPU min against 5.74 in CI18, with every part of the bench
  about 20 % slower while other sessions' runs shared the machine). The rail pushing read
  -45.7 MHz/V in CI18 with the 1 MOhm and 1 pF filter. The LDO's own devices now give about
  29 nV/rtHz, the largest part of what is left.
- **Relock with the rail held.** The model bench's relock at ss_hot and 105 C takes 0.724 us against
  3 us (3.292 us in CI18). Its bias run holds the rail at 0.999 V in standby, and after the wake
  the rail is within 1 % of 1.0038 V in 0.149 us and off by +9.12 mV at 0.2 us, +2.42 mV at 1 us
  and -0.02 mV at 3 us, so the tank is 0.39 MHz off at the release (run r_model_ss, `signoff sim
  signoff/hilpll.toml model --corner ss_hot` on 0b71e90, 2026-12-24). The bench took 23.6 CPU min
  for its two parts against 20.0 in CI18; its grown-swing and lock-point runs were 13 to 20 % slower
  on the loaded machine, and its wake runs took 225.7 CPU s against 146.3, so part of that rise
  comes from the LDO's new devices (not separated). The relock's bias run loads the rail with one
  kit strip of the length for the VCO bench's core current, and in the ldo block bench one such
  strip of 2.327 um draws about 1.0 mA at 1.0 V rather than 1.9 mA, because its contacts count
  too, so that bench uses two. At the lighter load the preset integrator lifts the rail after the
  wake (+5.1 mV at 0.2 us in the ldo block bench with one strip at ss_hot, by hand on 804991f),
  which is the sign that the relock run shows.
- **VREF's mismatch spread (open).** Operating points of bias_gen over 20 mismatch seeds at tt give
  VREF a spread of 7.0 % sigma (0.874 to 1.093 V). The bandgap mirror dominates: its four devices at
  9 times the area (W 6 um, L 12 um) give 3.3 %, at 16 times (W 8 um, L 16 um) 3.0 %, and with the
  amplifier's pair and loads also at 9 times the area 2.75 % (0.948 to 1.045 V). The amplifier alone
  at 9 times changes nothing (7.0 %). With the mirror at 9 times and the amplifier at 9 times, one
  seed's operating point fell into the latched state (1.747 V). The rest of the spread is in the
  resistors and the PNP devices, which were not tried. These were scratch copies of the cell
  (2026-12-24), bias_gen is unchanged, and the start-up time with the larger mirror was not run.
- **Loop bench's settling run stopped at tt.** On 804991f the loop bench at tt ran its
  whole transistor run (correction sign +1 in every cycle) and then stopped in the settling run's
  first, open-loop deck with "Timestep too small; time = 2e-09" at node `vrst_src#branch` (run
  r_loop_tt, `signoff sim signoff/hilpll.toml loop --corner tt`, 18.1 CPU min, 2026-12-24).
  That deck holds no LDO. The same deck stops in the same way with main's cells in place of this
  branch's, and it runs through when VCTRL's start level is moved by 79 uV or when the behavioural
  oscillator's frequency table is CI18's, so the stop comes from the oscillator's first half period
  landing on the reference's first edge at exactly 2 ns. Only the bias levels held from the bias
  start-up run and the VCO bench's fit, which follow the new LDO by a few hundred microvolts, differ
  from CI18's deck. Shorter runs, a 0.1 ns step, and other output delays of the oscillator did not
  clear it (scratch decks copied from the run, 2026-12-24). Fix: the behavioural oscillator now
  starts a quarter cycle in (`init_phase=90`), so at lock its edges fall between the reference's.
  The loop bench then met every row at tt, ss_hot and ff_cold (runs S16, CI19 and CI20).
- **Loop bench at ss_hot with the new LDO.** Every row is met: 1.314 ps of wander and 9.33 ppm
  (1.380 ps and 8.68 ppm in CI18), 11.56 % of model agreement, 32 tank cycles in every feedback
  period, the correction sign +1 in every cycle and a start offset of -0.019 % (run r_loop_ss on
  804991f, 2026-12-24). The whole transistor run reached its end with no overflow and the settling
  run's operating point solved, the two stops of the earlier standby regulator. The bench took
  24.9 CPU min against 18.5 in CI18: its whole transistor run 15.8 against 10.5 and its settling run
  7.1 against 5.9, while its lock-point runs took the same time as in CI18 (1.91 against 1.93), so
  the new LDO costs about 5 CPU min a corner in the whole transistor run. Its cause (the filter's
  slow nodes or the buffers' high-impedance outputs) is not found, and no equal cut was made.
- **Rail at the end of the bias wait.** The powerup bench reads the sequencer's bias wait from
  `rtl/sequencer.sv` (375 cycles of the 62.5 MHz logic clock, 6.0 us), starts it when the supply
  reaches its level, and prints the rail's error from its settled level at its end in the 10 us and
  1 ms ramps (row `powerup_rail_bias_wait`, at most 1 %). Figures on 0b71e90 (runs r_pu_tt,
  r_pu_ss_hot and r_pu_ff_cold, `signoff sim signoff/hilpll.toml powerup --corner C`, 2026-12-24):

  | Corner | Error at the wait's end (%) | Rail settles (us) | VREF settles (us) | Rail back after the kick (us) | CPU min (CI18) |
  |---|---|---|---|---|---|
  | tt | 0.521 | 13.22 | 11.49 | 6.64 | 1.25 (1.18) |
  | ss_hot | 0.699 | 14.64 | 12.52 | 8.48 | 1.33 (1.27) |
  | ff_cold | 0.444 | 12.56 | 11.20 | 4.88 | 1.12 (1.01) |

  The 1 ms ramp's error at the wait's end is 0.03 to 0.04 %.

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
- **Tuning measured before the tank settles.** The VCO bench timed the tank 2.5 to 5 ns after a
  10 mV kick. The kick also sets 4.4 mA in the coil (20 mV across its 4.57 Ohm), so the tank swings
  1.59 V peak to peak within a few nanoseconds, and the frequency then falls by about 0.4 % over the
  next 100 ns. A 400 ns run at tt (band 15, VCTRL 0.9 V, bias_gen, no wire loads, 5 ps step) gave:

  | window | frequency | swing p-p | tank mean (p) | MN gate | rail | core current |
  |---|---|---|---|---|---|---|
  | 0 to 10 ns | 3.99376 GHz | 1.587 V | 0.459 V | 0.813 V | 0.998 V | 1.92 mA |
  | 60 to 70 ns | 3.97953 GHz | 1.621 V | 0.432 V | 0.841 V | 0.985 V | 2.07 mA |
  | 380 to 390 ns | 3.97531 GHz | 1.651 V | 0.434 V | 0.843 V | 0.993 V | 2.09 mA |

  Cause: at full swing the tank's mean level drops about 55 mV below its operating point (0.490 V).
  Through Cc (1.6 pF) this first pulls MN's gate 30 mV below vtrim (0.844 V), and Rbias (8 kOhm)
  recharges it over about 60 ns. As the gate comes back, the core current rises 8 %, the swing grows
  and the frequency falls 0.36 %. The larger current pulls the rail 12 mV down. The LDO's integrator
  (3 pF) then raises it again slowly, by 8 mV from 60 to 390 ns, and the frequency falls a further
  0.1 % (about 0.5 MHz per mV of rail). VREF (1.005 V) and nbias (within 2.4 mV) do not move, so the
  bias is not a cause. Fix: every tuning figure is scaled to the grown swing by a ratio measured in a
  long run at the locked band (grown frequency over 100 to 120 ns against the same run's first
  nanoseconds). The scaled VCTRL is confirmed by a short run, and where the ratio changes with VCTRL
  (0.3 % a volt at ss_hot) a second long run is made at the new VCTRL. Grown-to-early ratios from
  this session's runs: 0.9949 (tt), 0.9930 (ss_hot), 0.9971 (ff_cold). The rail is still rising at
  240 ns (0.3 mV per 10 ns at tt). From 100-120 ns to 180-240 ns the ratio falls a further 0.029 % at
  tt, 0.050 % at ss_hot and 0.032 % at ff_cold (240 ns runs at 10 ps: tt at band 15 and VCTRL 0.9 V, ss_hot at band 10
  and 0.742 V, ff_cold at band 19 and 0.774 V). A
  settled value over microseconds has not been run.
- **Lock point search.** Reading all 32 bands at mid VCTRL cost 4.5 CPU min at tt and was repeated by
  every pump run. Fix: a bisection over the band code (7 runs), since the mid-VCTRL frequency falls
  with the code at every corner. The search stops if the frequencies do not fall or 4.0 GHz lies
  outside the end bands.
- **Bias in the tuning runs.** The tuning runs took an ideal VREF and an ideal 20 uA into nbias,
  because bias_gen's start-up made the transient's operating point fall back on gmin stepping. Fix:
  every run is seeded with the bench's own operating point and holds the bias nodes there until the
  transient starts. No run needs gmin stepping, and bias_gen adds about 25 % to a run.
- **Slow start from enable (mended by the trim DAC fed from the filtered vref).** In standby p and n float up to the rail while MN's gate is held low,
  so on wake Cc must swing about 1.4 V through Rbias. Start takes 137 ns at tt and fails within 400 ns
  at ss_hot with trim code 0. A bleed from p to ground or a smaller Rbias are the candidate fixes.
  On the rail-fed DAC (below) a start run at ss_hot, code 0, band 16 and VCTRL 0.9 V, read node by
  node (run T0), shows the cause in full. MN's gate reaches 0.30 V 10 ns after the enable, 0.58 V
  at 40 ns, 0.71 V at 100 ns and 0.79 V at 245 ns, because each step up turns MN on, pulls the tank
  down and, through Cc, pulls the gate back, so Rbias·Cc (13 ns) is stretched by MN's gain. The
  tank's level falls from 1.10 V at 20 ns to 0.40 V at 220 ns, its swing stays under 5 mV until
  240 ns and reaches 0.2 V at 276 ns. The rail sags to 0.943 V by 245 ns as the core's current
  climbs. The DAC's range cannot mend this: code 8, with 1.37 times code 0's DAC current, still
  takes 213 ns at ss_hot, which leaves no margin to the row's 250 ns. A bleed on p draws MP's current from the rail in standby, so the candidate
  left is the architecture's Rbias bypass at the wake, timed by the logic's count rather than by
  an RC. On the DAC fed from the filtered vref (below) every code starts from standby within
  186.2 ns at the corners, 183.6 ns at ss_cold and 72.2 ns at ff_hot_low without a bypass (runs T16
  and T20).
- **Trim DAC replica and supply (review cases P2, P3, P4, M16), tried on branch trim and not
  merged.** The rail-fed DAC below was merged once and taken out before the landing, because vtrim
  follows the rail at 0.427 V/V: the wake's frequency error at tt and 105 C read 0.1130 % against
  0.1 %, the relock at ss_hot 3.340 us and the whole IP's start offset at ss_hot 0.0789 % against
  0.05 % (review case Q1, review runs R2 and R5, loop bench run I3 on 7a278e0). The cell, the VCO
  bench's start rows and the tuning tables on main are those from before it (`trim-dac`). The
  DAC's replica diode was
  W 10 um at L 0.3 um beside an MN of L 0.15 um, so MN's current ran 7.7 to 14.0 times the
  replica's over the corners, and the DAC ran from the raw 1.8 V, so vtrim followed the supply at
  0.118 V/V at 1 MHz at ss_hot. Fix: the replica is two of MN's sixteen 5 um fingers at L 0.15 um,
  and the branches hang from the 1.0 V rail through low-threshold PMOS switches (a regular PMOS has
  about 0.9 V of threshold at ss and -40 C), each gated by a NAND of its bit and the enable, so no
  header sits in series with the 0.15 V that the resistors get. The branch lengths were set for
  1.79 mA of core current at code 8 at tt. Each attempt, at tt, band 15 and VCTRL 0.858 V, read
  over 40 to 50 ns of a 50 ns kicked run at a 10 ps step (runs T0):

  | Attempt | Base, MSB resistor (high_po_1p41) | DAC at code 8 (DC point) | Core at code 8 | Frequency |
  |---|---|---|---|---|
  | Old cell | xhigh_po_1p41 5.64 um, 8.4 um from 1.8 V | 181 uA | 1.783 mA | 4.00047 GHz |
  | 1 | 9.7 um, 16.8 um | 134 uA | not run | not run |
  | 2 | 3.9 um, 6.72 um | 222 uA | 1.683 mA | 4.00708 GHz |
  | 3 | 3.1 um, 5.38 um | not run | 1.724 mA | 4.00434 GHz |
  | 4 | 2.5 um, 4.37 um | 268 uA | 1.761 mA | 4.00192 GHz |
  | 5 (kept) | 2.1 um, 3.7 um | 285 uA | 1.789 mA | 4.00010 GHz |

  The first netlist put the rail switches on `pfet_01v8_lvt` at L 0.15 um, which the kit's model
  does not bin (no valid model name); they are at L 0.35 um. DC points of the kept cell with the
  VCO enabled and not oscillating (band 16, VCTRL 0.9 V, runs T0), DAC current at codes 0, 8 and 15
  and MN's current over the replica's:

  | Corner | DAC current, codes 0, 8, 15 | vtrim at code 8 | MN over replica |
  |---|---|---|---|
  | tt | 207, 285, 345 uA | 0.846 V | 5.98 to 5.73 |
  | ss_hot | 175, 239, 287 uA | 0.848 V | 6.89 to 6.57 |
  | ff_cold | 275, 389, 479 uA | 0.816 V | 4.58 to 4.16 |
  | ss_cold | 142, 195, 236 uA | 0.872 V | 5.66 to 5.51 |
  | ff_hot_low | 268, 365, 436 uA | 0.816 V | 5.99 to 5.40 |

  The ratio still moves with the corner, 4.2 to 6.9 against a geometric 8, because MN's drain sits
  at the tank's level (0.21 to 0.52 V) while the replica's sits at vtrim, and at L 0.15 um the
  drain voltage moves the current. The low-threshold switches take 16 to 26 % of the 0.11 to
  0.19 V across each branch (DC points at tt, ss_cold and ff_cold, runs T0), so their own spread
  adds to the DAC current's; wider switches would need the lengths set again. The rail carries the core and the DAC, at most about 2.65 mA
  (ff_hot_low, code 15, runs T0 and T6), inside the LDO's 3 mA.

  Rail or filtered reference: the LDO's filtered reference sits behind 500 kOhm and cannot source
  the DAC's 0.15 to 0.5 mA without a buffer of its own on the 1.8 V supply, whose rejection would
  then set vtrim's. From the rail, only about 0.15 V lies across the resistors, so vtrim follows
  the rail at about 0.4 V/V and the rail's push on the tank, read through the LDO's reference, now
  holds the path through MN's gate. The pn bench weighs it (run T4, ss_hot): the rail's sources
  give -112.58 dBc/Hz against the budget of -112 (-120.2 before), while MN's gate gives -112.84
  against -112 (-110.0 before), because the replica at 239 uA and the resistors' conductance beside
  it load vtrim more than the old diode did (trim diode -115.46, Rbias -116.31, DAC resistors
  -136.95). The whole is -108.41 dBc/Hz (-108.3 before). The rail was kept.

  VCO bench by `signoff sim` on the commit before the change (runs B1 to B3) and after it (runs T1
  to T3):

  | Figure | ss_hot before | ss_hot | tt before | tt | ff_cold before | ff_cold |
  |---|---|---|---|---|---|---|
  | vtrim from the 1.8 V supply at 1 MHz | 0.1175 V/V (T0) | 0.00505 V/V (-45.9 dB) | not printed | 0.00333 V/V (-49.5 dB) | not printed | 0.00378 V/V (-48.4 dB) |
  | Supply push, all paths | -31.05 MHz/V | -12.98 MHz/V | -35.16 | -11.90 | -39.25 | -12.92 |
  | Rail push | -42.57 MHz/V | -123.49 MHz/V | -93.36 | -187.44 | -137.70 | -247.56 |
  | MN's gate push | -178.23 MHz/V | -179.69 MHz/V | -237.89 | -237.40 | -301.09 | -283.72 |
  | Locked band, VCTRL | 8, 1.010 V | 8, 0.928 V | 15, 0.860 V | 15, 0.856 V | 23, 0.873 V | 24, 0.831 V |
  | KVCO at the lock | 69.02 MHz/V | 69.17 MHz/V | 75.37 | 75.85 | 79.33 | 79.67 |
  | Range (gap-free span) | 3.449 to 4.301 GHz | 3.444 to 4.291 GHz | 3.634 to 4.452 | 3.634 to 4.451 | 3.818 to 4.594 | 3.833 to 4.620 |
  | Varactor range, overlap | 2.54, 1.37 steps | 2.51, 1.35 steps | 3.07, 1.88 | 3.08, 1.88 | 3.94, 2.60 | 3.86, 2.52 |
  | Core at codes 0, 8, 15 | 1.471, 1.605, 1.691 mA | 1.636, 1.719, 1.775 mA | 1.668, 1.788, 1.872 | 1.713, 1.792, 1.847 | 1.916, 2.042, 2.133 | 1.749, 1.830, 1.887 |
  | Start at codes 0, 8, 15 | no start, 231.9 ns (T0, 10 ps) | 283.6, 213.1, 190.9 ns | not run | 165.2, 138.3, 127.4 | not run | 100.9, 87.0, 80.3 |
  | Bench CPU | 6.80 min | 7.47 min | 6.81 | 7.32 | 8.45 | 9.48 |

  At the crossings, with `--start-only` (band 16, VCTRL 0.9 V; core current from a kicked 110 ns
  run read over 100 to 110 ns):

  | Crossing | Start at codes 0, 8, 15 | Core at codes 8, 15 | vtrim from the supply at 1 MHz |
  |---|---|---|---|
  | ss_cold (T5) | 247.4, 205.9, 186.9 ns | 1.250, 1.286 mA | 0.00871 V/V (-41.2 dB) |
  | ff_hot_low (T6) | 132.7, 102.7, 100.4 ns | 2.131, 2.214 mA | 0.01462 V/V (-36.7 dB) |

  The start-up step was checked on code 0 (T0): at ss_hot 5, 10, 15 and 20 ps read 276.67,
  276.16, 282.27 and 283.57 ns, and at ff_cold 10 and 20 ps read 98.09 and 100.86 ns. The bench
  takes 20 ps, which reads 2.5 to 2.8 % late, on the safe side of the row, at half the cost of
  10 ps; each run stops at a swing of 0.25 V. To pay for the three start runs the bench no longer
  runs trim code 4 (printed only, judged by no row; its sensitivity stage fell from 3.99 to 3.63
  CPU min at ss_hot), and ff_cold's first long pair is placed by the ratio its new lock shows
  (0.9995 against 1.0010), which had cost a second pair in T3 (1.98 against 1.09 CPU min in the
  grown-swing stage). Checked by F3 against T3 at ff_cold: one pair (1.23 CPU min in that stage),
  the lock at VCTRL 0.83144 against 0.83117 V, KVCO 79.24 against 79.67 MHz/V (the pair sits 4 mV
  higher), the rail and gate pushes within 0.3 %, and the supply push -12.37 against -12.92 MHz/V,
  1.4 ppm apart at its 10 mV step. The bench's CPU count, as printed, rose 0.51, 0.67 and 1.03 min
  at tt, ss_hot and ff_cold (B1 to B3 against T1 to T3, each beside other runs), before
  the ff_cold cut, which saves about 0.75 min there.
- **Rail sag in the start from the off state (branch trim).** The VCO block bench, whose rail is a 1.0 V source
  through 1 Ohm, starts codes 8 and 0 at 175.3 and 217.1 ns at ss_hot (band 16, VCTRL 0.9 V, 5 ps,
  run T9), against 213.1 and 283.6 ns on the LDO's rail in the VCO bench (T2), where the rail falls
  to 0.943 V by 245 ns as the core's current and the DAC's come on. So part of the slow start is
  the LDO's answer to the enable's load step, which the DAC now adds to (`hilpll:spec:wake_rail_error`).
- **Pushes counted twice in the wake bench (branch trim).** The wake bench's frequency after the all-transistor
  run is the rail push times the rail's move plus the gate push times vtrim's move. With the DAC on
  the rail the rail push, read through the LDO's reference, already holds vtrim following the rail,
  so the model bench at ss_hot (run T7, 0d6fc41) added that share twice: 0.173 % at 200 ns after a
  wake of 1 us with the rail 35.0 mV low, and a relock of 3.524 us against 2.068 (CI19). Fix: the
  rail push run also gives MN's gate's move per volt of the rail (`sensitivity.gate_follow`), and
  the gate push takes only vtrim's move beyond that share. On 924653f (run T10) MN's gate follows
  the rail at 0.427 V/V, the pushed frequency 200 ns after a 1 us standby reads 0.106 % against the
  all-transistor run's 0.118 % at the same moment (0.173 % in T7), 0.033 % at 1 us (0.054 %), and
  the relock takes 3.292 us (3.524 in T7), still over its 3 us: the rail now falls 35.0 mV 200 ns
  after the wake (wake rail error 30.21 mV against 20.34 in CI19), since the DAC's current joins
  the core's on the LDO. The same run gives the tank's start after the wake from the standby state
  at 172.2, 135.5 and 111.3 ns at codes 0, 8 and 15 (357, 210 and 157 on the old DAC, CI19), the
  wake frequency error 0.0879 % (met), jitter 0.475 ps, and the model's VCO supply figure
  1.905 MHz/V with a supply jitter of 8.61 ps (13.80 in CI19), of which the divider's 8.06. The
  model's supply gain still adds MN's gate's transfer on top of the rail's (`trim-rail-paths`).
- **Logic's tuning tables after the DAC change (branch trim).** The lock moved from band 23 to 24 at ff_cold and
  from VCTRL 1.010 to 0.928 V at ss_hot, so `tests/cases/logic_tuning_*.csv` were written again by
  `tests/logic/make_tables.py` from runs F1 to F3 (F1 and F2 on 478da5c, F3 on e1c0477; the
  tables' header names 0d6fc41, the commit checked out when they were converted, whose cells are
  the same).

  The start is read from the off state with no kick, at band 16 and VCTRL 0.9 V on the LDO's rail,
  as the time from the enable's edge until the tank's differential swing first rises through
  0.2 V. The supply push is 8 times the architecture's 1.5 MHz/V. Code 0 at ss_hot misses the
  project's row of 250 ns (`hilpll:spec:vco_start_slowest`), and the gate push stays 4.7 MHz/V
  over its line (`vco-pushes`). The core current at ff_cold fell from 2.045 to 1.830 mA at code 8,
  so the lock there moved to band 24 and the logic's tuning tables were made again (runs F1 to F3).
- **Trim DAC fed from the filtered vref (review cases P2, P3, Q1, Q4, M16).** The DAC on main ran
  from the raw 1.8 V into a replica of W 10 um at L 0.3 um, and the rail-fed DAC of branch trim
  put vtrim on the rail at 0.427 V/V (both above). The new cell filters vref through 2 MOhm and
  20 pF (4 kHz) and forces it across an 18 kOhm kit resistor with a small loop. An NMOS pair on
  1.8 V drives the force device and every copy from its diode loads, so the loop's second pole at
  the copies' gate lies far above its first at the forced node. Cascoded low-threshold copies of the
  forced current, switched on their source side by regular PMOS switches with the full 1.8 V of
  gate drive, feed a replica built of MN's own 5 um fingers at L 0.15 um. The cascodes' gate is a
  diode from vdd, so the copies' drains follow the supply and their current does not. The
  filter's resistor was first shorted while the enable is low, so that the filter stood at vref
  through standby and after power-up and the wake started from it rather than from its 40 us time
  constant; that short loaded the bandgap (below), and the filter is now tied to the rail instead.
  Code 0 gives 0.78 and code 15 gives 1.19 of code 8. The vref port, which the DAC on main left
  unconnected, now carries the reference, and a new port takes the rail. Attempts
  (scratch decks built from the VCO bench's netlist and its start deck, at band 16 and VCTRL
  0.9 V, 2026-12-25, runs T11, T14 and T15 on the cells of 2e5669c and edccfaf and the copies
  before them):

  | Attempt | Loop | Forced node against the filter, tt, ss_cold, ff_hot_low | Replica at code 8, tt | Start at ss_hot, code 0, band 16 |
  |---|---|---|---|---|
  | 1 | loads of 7 units, tail 5 kOhm, 2 pF | -8.9, -14.3, -6.8 % | 262 uA | not run |
  | 2 | loads of 4 units, tail 3 kOhm, 4 pF | +6.1 % at tt, +2.8 % at ss_cold | 310 uA | not run |
  | 3 | tail 5.7 kOhm, 4 pF | -0.6, -3.3, +1.4 % | 288 uA | 181.0 ns, the forced node settled after about 150 ns |
  | 4 | as 3 with 2 pF, two fingers | as 3 | 288 uA | 211.3 ns, settled after about 70 ns |
  | 5 (kept) | as 4, four fingers, copies at L 0.35 um | -0.1 % at tt | 583 uA | 186.2 ns at band 12 (T14) |

  Attempt 1's loop gain of about 10 left the forced node 7 to 14 % low. Attempt 2's tail ran the
  force device above its set current, so the loop held it high. Attempt 3 sets the tail for the
  set current. While the forced node charges, the copies run above their set current and vtrim
  stands about 45 mV above its level, so attempt 3's slow loop started the tank 30 ns sooner than
  attempt 4's at ss_hot. Attempt 4 keeps the faster loop, so that the overshoot, whose length
  follows the passives' corner, lasts about 70 ns rather than 150. Its pn bench at ss_hot (run
  T13 on 24c6999) gave MN's gate sources at -108.5 dBc/Hz against -112, the trim diode alone at
  -109.9, because the cascoded copies leave vtrim no load but the replica, where the rail-fed
  DAC's resistors loaded it (-115.46 in run T4). Attempt 5 doubles the replica to four fingers,
  with the copies at L 0.35 um so that the copies' gate carries no more capacitance and the loop's
  poles stay put. DC points of the kept cell at band 16 and VCTRL 0.9 V with the VCO enabled and
  not oscillating, and in standby (run T15 on cecf38b):

  | Corner | DAC's supply current at codes 0, 8, 15 | Replica at codes 0, 8, 15 | MN over replica | Standby |
  |---|---|---|---|---|
  | tt | 0.595, 0.724, 0.837 mA | 454, 583, 695 uA | 2.97 to 2.87 | 0.36 nA |
  | ss_hot | 0.513, 0.624, 0.720 mA | 393, 504, 600 uA | 3.41 to 3.27 | 19.4 nA |
  | ff_cold | not run | 532, 683, 817 uA | 2.31 to 2.14 | not run |
  | ss_cold | not run | 393, 504, 601 uA | 2.79 to 2.68 | not run |
  | ff_hot_low | 0.701, 0.851, 0.982 mA | 536, 686, 817 uA | 3.00 to 2.74 | 367 nA |

  The ratio moves with the corner, 2.1 to 3.4 against a geometric 4, for the reason the rail-fed
  DAC's did: MN's drain sits at the tank's level and the replica's at vtrim. From standby the
  forced node settles within 1 % of its level 45.0, 58.8, 33.9, 71.9 and 32.9 ns after the enable
  at tt, ss_hot, ff_cold, ss_cold and ff_hot_low, and within 0.1 % after 56.0, 74.8, 41.0, 88.6
  and 41.2 ns; meanwhile vtrim peaks 42.5, 48.5, 36.9, 22.5 and 60.5 mV over its level 200 ns
  after the enable, and the amplifier's turn-on pulls the filter 0.86 to 1.06 mV low, which its
  40 us then takes back (run T21 on cecf38b, start deck at the slower band, code 0, no stop). The
  loop holds the forced node within -3.7 % (ss_cold) to +2.4 % (ff_hot_low) of the filter.

  VCO bench by `signoff sim` on attempt 4 (runs T12 on 24c6999) and attempt 5 (runs T16, on edccfaf
  at tt and ss_hot and ca02c92 at ff_cold), against main's DAC (CI21 on 13ca423, the core currents
  from runs B1 to B3 and vtrim's supply transfer at ss_hot from T0):

  | Figure | tt main | tt T16 | ss_hot main | ss_hot T12 | ss_hot T16 | ff_cold main | ff_cold T16 |
  |---|---|---|---|---|---|---|---|
  | vtrim from the 1.8 V supply at 1 MHz (V/V) | not printed | 0.00130 | 0.1175 (T0) | 0.00265 | 0.00265 | not printed | 0.00060 |
  | MN's gate from the rail (V/V) | not printed | 0.0020 | not printed | 0.0140 | 0.0134 | not printed | -0.0011 |
  | Supply push, all paths (MHz/V) | -35.2 | -7.13 | -31.0 | -9.52 | -8.78 | -39.3 | -8.28 |
  | Rail push (MHz/V) | -93.4 | -89.2 | -42.6 | -46.9 | -46.2 | -137.7 | -144.5 |
  | MN's gate push (MHz/V) | -237.9 | -235.1 | -178.2 | -179.7 | -180.1 | -301.1 | -281.3 |
  | Locked band, VCTRL (V) | 15, 0.860 | 15, 0.846 | 8, 1.010 | 8, 0.915 | 8, 0.910 | 23, 0.873 | 24, 0.876 |
  | KVCO at the lock (MHz/V) | 75.4 | 76.0 | 69.0 | 69.6 | 70.0 | 79.3 | 78.6 |
  | Covered range (GHz) | 3.634 to 4.452 | 3.633 to 4.450 | 3.449 to 4.301 | 3.444 to 4.290 | 3.444 to 4.289 | 3.818 to 4.594 | 3.836 to 4.626 |
  | Varactor range, overlap (steps) | 3.07, 1.88 | 3.08, 1.88 | 2.54, 1.37 | 2.51, 1.34 | 2.50, 1.34 | 3.94, 2.60 | 3.85, 2.50 |
  | Core at codes 0, 8, 15 (mA) | 1.668, 1.788, 1.872 | 1.739, 1.804, 1.855 | 1.471, 1.605, 1.691 | 1.667, 1.738, 1.792 | 1.674, 1.745, 1.800 | 1.916, 2.042, 2.133 | 1.732, 1.788, 1.834 |
  | Bands the search ends on | | 10 to 19 | | 4 to 12 | 4 to 12 | | 18 to 29 |
  | Start, code 0 at the low and high band (ns) | | 113.8, 129.0 | | 160.7, 194.1 | 148.0, 186.2 | | 86.4, 92.7 |
  | Start, codes 8 and 15 at the slower band (ns) | | 99.7, 85.1 | | 147.3, 119.3 | 138.0, 112.1 | | 77.7, 70.2 |
  | Bench CPU, as printed (min) | 6.81 (B1) | 8.84 | 6.80 (B2) | 8.38 | 9.19 | 8.45 (B3) | 10.54 |

  The start runs begin in the true standby state: the operating point is taken with the standby
  control high and the enable low, and both step on one edge, as the wake drives them, with no
  kick. The wake bench's start runs now take the same deck. Code 0 runs at the lowest and highest
  band that the band search can end on at the corner, read from the short tuning table at
  VCTRL 0.9 V, and codes 8 and 15 only at the slower of the two, because the start falls with the
  code at every band run (T12, T16). In these runs the LDO's rail rises to 1.19 to 1.20 V between
  40 and 100 ns after the wake at ss_hot before it settles (T11), which shortens the start against
  a rail held at 1.0 V. The LDO's hand-over at the wake causes it (rail rise at the wake, under Bias
  and LDO, runs W1). The core current at code 8 now falls from tt to ff_cold, where it rose on main,
  because the DAC's current is vref over a kit resistor, where on main it grew with the 1.89 V
  supply and the low resistors at ff_cold. So the lock at ff_cold moved from band 23 to band 24. The
  gate push stays 5.1 MHz/V over its line at ss_hot (`vco-pushes`). The bench's CPU count rose 2.0
  to 2.4 min a corner, of which the four start runs take most and the DAC's devices add 2 to 9 % to
  each long run (grown swing 1.16 against 1.06 CPU min and sensitivity 3.78 against 3.71 at tt, T16
  against the rail-fed DAC's T1). Every count was taken beside other runs.

  The pn bench at ss_hot and the model bench at each corner, by `signoff sim` on ca02c92 (runs T17
  and T18; cecf38b, on which some of them ran, adds a test only), against CI21 on main (the pn
  bench's sources from CI19 and the start times from CI19):

  | Figure | tt main | tt T18 | ss_hot main | ss_hot T17, T18 | ff_cold main | ff_cold T18 |
  |---|---|---|---|---|---|---|
  | Phase noise at 1 MHz (dBc/Hz) | | | -108.3 | -108.6 | | |
  | MN's gate sources, the rail's (dBc/Hz) | | | -110.0, -120.2 | -110.5, -119.6 | | |
  | Trim diode, Rbias, trim reference, rest of the DAC (dBc/Hz) | | | -111.6, -115.0, not named, not read | -112.9, -114.8, -131.6, -122.9 | | |
  | VCO supply push at 1 MHz in the model (MHz/V) | 21.6 | 1.15 | 18.5 | 0.77 | 25.6 | 2.57 |
  | Supply jitter, VCO and feedback edge parts (ps) | 6.35: 5.93, 0.42 | 0.735: 0.313, 0.422 | 5.40: 5.33, 0.06 | 0.286: 0.221, 0.065 | 7.20: 6.96, 0.24 | 0.958: 0.705, 0.253 |
  | Wake frequency error at the pump's enable, 105 C (%) | 0.063 | 0.051 | 0.032 | 0.028 | 0.063 | 0.048 |
  | Rail error after the pump's enable, 105 C (mV) | 21.1 | 22.9 | 20.3 | 26.4 | 19.1 | 16.2 |
  | Relock, 105 C (us) | 2.420 | 2.388 | 2.668 | 2.764 | 1.828 | 1.836 |
  | Tank start from standby at the lock, codes 0, 8, 15, 105 C (ns) | 185, 110, 82 | 106.1, 85.9, 71.1 | 357, 210, 157 | 169.3, 123.5, 102.7 | 79, 59, 50 | 65.9, 58.0, 50.4 |
  | MN's gate from the rail in the wake bench (V/V) | | 0.0042 | | 0.0134 | | 0.0005 |
  | Bandwidth, phase margin, worst (MHz, deg) | 1.851, 58.9 | 1.851, 58.9 | 1.842, 59.2 | 1.780, 59.4 | 1.901, 54.7 | 1.919, 56.7 |
  | Model bench CPU, plain and 105 C runs (min) | 7.5, 12.0 | 9.3, 12.9 | 10.4, 12.2 | 7.0, 12.4 | 10.7, 12.2 | 10.7, 13.3 |

  Every wake figure meets its row but the rail error after the pump's enable, whose undershoot
  grew at ss_hot with the core's current at code 8 (1.745 mA against 1.605 on main). The relock at
  ss_hot lengthened by 0.10 us with the lock at VCTRL 0.910 V rather than 1.010 V, and keeps
  0.236 us to its row. The supply-jitter row is met at ss_hot and misses at tt and ff_cold, where
  the VCO's push through the rail is what remains (supply_rail_db -37.5 and -35.7 against the gate's
  -53.6 and -56.4). MN's gate sources miss their budget by 1.5 dB, led by the four-finger replica's
  own noise; the trim reference, VREF's 1.1 uV/rtHz through the 4 kHz filter, adds -131.6 dBc/Hz.
  Eight fingers would bring the gate to about -111.9 dBc/Hz by the same scaling, still over the
  budget, for about 1.3 mA from the 1.8 V supply, and were not built (`pn-budgets`).

  At the crossings, with `--start-only` (short table, the start runs from standby, and the core
  current from a 110 ns kicked run at the short table's locked band and VCTRL 0.9 V; runs T20 on
  cecf38b):

  | Crossing | Bands the search ends on | Start, code 0 at both, codes 8 and 15 at the slower | Core at codes 8, 15 | vtrim from the supply at 1 MHz | CPU |
  |---|---|---|---|---|---|
  | ss_cold | 6 to 13 | 169.3, 183.6 ns; 157.2, 141.2 ns | 1.314, 1.349 mA | 0.00360 V/V (-48.9 dB) | 6.07 min |
  | ff_hot_low | 15 to 26 | 63.8, 72.2 ns; 62.3, 57.6 ns | 2.115, 2.198 mA | 0.00524 V/V (-45.6 dB) | 2.86 min |

  The lock at ff_cold moved to band 24, so `tests/cases/logic_tuning_*.csv` were written again by
  `tests/logic/make_tables.py` from full-table VCO runs at tt, ss_hot and ff_cold (runs T19 on
  cecf38b; the tables' header names 4435302, the commit checked out when they were converted,
  whose cells differ from cecf38b's in comments only). The locked band and VCTRL of those runs are
  15 and 0.846 V, 8 and 0.910 V, and 24 and 0.876 V, as in runs T16.

  The loop bench at ss_hot on cecf38b (run T22) met every row: 4.60 ps of wander against 5
  (2.244 in CI21), 5.27 ppm, the model 15.55 % from the settling run's step (12.44 in CI21), the
  count 32 and 32, the whole IP 0.0208 % below 4.0 GHz at the preset (0.0789 % above on the
  rail-fed DAC, run I3) and the correction sign +1 in every cycle (-1 in CI21). The whole
  transistor run released 211.6 ps early, and the settling run rested at +12.53 ps against the
  pump bench's +12.15 ps at the same VCTRL (0.909 V). The loop bench was not run at tt and
  ff_cold on this DAC.

  The VCO block bench (its rail a 1.0 V source through 1 Ohm, band 16, VCTRL 0.9 V) starts codes
  8 and 0 in 115.3 and 132.0 ns at tt and 160.9 and 189.6 ns at ss_hot (runs T23 on 5bb76de),
  where code 0 at ss_hot did not start within 400 ns on the DAC from the raw supply (48ee822).
- **The trim filter's short loaded the bandgap (review case S1).** The DAC fed from the filtered
  vref shorted its filter's 2 MOhm while the VCO's enable was low, so its 20 pF hung on the
  bandgap's unbuffered output through reset and power-up as well as standby. VREF came within 1 %
  of its level 32.5, 35.3 and 30.6 us into the 10 us ramp at tt, ss_hot and ff_cold instead of
  about 12.5 us, and the power-up bench gave no figure (review runs V1 to V3). Fix: the gate ties
  the filter to the rail, the LDO's buffered copy of vref, through a new port of `vco_trim`
  (f9d1e93). The power-up bench then met its rows at every corner (run TR3: VREF within 1 % at
  12.48, 13.44 and 12.96 us, worst errors 0.66 % for VREF, 1.13 % for the rail and 0.90 % at the
  bias wait, at ss_hot) and the VCO bench at ss_hot every row, the slowest start 188.0 ns and
  code 15 at 1.800 mA (run TR2). The tie leaves the filter at the standby rail's level through
  standby, 21 to 33 mV under 1.0 V after 1 us at 105 C, which starts vtrim 2.6 to 4.1 mV low and
  the tank about 0.02 % fast at a wake, and while the tie is closed the 2 MOhm carries about a
  tenth of the rail's offset onto VREF (review cases S11 to S13, open in `review-trim-landing`).
- **Power-up bench stopped by the varactor model at tt.** On the repaired DAC the 1 ms ramp at tt
  stopped 516 us in, with the varactor model's cosh out of range and the time step too small (run
  TR1), as the faulted LDO's run had stopped at 502 us in CI21 and the 1 us step at ff_cold at
  551 us (run C5). Where a Newton step overflows the model moves with every change of the cells.
  Fix: the bench takes such a run again at half its largest step, at most twice (f094d52, tests
  with a stand-in simulator). At tt the 1 ms ramp ran through at 0.25 us (TR3), and the planted LDO fault
  now fails the rail row at tt too, at 57.97 % (run TR4), so its pending row was removed.
- **VCO rail noise from the reference.** The pn bench at ss_hot gives -86.5 dBc/Hz at 1 MHz from
  the LDO alone (`python3 -m hilpll.bench.pn --corner ss_hot`, 2026-12-22), against the -102 of the
  specification. Of the 134 nV/rtHz on the rail at 1 MHz, 131 comes from bias_gen's VREF (its mirror
  pair and amplifier input pair). The LDO's VREF filter (1 MOhm, 1 pF, 160 kHz) takes off only
  16 dB, and the oscillator moves 500 MHz per volt of rail. Planned fix, not tried yet: put the VREF
  filter's corner far below 1 MHz (the LDO is to stay on through standby, so its start-up is out of
  the wake budget), make the bias_gen mirrors larger and longer, and cut the rail pushing at its
  cause, the core current's effect on the bias- and swing-dependent capacitance of MP and the bank
  switches. The last of these was done first (VCO, rail and gate pushes set by the core's sizes),
  and the row is met. The VREF filter and the larger mirrors are not built (`pn-budgets`).
- **Trim diode and Rbias at MN's gate.** The trim diode's noise gives -98.9 dBc/Hz and Rbias
  -102.3 dBc/Hz at ss_hot (pn bench). MN's gate tunes the oscillator at -751 MHz/V there, and vtrim
  is not filtered below 1 MHz. The ISF alone predicts -338 MHz/V, so more than half of the gate's
  sensitivity is parametric. Planned fix: the repair of review case L8 (vtrim filtered by a
  low-noise RC that is shorted during wake, lower gate sensitivity). Open.
- **Rail and gate pushes set by the core's sizes.** With MP 400 um at L 0.35 um and MN 80 um at
  L 0.3 um the rail pushed the tank by about -300 MHz/V and MN's gate by about -580 MHz/V at ss_hot,
  read 100 ns or more after the kick (review case N4), so neither a reference filter nor a quieter trim DAC could bring their noise
  under the lines of -112 dBc/Hz. The wide MP's gate capacitance follows the rail and the core
  current, and the long MN's gate sets the current and the swing. Fix: a narrow MP and a short MN,
  with the fixed MIM re-centring the bands. Each sizing was read at trim code 8, 100 to 120 ns after
  the kick:

  | Attempt | MP | MN | Fixed MIM | Corner, band, VCTRL | Rail push | Gate push | Core | Swing |
  |---|---|---|---|---|---|---|---|---|
  | 1 (b26c873) | 200 um | 80 um, L 0.15 um | 12.4 um | ss_hot, 10, 0.75 V | -84.9 MHz/V | -166.7 MHz/V | 1.70 mA | 1.33 V |
  | 2 (53c795c) | 180 um | 60 um, L 0.15 um | 12.9 um | ss_hot, 10, 0.75 V | -40.5 | -138.9 | 1.41 mA | 1.10 V |
  | | | | | tt, 14, 0.76 V | -73.2 | -163.1 | 1.65 mA | 1.44 V |
  | | | | | ff_cold, 19, 0.748 V | -134.3 | -256.2 | 1.91 mA | 1.73 V |
  | 3 (614a53c) | 180 um | 80 um, L 0.15 um | 12.6 um | ss_hot, 10, 0.75 V | -50.1 | -163.9 | 1.63 mA | 1.27 V |
  | | | | | tt, 16, 0.76 V | -82.7 | -255.2 | 1.84 mA | 1.52 V |
  | | | | | ff_cold, 20, 0.748 V | -130.7 | -235.6 | 2.09 mA | 1.80 V |

  Attempt 1 missed the rail's 75 MHz/V. Attempt 2 met both lines at ss_hot, but a kicked tank at
  ss_hot on band 16 at trim code 4 decayed, so start-up was lost at the low trim codes. Attempt 3
  starts at trim codes 0, 4, 8 and 15 on every corner, and its fixed MIM went to 12.8 um to move the
  locked bands one code down. The VCO bench on attempt 3 (`signoff sim signoff/hilpll.toml vco` at
  each corner on 532f4c7, 2026-12-24) reads at the locked point:

  | Figure | ss_hot | tt | ff_cold |
  |---|---|---|---|
  | Locked band, VCTRL | 9, 0.866 V | 15, 0.895 V | 22, 0.935 V |
  | KVCO | 83.8 MHz/V | 101.7 MHz/V | 108.3 MHz/V |
  | Rail push | -34.7 MHz/V | -57.9 MHz/V | -101.6 MHz/V |
  | MN's gate push | -170.0 MHz/V | -229.2 MHz/V | -297.8 MHz/V |
  | 1.8 V supply push | -27.6 MHz/V | -30.4 MHz/V | -37.6 MHz/V |
  | Core current | 1.636 mA | 1.850 mA | 2.122 mA |
  | Cover | 3.458 to 4.325 GHz | 3.625 to 4.469 GHz | 3.798 to 4.599 GHz |
  | Band overlap | 1.53 steps | 2.48 steps | 3.62 steps |
  | Varactor range | 2.80 steps | 3.72 steps | 5.19 steps |

  At ss_hot trim codes 0, 4, 8 and 15 give 4.00761, 4.00347, 4.00003 and 3.99489 GHz at 1.473,
  1.566, 1.636 and 1.733 mA. Both pushes meet their lines at ss_hot, the gate with 5 MHz/V to
  spare. The pushes grow toward ff_cold, where the rail and gate lines are not set. KVCO rose with
  the narrower MP, since the varactor now takes a larger share of the tank, and spans 83.8 to
  108.3 MHz/V against 75 MHz/V within 15 % (review case N5, open).
- **KVCO spread across corners.** With the narrow MP, KVCO over every lock point that the band
  search reaches ran from 50.1 to 93.9 MHz/V at ss_hot, 69.9 to 103.3 at tt and 53.5 to
  116.7 MHz/V at ff_cold, and the bandwidth came to 2.359 MHz at tt and 2.669 MHz at ff_cold against
  2.2 (model bench by `signoff sim` at each corner on e611722 and 08e3512, 2026-12-24). Icp times R1
  is fixed by VREF, so KVCO must hold near 75 MHz/V everywhere (review case N5). The four lvt slices
  on wells at 0, 1/3, 2/3 and 1 of the rail gave 84.5, 101.7 and 108.2 MHz/V at the locked point,
  rising from ss_hot to ff_cold with the swing (1.23, 1.51 and 1.77 V). Two varactors were tried on
  the same core:

  - Nine slices (29d636e): three lvt slices of 4.73 um and one hvt slice of 2.94 um on wells at vss,
    one hvt slice of 4.57 um on a tap at 3/8 of the rail and four hvt slices of 5.37 um on the rail,
    with the fixed MIM at 12.5 um. Its figures were not recorded before the next attempt replaced it.
  - Seven slices (6cf3a44, kept): one lvt slice of 3.59 um on a well at vss, three hvt slices of
    4.82 um on the 3/8 tap and three hvt slices of 5.44 um on the rail, each coupled through about
    19.6 fF of MIM per um, with the fixed MIM at 12.85 um. The hvt slices' slope under the swing is
    a bell whose width follows the swing, and two overlapping bells on the tap and the rail flatten
    it, with the small lvt slice propping up the low end.

  The kept varactor gives, at the locked point (VCO bench) and over every lock point (model bench):

  | Figure | ss_hot | tt | ff_cold |
  |---|---|---|---|
  | Locked band, VCTRL | 8, 1.007 V | 15, 0.858 V | 23, 0.868 V |
  | KVCO at the locked point | 68.4 MHz/V | 75.5 MHz/V | 79.0 MHz/V |
  | KVCO over every lock point | 62.6 to 82.1 MHz/V | 70.5 to 81.7 MHz/V | 61.1 to 83.9 MHz/V |
  | Bandwidth over every lock point | 1.404 to 1.847 MHz | 1.583 to 1.853 MHz | 1.394 to 1.900 MHz |
  | Phase margin, worst | 59.2 deg | 58.9 deg | 54.9 deg |
  | Rail push | -46.0 MHz/V | -91.4 MHz/V | -138.5 MHz/V |
  | MN's gate push | -178.4 MHz/V | -234.7 MHz/V | -296.7 MHz/V |
  | Varactor range | 2.54 steps | 3.07 steps | 3.93 steps |
  | Band overlap | 1.37 steps | 1.87 steps | 2.60 steps |
  | Core current at trim code 8 | 1.603 mA | 1.787 mA | 2.045 mA |

  (VCO bench by `signoff sim` on 6cf3a44 at ss_hot and ff_cold and `--full-table` on f079a32 at tt;
  model bench by `signoff sim` on dd42c4a at ss_hot and ff_cold and on f079a32 at tt, 2026-12-24.)
  The bandwidth now holds its window at every corner. KVCO's lowest lock points at ss_hot and
  ff_cold stay 2 and 4 % below 75 MHz/V less 15 %. The gate push at ss_hot rose from -170.0 to
  -178.4 MHz/V with the lock at a higher VCTRL, 3.4 MHz/V over its line, and the pn bench at ss_hot
  gives -105.0 dBc/Hz against -106.1 with the four-slice varactor (`signoff sim` on dd42c4a and
  08e3512). The bandwidth row of the specification was put ahead of the gate's line, which is a
  budget of the architecture (`vco-pushes`).
- **Pushes read before the swing had grown.** The VCO, pn and relock paths read the rail and gate
  pushes 8 to 17.5 ns after the kick, while the swing still grows (review case N1). Fix: one reader
  (`hilpll/bench/sensitivity.py`) takes every push over whole tank cycles 100 to 120 ns after the
  kick (100 to 110 ns since the fifth set of CI-time cuts). The same push runs of the VCO bench on the final core, read again over both windows
  (`python3 -m hilpll.bench.sensitivity FOLDER` on the bench's `sensitivity` folder; VCO bench by
  `signoff sim` on 6cf3a44 at ss_hot and ff_cold, and `python3 -m hilpll.bench.vco --full-table` on
  f079a32 at tt, which holds the same cells, 2026-12-24):

  | Figure | ss_hot early | ss_hot grown | tt early | tt grown | ff_cold early | ff_cold grown |
  |---|---|---|---|---|---|---|
  | Frequency | 4.00386 GHz | 4.00003 GHz | 4.00150 GHz | 4.00009 GHz | 3.99559 GHz | 4.00035 GHz |
  | Swing | 1.353 V | 1.362 V | 1.604 V | 1.604 V | 1.838 V | 1.833 V |
  | Rail push | -93.4 MHz/V | -46.0 MHz/V | -140.0 MHz/V | -91.4 MHz/V | -195.0 MHz/V | -138.5 MHz/V |
  | MN's gate push | -182.3 MHz/V | -178.4 MHz/V | -239.0 MHz/V | -234.7 MHz/V | -311.3 MHz/V | -296.7 MHz/V |
  | 1.8 V supply push | -41.1 MHz/V | -31.0 MHz/V | -46.0 MHz/V | -34.8 MHz/V | -48.3 MHz/V | -40.5 MHz/V |

  The early window overstates the rail push by 40 to 100 %, and the gate push by 2 to 5 %.
- **Kick placement and breakpoints in the pn bench.** A comb of kicks planned from the locked
  frequency bunched near one phase, and a reference run without the kicks' breakpoints moved by
  0.8 mrad rms against 3.3 mrad per kick. Fix: kicks are placed on a probe run's crossings, and the
  reference carries the same pulses at zero amplitude.
- **Probe sources in the pn bench.** The impulse sensitivity is read from 4 fC current pulses into
  the tank nodes, and the gate and rail sensitivities from 0.5 uA into MN's gate and 50 nA into the
  LDO's filtered reference (5 nA before its resistor went from 1 MOhm to 100 kOhm). These are ideal current sources used as measurement probes only, sized
  well inside the linear range (8 fC and -4 fC kicks agree with the 4 fC run within 3.1 % rms at
  ss_hot); no ideal element stands between blocks in any run whose figures are judged as the IP's.

- **Filtered vtrim held through standby, tried and not merged.** MN's gate sources summed to
  -110.0 dBc/Hz at ss_hot against the budget of -112 (trim diode -111.6, Rbias -115.0). Branch
  `gate` put the trim DAC's replica behind an RC far below 1 MHz, opened both ends of the filter
  capacitor in standby, and added two RC one-shots from the enable's rise: one shorts Rbias for
  43 to 85 ns, and a longer one ties the filter to the replica while the swing grows. Attempts and
  their figures (pn bench at ss_hot, `runbench3.sh g_pn_ss` and `g_pn_ss2`, 2026-12-24):

  | Attempt | Filter | Gate sources | Rail sources | Whole |
  |---|---|---|---|---|
  | Before (CI18) | none | -110.0 dBc/Hz | -107.5 | -105.0 |
  | 1 (ed2b415) | 320 kOhm, 10 pF, precharge about 150 ns | -116.6 | -105.4 | -104.5 |
  | 2 (28662b9) | 160 kOhm, 20 pF, precharge about 300 ns | -115.7 | -106.0 | -105.0 |
  | 3 (700e91c) | as 2, DAC boosted during the bypass | not run | not run | not run |

  The gate budget was met, but the change was not merged for three reasons. The benches read every
  figure 100 to 120 ns after a kick from the enabled operating point, where no wake pulse runs, so
  the filter gave up the charge that Cc moves as the swing grows and held MN's gate 3 to 4 mV low:
  the locked VCTRL at ss_hot fell 28 mV, the rail push read -55.4 MHz/V against -45.7, and at
  ff_cold the lock moved from band 23 to band 22 (VCO bench, `g_vco_*` on 28662b9), which moves
  the logic's tables. The bench's 0.5 uA gate probe moved the gate 80 to 118 mV through the
  filter's DC path, so the gate push read as a secant (-193.9 MHz/V at ss_hot, against -178.41 with
  a 20 nA probe). And the independent review of the branch (cases W4, W5 and W10) found the
  one-shots timed by the passives' corner (a precharge of 249 to 485 ns), gone after 0.3 us of
  standby at ss_hot, which leaves the gate about 53 mV low at the pump's enable, and trim code 0
  starting at 298.9 ns at ss_hot. The well-tap divider's switch of the same branch was merged on
  its own (below). The filtered trim waits for a bench that starts the tank as a wake does and a
  precharge ended by the logic's wake count (`pn-budgets`, `review-noise-wake-pump`).
- **Well-tap divider off in standby.** The tap divider drew about 7 uA from the rail in standby,
  more than the LDO's standby regulator sources. An NMOS of 5/0.15 um at its foot, driven by the
  enable, leaves the VCO 1.6 nA in standby at ss_hot (DC points of branch `gate`,
  `g_wake/*_standby_op`) and adds 0.2 kOhm to the divider's 54 kOhm in lock.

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
  CLK_OUT converter still failed at that crossing (next entry).
- **CLK_OUT toggled on one cycle in six at ss and -40 C.** The regular slicer devices' thresholds
  add up to 1.71 V there (0.81 and 0.90 V), the whole supply, and the slicer is biased at its own
  trip point, so it had no overdrive and its output swung 0.16 to 1.30 V with a wandering level. The
  input swing (0.53 V at the slicer's gate) was not the limit. Fix: low-threshold slicer devices
  (0.68 and 0.55 V there). The feedback converter shares the cell and is 2 to 51 ps faster.
- **Output stage outside the duty loop.** With the new slicer, the regular output PMOS is slow at ss
  and -40 C and took 5 % off the duty after the driver, where the loop took its average (45.9 %
  with bias_gen in the divider bench). Averaging only the output through a small inverter pushed the
  middle stage off centre and dropped cycles at ss, 105 C with low resistors. Fix: the slicer's bias
  averages the driver and the inverted output through 300 kOhm each, which gives 49.2 to 52.6 % at
  every corner and crossing.
- **Divider bench bias.** The bench fed the tails from an ideal 100 uA source, 20 uA a unit at every
  corner, so it hid the beta multiplier's spread (15.7 uA a unit at ss, -40 C with high resistors,
  30 uA at ss, 105 C with low ones). With that source the CML divide-by-2 stopped dividing at ss,
  105 C with low resistors. Fix: the bench runs bias_gen, and ss and -40 C is now the worst case for
  CML swing.
- **VCTRL monitor's high threshold 1.35 V at ss and 105 C.** The ladder's PMOS copy had 0.31 V of
  Vsd at the 1.4 V tap against 0.71 V on the reference device, and carried about 1 % less at 105 C
  than the ladder's padding allowed for. Each comparator's first stage also rested near the next
  inverter's trip point at 105 C, so the inverter flipped before the inputs balanced (49 mV early at
  ss, 105 C with exact taps). Fix: a 400 kOhm head on the reference branch puts its drain at 1.4 V
  too, and a gain stage matched to each mirror load replaces the inverter. Closing the forcing loop
  on a ladder tap instead made the operating-point search print the kit resistor's "out of range"
  message at two corners, so that form was dropped. The thresholds are now 1.398 to 1.413 V and
  0.393 to 0.398 V at every corner and crossing (vctrl_mon block bench, 2026-12-22).
- **Every other feedback edge 5 ps late.** The settling run with the last TSPC stage on transistors
  (and the counter stage on its output) settled to an error that alternated by 4.8 ps peak to peak
  from cycle to cycle, so the phase wander at tt read 5.9 ps against the 5 ps of the lock row
  (`signoff sim signoff/hilpll.toml loop --corner tt`, 2026-12-22). The counter stage toggles on
  every feedback edge, and a TSPC stage's clock load changes with its state, so the stage that
  drives the PFD saw a different load on alternate edges. The same deck with the counter stage
  replaced by a capacitor alternated by under 0.7 ps. Fix: each TSPC stage takes its clock through
  two small inverters, whose input load is the same on every edge.
- **Release retimer clocked in standby.** With `div_en` low, `ref_retime` held only its replica path
  and `ref_out` quiet. The reference inverter and both sampling flops went on toggling at 125 MHz,
  and the logic bench counted 15.47 uW for the retimer at tt (review case N6). Fix: the reference
  inverter's pull-down takes `en` in series, so `refb` rests high. With `en` low, `early_first` is
  held high, which discharges `early_second` and holds `pfd_rst_n` low, and the rising-edge flop's
  precharge is cut, so `second` stays low and `rst_out_n` low whatever the request. Each added device
  is placed at a supply end or on a node that no release edge passes through, so the release edges
  keep their loads. In standby every stage output now rests within 0.29 V of its rail, the stack
  nodes beside REF's clocked devices follow REF through their gate capacitance as the replica's did
  before, and the retimer draws 0.01 uW. `standby_ref_stages_uw` falls from 30.43 to 14.97 uW and
  `standby_clocked_uw` from 55.07 to 39.61 uW, with `failures` and `unknown_outputs` at 0
  (`signoff sim signoff/hilpll.toml logic` on a1b5480, and the same transistor runs on f995de8).
  The retime block bench (`python3 -m hilpll.blockbench benches/blocks/retime.spice tt ss_hot
  ff_cold`) gives, on f995de8 and a1b5480:

  | Figure | Corner | f995de8 | a1b5480 |
  |---|---|---|---|
  | `ref_out_delay` | tt | 84.57 ps | 84.53 ps |
  | | ss_hot | 114.60 ps | 114.54 ps |
  | | ff_cold | 62.78 ps | 62.76 ps |
  | `release_skew`, eight phases | tt | 56.22 to 56.69 ps | 55.90 to 56.37 ps |
  | | ss_hot | 68.40 to 68.97 ps | 67.88 to 68.45 ps |
  | | ff_cold | 47.67 to 48.18 ps | 47.49 to 48.00 ps |
  | `pfd_release_lead` | tt | 3908.01 ps | 3908.28 ps |
  | | ss_hot | 3888.66 ps | 3888.97 to 3888.98 ps |
  | | ff_cold | 3920.84 ps | 3920.99 to 3921.00 ps |
  | `supply_ref_retime` | tt | 23.230 uA | 23.304 uA |
  | | ss_hot | 24.362 uA | 24.439 uA |
  | | ff_cold | 22.226 uA | 22.302 uA |

  The first feedback edge, the first stage's margin and its first period moved by 0.12, 0.65 and
  0.02 ps at most. The PFD reset's assertion edge, which no bench judges, comes 0.5 to 1.1 ps
  earlier (a deck of the retimer alone with the bench's output capacitors, same commits), because
  the minimum device that holds `early_first` high also steadies it while `early_second`
  discharges. Note that `pfd_rst_n` now falls at once if `en` falls while REF is low. The logic
  drops `div_en` and `div_rst_n` together on a rising edge of REF or `clk_logic`, while REF is
  high, so the PFD still enters reset on the next falling edge.

- **Tank cycles counted across a feedback edge.** The loop bench counted the tank's rising edges
  between successive feedback edges. At ff_cold with the reweighted varactor (`signoff sim
  signoff/hilpll.toml loop --corner ff_cold` on f079a32, 2026-12-24) the first period after the
  release ran from 2.5 ps before one tank edge to 1.6 ps after the 32nd one, because the first
  feedback edge's delay differs by a few ps from the next ones, so 33 edges fell inside a period
  of 7.9961 ns, which is 32.01 tank periods. Fix: each period is divided by the mean tank period
  inside it and rounded, and a period more than a quarter cycle from a whole number is refused
  (`measure.tank_cycles`). The same run's waveform reads 32 in all eleven periods at tt, ss_hot and
  ff_cold.

- **First feedback edge 1.0 to 1.6 ns behind the reference after the release.** The dividers'
  first edge reached the PFD after the retimer's release delay, the wait of `release_sync` for the
  next falling prescaler edge (0 to 0.5 ns by the prescaler's phase), half a prescaler cycle to the
  first stage's rising clock and the four TSPC stages, while the reference went straight to the
  PFD. The retime block bench on b6a2e98 (run B0, 2026-12-25) put it 0.961 to 1.397 ns behind at tt,
  1.186 to 1.622 ns at ss_hot and 0.802 to 1.176 ns at ff_cold over its eight phases, and the
  relock did not apply it (review case P1, design review case D1). Fix: a new cell, `ref_match`,
  between the retimer and the PFD, whose delay matches the chain's release-to-edge latency.
  A divider preset that shortens the first period by whole prescaler cycles was the other way. It
  was not taken, because it cuts only the first edge, and the matched path also takes out most of
  the chain's supply push at the PFD (review case P4).

  The cell has two parts. Four replicas of the TSPC stage follow the chain over corners and supply.
  Each is the stage itself with its reset held off and its state precharged from the stage's input,
  so every rising clock passes as the chain's first edge after the release does. On the same driver
  and loads the replica's stage delay is within 5 ps of the real stage's first edge at tt and
  ss_cold (a deck of the two chains side by side). The two tank cycles of the wait are a fixed time
  that no gate follows, so a kit RC (high_po 0.35 um by 9 um into a 5 by 5 um MIM) makes them, with
  a receiver large enough that its output edge takes no supply push. The RC is centred so that the
  corners' errors sit on either side of zero. The retime block bench now drives the PFD's load from
  `ref_match`, gives the chain the analog top's 1.8 fF stage wires, measures each phase's error
  against the delayed reference at the PFD and prints the latest, the earliest and the worst. Every
  phase's error lies within one prescaler cycle above the least, so the bench also prints the
  bounds over every phase, the least plus 0.5 ns and the largest less 0.5 ns.

  | Attempt | Corner | Latest (ps) | Earliest (ps) | Bounds over every phase (ps) |
  |---|---|---|---|---|
  | E0: RC of 9 um, receiver 1 um and 0.5 um | tt | +201.9 | -234.8 | |
  | | ss_hot | +48.7 | -387.5 | |
  | | ff_cold | +271.8 | -102.2 | |
  | E1: RC of 8 um, receiver 1 um and 0.5 um (3f87283) | tt | +247.4 | -189.4 | +310.6, -252.7 |
  | | ss_hot | +104.5 | -331.8 | +168.2, -395.5 |
  | | ff_cold | +306.3 | -67.7 | +432.3, -193.7 |
  | | ss_cold | -52.8 | -488.8 | +11.2, -552.8 |
  | | ff_hot_low | +339.6 | -96.1 | +403.9, -160.4 |
  | E2: RC of 9 um, receiver 4 um and 2 um (68c0e2b) | tt | +228.7 | -208.0 | +292.0, -271.3 |
  | | ss_hot | +98.3 | -338.0 | +162.1, -401.7 |
  | | ff_cold | +285.9 | -88.1 | +411.9, -214.1 |
  | | ss_cold | -47.9 | -483.9 | +16.1, -547.9 |
  | | ff_hot_low | +322.6 | -113.2 | +386.8, -177.4 |
  | E4: E2's cell, the cut deck, the reference swept (222fe7a) | tt | +227.3 | -209.5 | +290.5, -272.8 |
  | | ss_hot | +92.8 | -343.5 | +156.5, -407.2 |
  | | ff_cold | +285.4 | -88.5 | +411.5, -214.6 |
  | | ss_cold | -51.9 | -487.9 | +12.1, -551.9 |
  | | ff_hot_low | +319.0 | -116.8 | +383.3, -181.0 |

  E0 was not committed. E2 is the cell as built, and it lands every phase within 0.42 ns of the
  reference at tt, ss_hot and ff_cold (0.5 ns in the architecture). The crossing ss_cold misses by
  48 ps at its early bound, -548 ps (52 ps, -552 ps, in E4). There the path is 136 ps longer than at ss_hot although its
  resistor is 7 % lower and the replicas are as fast, so the cause is most likely the RC's
  receiver, whose two thresholds add up to almost the whole 1.71 V supply at ss and -40 C and
  which then switches late on a slow falling edge; that was not run apart. An attempt that split
  the RC into a falling and a rising half, so that a threshold off half the supply would lengthen
  one half and shorten the other, made the fixed part 33 % longer at ss_hot and 46 % at ss_cold
  than at tt, against 29 % at ss_hot for one RC, and was dropped (a deck of the path alone, not
  committed). The process corners move the RC with
  the devices (res_high and cap_high at ss), so the fixed part still follows the corner by +24 and
  -25 % where the wait does not, and that sets the spread of the centres over the corners, -0.12 ns
  at ss_hot and +0.10 ns at ff_cold. The PFD is now released 4.84 to 5.59 ns before the reference
  edge that it must catch (3.89 to 3.92 ns before), and the release order of the PFD, the pump and
  the dividers is as before. The path draws 54 to 56 uA from the supply at 125 MHz over the
  corners, about 0.1 mW, against 21 to 23 uA for the retimer. In standby its input rests low, so it
  is static, and the retimer's standby figure with it is still 0.01 uW at tt (the logic bench's
  transistor run of the REF stages, `standby.analog_report`, on 5e1ad88).

  When the branches met, the divider's last stage had become `tspc_div2_pfd` (PFD and charge
  pump, below) while the path's last replica kept the plain stage's 1.4 and 0.7 um output, so the
  reference input would have risen slowly and set the loop late by about as much as the slow
  feedback edge had set it early. The last replica now takes `tspc_div2_pfd`'s 3 and 1.5 um output
  and a copy of the counter stage's clock input as load. The retime block bench on 8b540b1 (run I1)
  reads the latest and earliest phases at +220.2 and -216.6 ps at tt, +84.9 and -351.4 ps at ss_hot
  and +278.4 and -95.5 ps at ff_cold, with bounds over every phase of +283.4 and -279.8, +148.6 and
  -415.1, and +404.5 and -221.6 ps, and the review measured both PFD inputs' 20 to 80 % edges at
  61 and 60 ps at tt and 82 and 82 ps at ss_hot (review run R4).

  The supply push of the feedback edge at the PFD is now the chain's edge's move less the
  reference path's for the same 20 mV push, both on transistors (`jitter.supply_figures`). Runs S1
  on 68c0e2b (the jitter bench's chain deck and a deck of the retimer and `ref_match` into the
  PFD's load, 2026-12-25):

  | Corner | Feedback edge (ps/mV) | Reference path (ps/mV) | At the PFD (ps/mV) |
  |---|---|---|---|
  | tt | -0.7437 | -0.7961 | +0.0524 |
  | ss_hot | -1.1558 | -1.1409 | -0.0149 |
  | ff_cold | -0.4918 | -0.5205 | +0.0288 |

  With the receiver at 1 um and 0.5 um (E1) the reference path moved -0.9017 ps/mV at tt, so the
  PFD saw +0.158 ps/mV. The slow edge then reached stage 1 through a weak gate, which alone took
  -0.17 ps/mV; at 4 um and 2 um it takes -0.07. The architecture's budget is 0.03 ps/mV, so tt is
  0.022 over and the other two meet it.

  The retime bench's run was cut from 38 to 22 ns by asking for the release 16 ns earlier. Run E3
  (the cut deck on E2's cell, tt and ff_cold) moved every phase's error by -1.4 to -1.5 ps at tt and
  -0.4 to -0.5 ps at ff_cold, and every other figure by under 0.6 ps, and took 62 CPU s a corner
  for eight phases. At ss_hot the cut deck reads 5.5 ps earlier at every phase than the long one
  (M1 and E4 against E2); the cause was not traced. The model bench's relock run first took four of the eight phases (0, 62, 188
  and 375 ps), whose bounds lay within 63 ps outside the eight's at all five corners of E1 and E2.
  At tt and 105 C (run M2) those four gave -125.6, -63.7, +62.4 and -0.8 ps, a span of 188 ps, so
  the bounds came out at +374.4 and -437.6 ps. The bench had moved the tank with its enable, and a
  tank one cycle later can start the prescaler on the other of its two phases. The bench now moves
  the reference and the request instead and leaves the tank and the enable where they are (run E4,
  222fe7a, which gives tt's figures to 0.01 ps). At ff_cold the first edge still gives one error at
  references 250 ps apart (-26.6 ps at 0 and 250 ps, +98.4 ps at 125 and 375 ps), so four evenly
  spaced phases left the early bound 187 ps outside the eight's there. The relock run therefore
  takes all eight, about 57 CPU s a corner. That the first edge can move by half a prescaler cycle
  at ff_cold points at `release_sync` or the first stage and was not followed up (review cases D7
  and D8 of `release_sync`).

  The relock run at 105 C (`signoff sim signoff/hilpll.toml model --corner C --at temp=105`, runs
  M4 on 222fe7a and M5 on 60d4252, 2026-12-25, eight phases) starts the model from each bound in
  turn:

  | Corner at 105 C | Latest, earliest (ps) | Bounds (ps) | Relock from the late bound (us) | From the early bound (us) | `relock_us` |
  |---|---|---|---|---|---|
  | tt | +124.3, -187.5 | +312.6, -375.7 | 1.540 to 1.580 | 2.396 to 2.412 | 2.412 |
  | ss_hot | +92.8, -343.5 | +156.5, -407.2 | 1.628 to 1.660 | 2.644 to 2.668 | 2.668 |
  | ff_cold (M6, 60d4252) | +310.6, -125.4 | +374.6, -189.4 | 1.524 to 1.548 | 1.804 to 1.828 | 1.828 |

  The early edge sets the figure at every corner, and it was 2.292, 2.068 and 1.772 us with the
  first edge on the reference (CI19). At tt and 105 C the first edge also gives one error at references 250 ps apart,
  so its eight phases span 312 ps and the bounds lie well outside what any phase gave. Runs M1 and
  M2 (5e1ad88, four phases, the tank swept) gave 2.668 and 2.428 us. The first-edge run took 60 CPU
  s (53 at ff_cold) and the second run of the logic about 16 CPU s a corner.

  The loop bench at tt with the matched path (run L2, `signoff sim signoff/hilpll.toml loop --corner
  tt` on 8b88085, 2026-12-25) met every row: 1.327 ps of wander, 6.90 ppm, 16.72 % of model
  agreement, 32 tank cycles in every period and the correction sign +1 in all 9 judged cycles. The
  whole transistor run's first feedback edge after the release is -84.8 ps at the PFD, where CI19 had
  +1120 ps. The settling run's fitted divider has no chain latency, so there the first edge comes
  1061.9 ps before the delayed reference. Its first try (run L1 on 5e1ad88) stopped in the model's
  own run of the settling sequence, which put the first edge 1.06 ns before the releasing edge and
  then read the next one. Fix: the model's runner takes the run's reference delay too. The bench
  took 29.6 CPU min (whole transistor run 16.9, settling run 11.3), against 18.1 in r_loop_tt.

- **First edge up to 0.56 ns early at the crossing ss_cold.** The retime block bench on 06fb287
  (run RM1) put the matched path's early bound at ss_cold at -561.0 ps, with every phase early
  (latest -61.0 ps), and ff_cold's late bound at +404.5 ps (review case Q3). A deck of the retimer
  and the matched path alone, with the chain's stages probed in the block bench, split the path
  (runs RM2). The part of the chain that the fixed time stands for, the mean 0.5 ns of wait, the
  retimer's release skew and the chain's stages less the replicas, came to 519 to 527 ps over the
  three corners and four crossings, so the whole spread was the path's. The plain receiver took
  304 ps at ss_cold against 115 ps at tt, because there the RC had fallen to 34 % of the supply
  before it switched (42 % at tt), and the RC itself ran 19 % longer than at tt at ss_cold and 31 %
  at ss_hot.

  Fix: the receiver is a low-threshold inverter (lvt PMOS 4 um by 0.35 um, lvt NMOS 1 um), which
  switches at 44 to 48 % of the supply at every corner and crossing. Passives whose corners cancel
  were not available, because a kit corner moves every resistor and every capacitor the same way
  (res_high raises high_po's sheet resistance by 14 % and cap_high the MIM's by 11.5 %). So a fifth
  replica stage now makes about 150 ps of the fixed time and a shorter RC the rest (6.75 um against
  9 um). The RC follows the passives and the stage the transistors, which move together at the
  three corners but apart at the passive crossings, where the RC alone had spread the most. The
  stage also carries a supply push that the receiver no longer has. With the low-threshold receiver
  alone, the path pushed about -0.61 ps/mV at tt against the chain's -0.713, which would have left
  -0.10 ps/mV at the PFD.

  | Corner | RM1, 06fb287: latest, earliest (ps) | Bounds (ps) | RM6, 4e592c6: latest, earliest (ps) | Bounds (ps) |
  |---|---|---|---|---|
  | tt | +220.2, -216.6 | +283.4, -279.8 | +239.0, -197.8 | +302.2, -261.0 |
  | ss_hot | +84.9, -351.4 | +148.6, -415.1 | +88.9, -347.4 | +152.6, -411.1 |
  | ff_cold | +278.4, -95.5 | +404.5, -221.6 | +290.6, -83.4 | +416.6, -209.4 |
  | ss_cold | -61.0, -497.0 | +3.0, -561.0 | +99.3, -336.7 | +163.3, -400.7 |
  | ff_hot_low | +311.9, -123.9 | +376.2, -188.1 | +259.3, -176.5 | +323.6, -240.7 |
  | ff_passives_high | +61.1, -375.8 | +124.2, -438.9 | +148.7, -288.2 | +211.8, -351.3 |
  | ss_passives_low | +358.6, -79.6 | +420.4, -141.4 | +290.9, -147.3 | +352.7, -209.2 |

  Every bound is now within 0.42 ns of the reference at the three corners and the four crossings.
  ff_cold's late bound and ss_hot's early bound set the figure, 83 and 89 ps inside 0.5 ns,
  because the RC and the stage both follow the corner between them. The eight phases at ff_cold
  span only 374 ps, since a reference 250 ps later can give the same first edge there (review
  cases D7 and D8 of `release_sync`), so its bounds lie 31 ps further out than the other corners'.
  Two earlier sizes were run at all seven (RM4, lvt receiver 8 and 2 um with 5.7 um of RC: +424.0
  ps at ff_cold, -381.1 ps at ss_hot; RM5, 4 and 1 um with 6.4 um: +428.4 and -392.8 ps). The
  smaller receiver draws about 11 uA less at tt from its crowbar on the slow edge. A receiver with
  a weaker PMOS (3 or 2 um with the 1 um NMOS) switches lower and spread more (RM2). The path now
  draws 61.6 to 80.5 uA at 125 MHz over the corners and crossings, against 51.8 to 64.5 uA (RM6
  against RM1), about 22 uW more at tt. In standby the retimer with the path takes 0.03 uW at tt
  (run RM8, `standby.analog_report` on 4e592c6), against 0.01 uW, from the low-threshold PMOS's
  leakage.

  With mismatch seeds 1 to 4 at ss_hot (run RM10) the early bound is -409.5 to -452.3 ps, against
  -411.1 ps without mismatch (the review's eight seeds on the old cell gave -389.6 to -439.7 ps).
  The path alone moved by -25 to +35 ps over seeds 1 to 6 at ss_hot with either receiver size
  (RM2), so the receiver is not what the seeds move.

  The model bench's run at 105 C was taken again at ss_hot alone (run RM9). Its retimer bench gives
  the bounds +152.6 and -411.1 ps, and the relock takes 2.668 us from the early bound, as in CI21
  from -415.1 ps. The retimer bench took 59.8 CPU s there, as before. tt and ff_cold at 105 C were
  not run again.

  The supply push at the PFD now takes the worse of two REF_CLK sources (Logic, section REF_CLK),
  its swing following the supply and held at the corner's supply. Both cases, 20 mV push on
  transistors (runs RM3 on 06fb287's cell and RM7 on 4e592c6, the model bench's functions at 4.0
  GHz):

  | Corner | Feedback edge (ps/mV) | RM3: reference path, following and held (ps/mV) | At the PFD (ps/mV) | RM7: reference path, following and held (ps/mV) | At the PFD (ps/mV) |
  |---|---|---|---|---|---|
  | tt | -0.7129 | -0.7703, -0.7359 | +0.0574, +0.0230 | -0.7794, -0.7450 | +0.0665, +0.0321 |
  | ss_hot | -1.1119 | -1.1027, -1.0524 | -0.0092, -0.0595 | -1.1422, -1.0917 | +0.0303, -0.0201 |
  | ff_cold | -0.4706 | -0.5023, -0.4769 | +0.0317, +0.0063 | -0.5245, -0.5014 | +0.0539, +0.0307 |

  The worse case was 0.0574, 0.0595 and 0.0317 ps/mV and is now 0.0665, 0.0303 and 0.0539 ps/mV,
  so the largest over the corners went from 0.060 to 0.067 against the architecture's budget of
  0.03. The held swing reads later at a higher supply, because the retimer's input switches at a
  fraction of the supply, which then rises on the same edge. The two cases lie 0.023 to 0.050
  ps/mV apart, and the push at the PFD moves by 0.036 to 0.052 ps/mV between tt and ss_hot, so no
  one push of the path keeps both cases within 0.03 ps/mV at tt and ss_hot together. The held
  case adds one 12 ns run of the reference path to the model bench's jitter part, 2.0 CPU s at tt.

## PFD and charge pump

- **Pump bench with the mirrored wiring.** After the loop polarity fix the analog top drives the pump's
  down input from the PFD's up output, but the pump bench still wired up to up, so its static phase
  error and spur belonged to a pump the top does not build. Fix: the bench wires the pump as the top.
- **Run CI21 failed on three items.** The whole transistor run at ss_hot now releases 5.7 ps from
  the reference, inside the pump's +29.5 ps zero-drift offset, so its nine cycles all moved toward
  that offset and the correction-sign row, judged against zero, read -1. The planted LDO fault's
  power-up run at tt stopped 502 us into the 1 ms ramp on the varactor model's cosh, so that row had
  no value at tt and signoff saw no pass-to-fail, although ss_hot and ff_cold failed it. The relock
  row met its limit from the measured first edge, and signoff refuses a pending row under which
  nothing fails. Fix: the first two stand in the pending list as misses with their figures
  (`hilpll:spec:transistor_correction_sign`, `hilpll:faults:ldo_integrator_inputs_swapped`), and
  the relock's terms that the bench still leaves out stand under `relock-terms`. Judging the sign
  against the pump's offset, and a power-up bench that reads a broken IP through such a stop, are
  not built.
- **Settling run stopped at ss_hot on the merged tree.** With the matched reference path, the PFD
  stage and the rail-fed trim DAC merged, the open settling run's operating point at ss_hot went
  through dynamic gmin stepping, and the kit poly resistor's body in the VCTRL monitor printed "out
  of range for ^", so the runner stopped the loop bench with no figure (run I2 on 8b540b1). Fix: the
  loop bench treats that message like a failed operating point at a corner off 27 C and starts the
  run again from the 27 C levels; the runner still stops on it in every other case and on a second
  appearance.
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
  they switch to the output. Four amplifiers in parallel brought the offset to about 10 mV, and the
  20 seeds still ran from -51.03 to +46.10 ps over the lock window, three past 40 ps.
- **Static phase error under mismatch, causes separated.** At seed 10 (0.8 V) and seed 15 (1.1 V),
  holding the dump node at the output with an ideal source in a trial copy moved the error from
  -51.0 to -33.8 ps and from +46.1 to +37.7 ps, about 0.85 ps per mV of dump offset. At seed 10 most
  of that offset was the old amplifiers' own (-20 mV against about +3 mV from the idle current
  difference). The up and down mismatch over the reset pulse gives about 5 ps at seed 15, and the
  PFD's skew stays within 3 ps of nominal. Fix: a replica of five units a side, which halves its
  mismatch to the main sources, and four constant-Gm dump amplifiers whose tail is steered between
  large n and p input pairs (0.26 to 0.38 mS each over 0.3 to 1.5 V), on a 4 pF dump capacitor. The
  20 seeds now run from -28.33 ps (seed 10) to +33.80 ps (seed 19) at tt (pump bench on 7aea993,
  2026-12-23). The pump and bias draw 0.35 to 0.45 mA more at tt.
- **Systematic dip and peak (open).** At tt the error is about -21 ps at 0.8 V and +31 ps at 1.1 V
  even with the dump node held ideally and the bias nodes frozen, so it comes from the switching at
  the output and not from the amplifiers, as the earlier entry here assumed. The cause is not
  isolated further. The new amplifiers' output mirrors hold the dump node about 15 mV above the
  output at 0.5 V and 12 mV below it at 1.3 V, so 11 seeds now have their worst error at 0.5 V, and
  the sample run reads 0.5, 0.8 and 1.1 V.

- **Servoed main sink, tried and not merged (review case M6).** Branch `pump` (7aa2ebd) dropped
  the replica branch and the four dump amplifiers and servoed the main sink's gate on the dump node
  with one rail-to-rail amplifier (5 uA tails, inputs 20/1 and 40/1 um, mirrors 8/2 and 4/4 um,
  4.5 pF from the sink's gate to the dump node), with the old pump amplifier holding the dump node
  at out only while the pump is off. Two earlier compensations, 20 pF to ground with and without
  10 kOhm, oscillated at 2.5 MHz. The kept one gave 70 to 82 degrees of servo margin at tt, ss_hot,
  ff_cold and ff_hot_low, and the pump bench gave (runs `p_pump_*` on 7aa2ebd, 2026-12-24):

  | Corner | 20 seeds | Nominal, five levels | Spur |
  |---|---|---|---|
  | tt | -35.11 to +35.41 ps (-28.33 to +33.80 in CI18) | -23.09 to +28.05 ps | -89.35 dBc |
  | ss_hot | -32.40 to +38.11 ps (seed 19 +41.1 before) | -16.92 to +26.66 ps | -93.76 dBc |
  | ff_cold | -14.66 to +22.72 ps | -23.88 to +15.15 ps | -88.04 dBc |

  The loop bench at tt met every row, with the model agreement at 19.82 % against the limit of 20
  (16.80 % in CI18) and the wander at 0.861 ps (0.284). It was not merged: the spread with mismatch
  grew at tt, the servo's offset was 3.81, 1.87 and 2.35 mV sigma at 0.3, 0.9 and 1.5 V against the
  aim of 2 mV, and the independent review (cases W8 and W9) found the 4.5 pF capacitor lifting the
  charge of a 1 ns down-only pulse 22 % above the up side's, and the bench's down current read from
  an idle sink that the servo forces equal to the up current (`pump-mismatch-corners`).

- **Loop rested 15 ps past the pump's offset (mended, review case P6).** Before its step the
  settling run at tt rested at -30.4 ps in CI and at -31.55 ps in run PH1, where the pump bench's
  zero-drift offset at the same VCTRL is -13.08 ps (PH5). Both read FB less REF at the PFD's inputs
  where each crosses half the supply. Probed inside the PFD, the loop rested at -16.2 ps at the
  flops' outputs: the feedback flop's output followed its input by 109.9 ps and the reference
  flop's by 94.6 ps. The feedback input rose in 120 ps (20 to 80 %) and the reference input in 53 ps,
  because the last TSPC stage drives the PFD, the counter stage and 6 fF of wire with its 1.4/0.7 um
  output inverter, while ref_retime drives the PFD's other input with 3/1.5 um. The pump bench
  drives both inputs alike (69 ps), so it has no such term. The other candidates do not reach 15 ps.
  The settling run rests at 0.8595 V, within 1 mV of the VCO bench's lock point, so the pump's
  mismatch there is the one the pump bench measures; its oscillator draws nothing, a MIM stands for
  the varactor port, and the monitor loads VCTRL with gates only. A balanced inverter pair on each
  PFD input (trial PH2) left the loop at -31.12 ps, because the inverters' own delay followed the
  input edge. Fix: the stage that drives the PFD, `tspc_div2_pfd`, has ref_retime's 3/1.5 um output.
  The divider, retime and standby benches take the same stage; the jitter bench's copy of the chain
  does not yet. The settling run's error at the PFD's inputs before its step, against the pump
  bench's offset at the VCTRL where it rests:

  | Corner | Stage | Edges, REF and FB (20 to 80 %) | Loop at the inputs | At the flops' outputs | Pump bench | Run |
  |---|---|---|---|---|---|---|
  | tt | plain | 53, 120 ps | -31.55 ps at 0.8595 V | -16.2 ps | -13.08 ps | PH1, PH5 |
  | tt | to the PFD | 52, 61 ps | -17.30 ps at 0.8592 V | -15.0 ps | -13.08 ps | PH3 |
  | tt | to the PFD | | -17.71 ps at 0.8594 V | | -13.18 ps | PH8 |
  | ss_hot | plain | 67, 147 ps | +11.59 ps at 1.0112 V | +33.0 ps | +29.49 ps | PH13 |
  | ss_hot | to the PFD | 67, 78 ps | +33.27 ps at 1.0109 V | +35.7 ps | +29.49 ps | PH14 |
  | ss_hot | to the PFD | | +31.27 ps at 1.0110 V | | +29.49 ps | PH17 |
  | ff_cold | to the PFD | 42, 49 ps | -23.09 ps at 0.8719 V | -21.55 ps | -19.30 ps | PH15 |
  | ff_cold | to the PFD | | -22.44 ps at 0.8719 V | | -19.30 ps | PH18 |

  The plain stage's slow edge set the loop 15 to 21 ps early against the pump's offset, at every
  corner, so it hid most of ss_hot's positive offset and doubled tt's negative one. With the new
  stage the loop bench's settling run (PH8, PH17, PH18, locked for 0.8 us) rests 1.8 to 4.5 ps
  beyond the pump bench's figure at each corner, and the probes locked for 0.6 us 3.8 to 4.6 ps. The
  7 to 11 ps of edge time still between the inputs give 1.5 to 2.4 ps of it in the flops. The rest
  was not separated; at ss_hot it is partly a lock still moving, since the error there fell from
  +33.27 ps at 0.6 us to +31.27 ps at 0.8 us and ended the run at +25.01 ps, while tt and ff_cold
  ended within 0.4 ps of their resting figures. The loop bench now prints `settle_resting_error_ps` beside
  `settle_pump_error_ps`, one run of the pump bench's offsets at the VCTRL where the settling run
  rests (0.20 CPU min at tt). The whole transistor loop (`make lock-full`, run F5) had a mean of
  -19.8 ps over its last ten cycles, from a lock that was still moving; it was not run again with
  the new stage.
- **Lock-point figure interpolated over a steep curve.** The pump bench took its lock point's error
  by a straight line between its levels, but the error moves by up to 25 ps in 0.05 V (tt, 0.7 to
  0.8 V). At tt that line gave -10.1 ps at 0.860 V against -13.08 ps run there (PH4 and PH5), and at
  ss_hot the lock point at 1.01 V sits on a peak of +29.49 ps that the line between 0.9 and 1.1 V
  would put at +15.1 ps (PH6). Fix: the bench runs its offsets at the lock point itself (0.19 CPU
  min at ss_hot), and the spur's ripple run takes that figure. With the ripple run at the lock
  point's own offset the spur reads -93.1 dBc at tt and -109.2 dBc at ss_hot (PH11 and PH16),
  against -91.7 and -90.9 in CI19.
- **Static phase error over the monitor's whole window (review case P5).** The sweep ran from 0.5 to
  1.3 V, while the VCTRL monitor lets the loop lock from 0.4 to 1.4 V. Over the whole window in
  0.05 V steps (PH4, PH6, PH7), the error is:

  | Corner | 0.4 V | Dip | Peak | 1.4 V | Worst |
  |---|---|---|---|---|---|
  | tt | +22.83 ps | -16.71 ps at 0.80 V | +23.90 ps at 1.10 V | +8.88 ps | +23.90 ps at 1.10 V |
  | ss_hot | +29.63 ps | -9.29 ps at 0.75 V | +29.49 ps at 1.01 V | +9.75 ps | +29.63 ps at 0.40 V |
  | ff_cold | +17.65 ps | -20.83 ps at 0.90 V | +19.82 ps at 1.15 V | +7.88 ps | -20.83 ps at 0.90 V |

  At ss_hot the worst moves from +28.39 ps at 0.5 V to +29.63 ps at 0.4 V. Fix: the plain run takes
  0.4, 0.8, 0.9, 1.1 and 1.4 V, which meet each corner's worst (PH11 and PH16 print +23.91 ps at tt
  and +29.63 ps at ss_hot). The mismatch samples were first cut to 0.4, 0.8, 1.1 and 1.4 V (PH9),
  but 0.5 V, run on its own for the same 20 seeds (PH10), read up to 1.03 ps further out than 0.4 V
  in 14 of them, seed 19's +34.40 ps among them against +33.84, so the samples take 0.4, 0.5, 0.8,
  1.1 and 1.4 V. The worst fell on 0.8 V in 4 seeds and on 1.1 V in 5, and 1.4 V came no nearer than
  9.5 ps to any seed's worst. The 20 seeds give -27.09 to +34.40 ps (PH11) against -28.33 to
  +33.80 ps at 0.5 to 1.1 V in CI19. The ends moved because the offset is now read at the PFD's inputs:
  under mismatch the bench's two kit drive resistors differ, and a seed's inputs then sit up to
  3.6 ps from the programmed offset. Seed 10 at 0.8 V reads -28.33 ps against the programmed offsets
  and -27.09 ps at the inputs. A level costs about 0.15 CPU min a seed
  (PH9's four levels took 14.8 CPU min over the 20 seeds, PH11's five 17.7), so the two added levels
  cost about 6 CPU min.
- **Gain at rest 1.3 to 1.8 times the DC current (open).** Near rest each pump pulse lasts about
  the PFD's reset pulse, and there the filter takes 1.27 to 1.80 times the DC current's charge per
  picosecond of phase offset at worst (pump bench, runs RG3: 1.446, 1.272 and 1.796 at tt, ss_hot
  and ff_cold), while the model took the DC current. With the gain at rest the model's bandwidth
  reads 2.621 MHz at tt and 3.211 MHz at ff_cold against 2.2 (RG6, RG5). Two causes add. The
  steering transmission gates are weak near mid-rail, since the regular PMOS has a threshold near
  0.9 V, and both gates of a pair are off together while their drives cross at mid-swing. The
  source's drain (about 0.2 pF) then charges up by 200 mV during each hand-over and gives that
  charge to the filter over the next 100 ps or more (run G4 at ff_cold and 0.891 V: the up source's
  drain idled at 0.928 V, rose to 1.13 V and stayed near 1.1 V through the pulse). Per path at tt
  and 0.854 V, the up current gave 259 uA per picosecond of pulse width, 1.3 times its DC current,
  and the down current 199 uA (G4). Second, the PFD's difference of pulse widths grows 1.13 to 1.25
  times as fast as the offset near zero at ff_cold (G14): the both-high NAND sits on the flops'
  outputs, and as the later output rises the NAND's falling output feeds back into it, so the later
  pulse starts late. The attempts, each by a scratch offset sweep at the three corners:

  | Attempt | Gain at rest against DC | Static phase error (ps) | Runs |
  |---|---|---|---|
  | PFD drivers four times stronger | 0.90 to 1.05 | +10 to past +50 | G2, G3 |
  | Low-threshold devices in the transmission gates | 0.95 to 1.1 | +25 to past +50 | G5, G7 |
  | Transmission gates driven make-before-break | 0.89, flat | past +50 | G6 |
  | Single-type pairs, a delayed copy of the PFD's output through NOR and NAND gates | 0.83 to 1.25 | -33 to +18 | G9 |
  | The same, dump amplifiers' output stage at L 2 um, switches sized | 0.86 to 1.26 | -24 to +16 | G11, G12, G15 |
  | The same with a two-inverter delay in the PFD's reset path | 0.84 to 1.19 | -23 to +17 | G15, G16, H5, H11 |
  | The same with the PFD's detect behind its own inverters, no delay | 0.79 to 1.12 | -25 to +18 | G18 to G20 |
  | Single-type pairs with a true overlap and buffered gates | 0.72 to 1.07 | -18 to +25, past +50 with more overlap | G22, G23 |

  The fifth and sixth rows were run further. With the reset delay (605657d) the loop bench met every
  row at ss_hot and ff_cold (runs H2, H3: model agreement 5.27 and 3.28 %, the small step 15.71 and
  7.31 %), the model bench gave 2.019 MHz at tt and 2.190 MHz at ff_cold (H4), the pump bench's
  gain at rest 0.84 to 1.19 times the DC current (H5, H11), the 20 seeds at tt -20.98 to
  +38.17 ps (G17) and the power-up bench met its rows (H7). A review by a reader with no part in it
  (cases X1 to X6 in the design review) then found that the pairs did not overlap: the delayed copy
  came from the PFD's complement output, which led by 43 to 59 ps because it drove less gate, so
  each hand-over held a gap of 11 to 25 ps, and the figures above rest on it. With the pump
  tri-stated and its bias off, the PMOS-only dump switch let the up source's drain float to 1.71 V
  at ff, 1.89 V and 105 C, where the 60 um output switch with L 0.15 um leaks 7 to 26 nA over 0.4 to 1.4 V into
  VCTRL (0.02 nA before), and the model bench's run at 105 C then missed `wake_freq_error` at
  ff_cold with 0.840 %. The dump loop's phase margin fell to 21 degrees with the L 2 um stage (20 pF
  on dump brings it back to 60 degrees or more at tt and ff_cold, G22), and at ss_cold the nominal error reached -44.69 ps
  (the parent reads +4.57 ps). With a true overlap (the delayed copy taken from the output itself,
  buffered gates, runs G22 and G23) the pairs bridge out and dump for the overlap, the dump's
  systematic offset then sets the error, and more overlap moved it past +50 ps. Output switches at
  L 0.3 um leak under 0.01 nA at ff and 105 C but move the error by about -100 ps at the same sizes
  (probe G24). None of these was merged: the cells stay as they were, and the bandwidth, the gain
  at rest and the small step stand in the pending list with these attempts.

## Logic

- **Band search ended on the fast side.** The search kept a trial bit only on a count above 256, so
  a target exactly on a band ended one band faster. The tt lock then sat at 0.53 V, and ss_hot at
  3.92 GHz at 0.41 V, 10 mV inside vctrl_mon's low threshold (logic bench). Fix: a count of 256
  keeps the bit, which puts the lock at 0.90 V and 0.80 V.
- **Power-on reset in Icarus.** An `rst_n` that is 0 from time zero gives the flops no negative edge,
  so Icarus never resets them. The reset test and the cocotb harness drive `rst_n` from unknown or 1
  to 0.
- **cocotb runner.** `cocotb_tools.runner` passes the parent's `sys.path` to the simulator and calls
  `sys.exit` on a failed case under pytest and on a simulator crash. The bench imports the case
  module first and reads the results file after catching the exit.

## Benches

- **The whole IP's operating point at ff_cold after the trim DAC change.** In the clean-clone CI run
  CI22 (70762e9) the loop bench at ff_cold found no operating point at -40 C for the whole transistor
  run, and from the 27 C levels true gmin and source stepping failed too, with the varactor model's
  cosh out of range, and ngspice's transient operating point ran past 25 CPU min without an end.
  The DAC fed from the filtered vref adds a force loop and high-impedance nodes that the 27 C levels
  place far from their -40 C ones. The same deck's operating point at -6.5 C converged from the 27 C
  levels, and the -40 C one from the -6.5 C levels at once (run OP1). Fix: a failed operating point
  off 27 C is taken again from levels found at 27 C and then at the temperature halfway to the
  corner's, and from the 27 C levels alone where the halfway one fails (tests with a stand-in
  simulator). CI22 was stopped and run again on the fix (CI23).
- **The clean-clone run CI23 on the merged landing.** Three items missed that the helpers' runs
  had not shown, each recorded in the pending list.
  - The whole IP ran +0.158 % from 4.0 GHz at the preset at ss_hot (CI22 and CI23). With the trim
    filter tied to the rail, the whole transistor run's own operating point failed dynamic gmin
    stepping, and true gmin stepping started the run with VREF disturbed, 58 mV low 50 ns in, and
    the tank 0.18 % fast (run VX-A, the deck cut to 100 ns). With the tie's two switches taken out
    the deck ran -0.018 % (VX-B). With the trim DAC's nodes held by .ic at the whole IP's operating
    point, as the bias and LDO already are, dynamic gmin stepping converged and the deck ran
    -0.019 % with VREF steady (VX-D). Fix: the trim DAC's nodes are held with the bias and LDO's
    (after CI23, checked by VX-D's deck and the loop tests only, not by a loop bench or CI run).
  - The loop bench at tt stopped in its closed settling run on ngspice's "singular matrix: check
    node xmonitor.sense", which the bench reads as an error, so every loop row at tt gave no value.
    The cause was not looked into.
  - The logic bench's case lock_3g92_ss_hot ended its cold start on band 10 at VCTRL 1.274 V, not
    on the nearest band 11, on ss_hot's tuning table taken again for the new trim DAC (run T19),
    so its three planted faults could not be judged. The cause was not looked into.
- **VREF and the LDO's reference filter creep in the whole transistor deck (open).** Run F7
  repeated F6 and did not settle. Over its 2.2 us VREF rose from 1004.9 to 1084.9 mV and the rail
  from 1000.8 to 1150.9 mV, and VCTRL fell from 858 to 602 mV to hold the frequency, so the loop
  tracked a frequency ramp and rested 144 ps off. F6's waveform, read again, shows the same rise
  (VREF 1082 mV and rail 1152 mV at its end). The deck run again with more nodes saved (BP1) gives
  the order. All three inputs start at 1004.87 mV. By 96 ns VREF is 7.6 mV up, the buffers' input
  9.1 mV up and the filter 1.4 mV up, so the sourcing buffer's output falls from 1.56 to 0.70 V by
  256 ns and charges the filter at about 2.4 uA. The filter then lies above VREF (15 mV at 300 ns)
  and pulls VREF up through its 500 kOhm, and the rail follows the filter. With ngspice's device
  bypass off (BP2, BP3), VREF, the buffers' input and the filter stay within 0.02 mV of 1004.85 mV
  for 1 us and the bandgap's gate node within 0.3 mV. The rail climbs 3.4 mV as the integrator
  recovers, and the loop rests between -10.7 and -8.7 ps from 0.24 us on and is locked at -10.6 ps
  when the reference steps. Cause: `bypass=1` in the whole transistor deck
  (`benches/loop/loop.spice`), not the filter's held start. Bypass reuses a device's last currents
  while its voltages move little, which on nodes fed by about 1 uA or behind 500 kOhm is the likely
  way the error builds up. Not mended in this landing: bypass off in that deck and in the open
  settling deck (`benches/loop/open.spice`, not checked) changes the loop bench's figures and its
  CPU time, and waits for a clean-clone CI run of its own (`loop-deck-bypass`). The sign-off loop
  bench's ten-cycle run shares the deck, and its figures move with bypass too (in-situ tank
  3.999486 against 4.000042 GHz, first judged error +2.6 against -13.2 ps, BP1 against BP2). The
  cost of bypass off was not measured on a quiet machine. Device bypass saved about 17 % of the
  settling run (runs U6 and U7).
- **The VCO bench ran past its time-out on a loaded machine.** In the clean-clone CI run of commit
  39a352c the vco bench at ff_cold, which takes about 24 CPU min, was stopped at its 30-minute limit
  while other runs shared the eight cores. Fix: the bench's limit is 60 minutes, so a slower or
  busier machine still finishes it.
- **A logic case depended on the plant's lock phase.** After the arming moved the phase at which the
  cocotb plant settles, the feedback edges of `synchroniser_error` fell mid-way between the
  synchroniser's samples, so the case's jitter never moved the count and the case failed. The case
  now places the feedback's rising edges on clk_logic's rising edges between two windows, where a
  locked loop holds them, and reads 12 windows. A rounding difference between two clocks of the
  bench also let the plant's time run back by one ulp; both now take the simulator's time in
  femtoseconds.
- **A locked loop's ppm figure taken for a wrong unit.** signoff refused the 0.071 ppm frequency error
  at tt, a thousandth of the 100 ppm limit, as a figure that seems to lack its unit's prefix (CI run
  of commit 0d50451). The measure is in ppm (tested against a known answer), so the loop bench names
  `freq_error_ppm` under `as_printed`; `signoff sim signoff/hilpll.toml loop --corner tt` then judged
  the row met.

- **Own runs and signoff's in different ngspice modes.** signoff starts ngspice with
  `ngbehavior=hsa`, and the own runs used to start in the default mode. At ss_hot the static phase
  error came out +10.4 ps in an own run and -9.5 ps under signoff. Most of the 20 ps comes from
  the VCO and not from the pump. In the default mode the VCO bench's band 11 runs 0.22 % faster
  (4.0044 against 3.9956 GHz at VCTRL 0.9 V), so the lock point moves from 0.826 to 0.961 V. The
  pump's static phase error climbs 23 ps over that span, from -10.4 to +12.8 ps (hsa), because the
  dump amplifiers hand over from one input pair to the other there. At one VCTRL the two modes
  differ by 0.1 ps at 0.826 V, 3.5 ps at 0.9 V and 4.9 ps at 0.961 V. At 0.9 V this is 0.7 fC a cycle
  more charge during the pulses in hsa mode. DC up/down currents agree within 0.2 uA (168.5/169.2 uA in the
  default mode, 168.4/169.0 uA in hsa), the dump offset within 0.3 mV, pulse edges within 2.5 ps and the reset pulse
  within 2.2 ps (290.3 ps default, 288.1 ps hsa). Which model parameter hsa reads differently was not found.
  Fix: own runs take signoff's start-up file through `hilpll.spice.run`. The pump bench then gives
  the same ss_hot figure either way (see above). Runs: ss_hot, HEAD's `lock_point` and the pump's
  offset run in both modes, with the default mode set by `SPICE_USERINIT_DIR` pointing at a
  `.spiceinit` without `ngbehavior`.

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

- **Planted circuit faults that stop the power-up bench at ff_cold (open).** Both circuit faults, the
  bandgap's second output finger left out and the LDO integrator's inputs swapped, break the whole IP
  so far that at ff_cold its operating point can drive the varactor model's cosh out of range, and
  ngspice stops. A stopped run gives the row no value, and signoff counts only a pass-to-fail. In the
  clean-clone CI run of ab6088b the bias fault stopped at ff_cold and the LDO fault failed its row at
  every corner; in the run of 9cfc8db, whose only circuit change was 1.2 fF more on one wire estimate,
  the bias fault failed its row at every corner and the LDO fault stopped at ff_cold. Which fault is
  caught there rests on the solver's path, not on the bench. With the LDO's 10 pF reference filter
  (since taken out) the bias fault also stopped at ss_hot, where VREF still moved at 60.3 us of the
  70 us run. Not mended: a power-up bench that reads a broken IP's levels through such a stop
  (`hilpll:faults:ldo_integrator_inputs_swapped`).
- **Whole transistor run started in a mid-rail state at ss_hot.** With the lock point moved from
  1.0071 to 1.0103 V by the fifth set of CI-time cuts, the transient's own operating point failed
  dynamic gmin stepping, and true gmin stepping left REF, FB and the dividers near mid-rail, drawing
  166 mA; the tank died within 20 ns and the bench stopped on no tank crossing in its window
  (`signoff sim` of the loop bench at ss_hot on ea763ae). Cause: only the bias, the LDO and their
  nets were held at the whole IP's operating point, and the logic was only seeded. Fix: the
  logic's nets (dividers, PFD, retimers, reference drivers) are held too; the same deck's first
  point then matches the whole IP's operating point, and the loop bench runs at tt, ss_hot and
  ff_cold (`signoff sim` on c001ae7).

- **Wake bench's core load drew half the core's current.** The rail run's load was one kit strip
  sized from the sheet resistance alone, and its contacts add several hundred ohms, so it drew about
  1.0 mA where the core draws 1.6 to 2.1 mA. At that light load the LDO's integrator preset lifted
  the rail after the wake, and the rail row read 2.13 to 6.49 mV high instead of about 20 mV low
  (runs S16 against CI19). Fix: four strips behind the switch, their length found at each corner
  from two trial lengths in a DC run, draw the core's grown current.
- **Power-up bench stopped under the planted bias fault.** With the new LDO and the bias fault's
  missing output finger, VREF sat near 0.75 V and wandered by about 3 % to the end of the run, so
  the bench raised on a level still moving and printed no figure, and signoff counted the fault as
  missed (run CI19). A level still moving in the last 10 us still stops the bench, unless its point
  farthest from its nominal in that time lies more than 10 % from it, a level that is wrong whether
  or not it would settle; that point is then its figure. Under the fault VREF reads 26.4 % at tt and
  31.6 % at ss_hot, and the healthy bench's figures are unchanged (`signoff sim` of the power-up
  bench on patched and plain copies of 22eaad5 and of this commit's successor, 2026-12-25).

- **CI time, the model bench by deck.** Runs U1 to U8 measured where the model bench's CPU goes and
  checked each cut against the figures it had before (U1 to U11). CPU seconds below are each ngspice run's
  time from its deck's writing to its log's last line, one thread a run, which sum to within 10 %
  of the bench's own count. The machine ran other work beside them (load 3 to 9 on 8 cores), so
  the same decks took up to 37 % more CPU in one run than in another (the wake runs took 484 CPU s
  in U1 and 663 in U2), and the cuts are given in runs and time points as well.

  | Part (U1 at tt; the survey also from U3 at ss_hot) | Decks and time points | CPU s |
  |---|---|---|
  | Plain run, whole bench | | 434.8 |
  | Lock point: 16 short runs of 3 ns at 10 ps and a grown pair of 110 ns at 12.5 ps | 22546 points | 69.0 |
  | Survey at tt: 51 short runs and 4 slope runs of 110 ns at 12.5 ps | 50940 points | 140.9 |
  | Survey at ss_hot: 4 rounds grow 6 of 7 lock points in 10 slope runs, with 50 short runs | 103480 points | 359.8 |
  | Jitter's pushes: base, rail and gate runs of 110 ns at 10 ps | 3 x 11008 points | 92.9 |
  | Jitter's ISF: a probe of 18 ns, the reference and kicked runs of 48.7 ns at 5 ps | 23870 points | 62.0 |
  | Jitter's divider chain and its supply push, 26 ns at 5 ps | 10430 points | 15.3 |
  | Cold start in Icarus | | 16.0 |
  | Run at 105 C, whole bench | | 570.8 |
  | Lock point at 105 C | 22546 points | 68.3 |
  | Two tank runs of 305 ns at 10 ps, every transistor woken | 2 x 30519 points, 5.0 ms a point | 304.6 |
  | Pushes at 105 C: three runs of 110 ns at 10 ps | 3 x 11008 points | 90.9 |
  | Starts at trim codes 0 and 15, stopped at a 0.4 V swing | 18832 and 8447 points | 54.3 |
  | Standby runs of 1 us and 1 ms and rail runs of 3 us at 1 ns | 6666 points | 31.2 |

  Kept:
  - The survey's grown pairs take their short runs from the screen, which has already run every
    pair. A short run gives the same waveform whichever batch it runs in (the screen's and the
    pair's files at tt compared byte for byte in U1), so the pairs' own short runs only repeated
    them: 4 short runs fewer at tt, 10 at ss_hot and 6 at ff_cold, each 308 points of the loaded VCO,
    about 1 CPU s. Every one of the 78 figures that the plain run prints is equal before and after at
    tt (U1 against U2), ss_hot (U3 against U4) and ff_cold (U10 against U11), and the 56 of the run at
    105 C at tt (U1 against U2).
  - `make test`: the relock case whose trim code 0 never starts takes the prompt-tank case's outcome,
    once its inputs file is seen to equal that case's byte for byte, in place of a second Icarus
    relock with the same inputs: 12.2 s of the 160.7 s in U5 (the slowest tests are the six Icarus
    relocks, 12 to 14 s each, and the four standby entry sweeps, 7 to 10 s each). `make test` then ran
    580 tests in 138.2 s (U9).

  Tried and not kept:
  - Device bypass in the settling run's deck (the whole transistor deck has it): 221.2 against 265.2
    CPU s with the same 56955 time points within 8, beside each other at tt (U7 against U6), but the
    model agreement went from 16.96 to 20.03 % of the step, over the row's 20 %, the frequency error
    from 4.38 to 3.76 ppm and the wander from 0.295 to 0.293 ps. U6 gave every settling figure of
    CI19 at tt.
  - Device bypass in the wake bench's tank run: 159.9 against 190.8 CPU s beside each other (U8),
    but the tank started at 98.2 ns in place of 110.3 ns and ran 140 kHz lower at the pump's enable
    (0.0035 %, against that wake's error of 0.0618 % after 1 us of standby at tt), and the rail there
    moved by 0.9 mV.
  - A coarser step in the tank run before the tank starts. ngspice takes one maximum step for a
    whole transient, so this needs a second run started by .ic, which drops the coil's current. The
    swing also grows through that whole time, from 1 mV 39 ns after the wake to 10 mV at 104 ns and
    0.2 V at 110 ns (U1), and trapezoidal integration slows a growing tone's growth by 1 / (1 + (pi f h)^2),
    1.6 % at 10 ps and 5.9 % at 20 ps, so the start would come later. At ss_hot the pump's enable
    comes 94 ns after a start at 210 ns, while the swing still grows, so the frequency row would read
    a different tank.
  - Fewer warm-up cycles in the whole transistor run. The release must follow the VCO bench's
    grown-swing window (110 ns), and the pump is armed 15 reference cycles (120 ns) before the
    release request, so the pump's enable must come at 0 ns or later. 16 cycles put it at 4 ns;
    15 would put it at -4 ns. A shorter arming would take the run further from the sequencer's
    128 ns, whose VCTRL move the arming review reads (`review-arm-settle`).
  - A shorter settling run. The lock rows read the last 10 cycles, and the step's error came within
    5 ps 0.93 us after the step at tt (U6) and 1.15 us at ss_hot (CI13), so less than 1.3 us puts
    those cycles into the step's tail at ss_hot. The 0.8 us of lock before the step is what the
    model's own sequence needs (CI time, third and fifth sets of cuts, under Model and logic repairs).
  - The starts at trim codes 0 and 15 already stop 2.5 to 3.2 ns after the start (U1), and the rail
    runs, about 3 % of the run at 105 C, set the rail row from their first point after the pump's
    enable, so neither was changed.
  - The plain run solves the VCO bench's operating point three times in identical decks (the lock
    point, the pn estimate and the supply transfer), 3.2 CPU s of 434.8; the last two belong to
    the pn bench's estimate and the supply figures and were left.

  The kept cuts save about 4 to 10 CPU s a corner in the model bench and 12 s in `make test`,
  well under 1 CPU min of CI's 230 (not measured in CI). No other cut was found in these benches
  that keeps every figure: their time is in the two tank runs, the pushes and the lock points,
  each read where the architecture asks for the swing grown at the VCO bench's step.

- **CI time, the pump bench's settling and the 2-core packing.** Each offset run of the pump bench
  held a level for 4 lead cycles and then each of its 4 offsets for 4 settling cycles and 3 read
  cycles, 32 cycles in all, and these runs take 20 of the bench's 24.5 CPU min in CI21 (0.83 CPU min
  of each seed's 0.86). Runs C1 to C3 looked for cycles that no figure needs. The first offset
  needs the whole lead: with 2 lead cycles seed 2 read 0.6 ps off at 0.8 V (C1), and with 1 lead
  cycle and a drift read over one cycle in place of two it read 0.76 ps off, while other levels
  moved by up to 0.19 ps (ss_hot at 0.9 V, C2). Three settling cycles in place of four hold every
  figure within 0.1 ps (C3), and they are kept: 28 cycles a level, 12.6 % fewer time points (4127
  against 4725 at tt and 0.4 V), and 13 % less CPU time side by side (seed 3, five levels, 40.8
  against 47.1 CPU s, C1). That is about 2.5 CPU min of a CI run.

  | Figure (CI21 against C3) | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | Static phase error, worst level (ps) | 23.91, 23.90 | 29.63, 29.69 | -20.83, -20.82 |
  | Static phase error at the lock point (ps) | -13.05, -13.06 | 29.49, 29.55 | -19.39, -19.37 |
  | Spur (dBc) | -93.10, -93.08 | -109.2, -109.2 | -91.05, -91.06 |
  | VCTRL ripple (uV) | 73.39, 73.59 | 12.58, 12.63 | 88.35, 88.25 |
  | 20 seeds at tt, worst errors (ps) | -27.09 to +34.40, -27.06 to +34.43 | | |
  | 20 seeds, largest change of any level (ps) | -0.09 (seed 2 at 0.8 V) | | |

  Seed 3 read 25.66 ps at both 0.4 and 0.5 V in CI21 and 25.69 ps at both in C3, so its worst level
  is printed as 0.5 V in place of 0.4 V. The ripple follows the error at the lock point, which drives
  the ripple run. Tried and not kept: a 400 ps step between pulses moved errors by under 0.06 ps but
  took no less CPU time (C1), and a save line that keeps only the written vectors took the tank run's
  memory from 621 to 262 MB and the push run's from 201 to 132 MB with the same waveforms, but no
  less CPU time in side-by-side pairs (two of the tank run, three of the push run, C4). No cut that
  keeps every figure was found in the model and power-up benches. The model bench's time is in the
  tank, push, slope and ISF runs, whose steps and windows set their figures (CI time, the model
  bench by deck), and in the lock point of the VCO bench's code, which was left as it is. At ss_hot
  the plain run and the run at 105 C solve the same blocks and the same lock point, and their pushes
  are the same decks with the same waveforms (CI21), but signoff gives each run its own folder and no
  bench reads another's results. The power-up
  bench's 10 us run must see its levels still over its last 10 us, and at ss_hot the rail settles
  8.5 us after the kick's release, 9.5 us before that window, so its end was not moved. signoff runs
  that bench nine times in CI, three for its rows and six for its two planted faults.

  On 2 cores signoff starts the runs in the order of the rows (VCO, pn, model, pump, the model at
  105 C, loop, logic, power-up), so the three loop benches, 26 to 29 min each, start late. Replaying
  CI21's run times in that order on two workers gives 106.5 min for the spec stage (101.5 min of CPU
  time over two) and 9.2 min for the faults; with the tests (184 s on 2 cores in the core and wake
  review's run) and the set-up, CI would take about 120 min. With the pump's cut the spec stage
  replays at 105.3 min, so CI would take about 119 min, still without margin (`ci-cpu-time`). The
  same runs replay at 102.7 min with the loop benches started first and at 100.4 min longest first,
  but the order is signoff's, and it was not changed here.

  Also tried and not kept: the power-up bench's 1 ms ramp at a 1 us step in place of 0.5 us (C5).
  It halved that run's CPU time and gave the same figures at tt and ss_hot (the bias wait's error at
  ss_hot 0.02827 against 0.02826 %), but at ff_cold the varactor model's cosh went out of range 551 us
  into the ramp and the bench gave no figure.
- **CI time, the matched path in the settling run.** The matched reference path (76 transistors with
  its RC) brought most of the loop bench's growth from 61.6 CPU min in CI19 to 81.4 in CI21, in
  both the whole transistor run and the settling run. CI21's closed settling deck at ss_hot, cut to
  0.6 us, took 2.63 CPU min and 21403 time points as written and 1.52 CPU min and 17442 points with
  the path replaced by its last stage (run LB1, the two beside each other). The settling run needs
  only the reference's edges at the PFD, so the PFD's reference now comes from a source of its own,
  timed by the whole transistor run's measured delay through the whole path, through a bench
  driver and the path's last stage with its counter-stage load, and the retimer drives a load in
  place of the path's input (below). The whole transistor run keeps the path, since there it is the
  circuit. The
  check at ss_hot ran the bench with the whole path (LB4) and with the cut (LB5) beside each other,
  both with the divider moved to the release:

  | Figure at ss_hot | CI21 | LB4, whole path | LB5, cut |
  |---|---|---|---|
  | Settling run, CPU min | 9.46 | 12.66 | 7.73 |
  | Loop bench, CPU min | 26.58 | 30.60 | 24.87 |
  | First edge after the release, settling run (ps) | -1395.6 | +4.5 | +3.6 |
  | Reference at the PFD after its source edge, settling run (ns) | | 1.799 | 2.129 |
  | Phase wander, last 10 cycles (ps) | 2.244 | 6.639 | 0.976 |
  | Frequency error (ppm) | 9.85 | 7.75 | 8.76 |
  | Model agreement (% of the step) | 12.44 | 12.73 | 12.12 |
  | Resting error before the step (ps) | +32.9 | +34.4 | +34.2 |
  | Pump bench's offset at that VCTRL (ps) | +29.5 | +29.5 | +29.5 |
  | Mean error over the last 10 cycles (ps) | +27.1 | +28.4 | +27.9 |
  | First error after the step (ps) | 99.7 | 100.2 | 98.4 |
  | Within 5 ps after the step (us) | 1.096 | 1.296 | 1.024 |
  | VCTRL over the last 10 cycles (V) | 1.01199 | 1.01186 | 1.01175 |
  | Supply current over the last 10 cycles (mA) | 0.968 | 0.969 | 0.931 |

  The machine ran other work beside LB4 and LB5 (load about 8 on 8 cores), so their CPU minutes
  are higher than CI21's for the same decks, and the cut is read between LB4 and LB5. Every figure
  but the wander, the time to settle and the supply current moved by 1.8 ps, 1.0 ppm or 0.6 % of
  the step or less. The supply current drops by the removed stages' draw. The wander and the time
  to settle are set by single cycles: with the whole path the error jumps by up to 5.0 ps from one
  cycle to the next (LB4, 7 of the last 120 cycles more than 2 ps from the running median of
  seven, 0.93 ps rms; CI21 at ss_hot 4.4 ps and 0.85 ps rms), and with the cut by 1.0 ps at most
  (LB5, none over 2 ps, 0.34 ps rms). LB4's wander of 6.64 ps comes from one such cycle, 33.0 ps
  between 27.9 and 26.3 ps, and would have missed the 5 ps row; that miss came from the solver, not
  the circuit (below, runs GL1 to GL5). The lock time of 0.8 us was left:
  with the release matched, the model's own sequence at 0.5 us stays within 1 % of the model at the
  bench's first edges of -93 to +93 ps and 49 to 83 MHz/V, but reaches 4.3 % at the retime bench's
  earliest first edge of -415 ps and 49 MHz/V, and the 0.7 CPU min it would save a corner was not
  checked in a run.

  The first run of the cut at ff_cold (LB7) stopped in the settling run. Its operating point at
  -40 C failed as in CI21, and the 27 C one that then seeds it met a singular matrix at its first
  iteration and failed gmin and source stepping. The cause was the copy of the path's input
  inverter that loaded the retimer, whose output was left open: without it, or with a kit
  capacitor of its gate charge over a full swing at tt (7.5 fF, a charge run of the inverter), the
  same operating point converged by true gmin stepping. Fix: the capacitor. With it (4f731b5, runs
  LB6 on ea9775d with the inverter copy, LB9 and LB8):

  | Figure | CI21 tt | LB6 tt | CI21 ss_hot | LB9 ss_hot | CI21 ff_cold | LB8 ff_cold |
  |---|---|---|---|---|---|---|
  | Settling run, CPU min | 9.35 | 6.48 | 9.46 | 6.39 | 10.29 | 7.83 |
  | Whole transistor run, CPU min | 14.73 | 16.75 | 15.29 | 15.64 | 16.59 | 17.75 |
  | Loop bench, CPU min | 25.74 | 24.89 | 26.58 | 23.46 | 29.10 | 27.37 |
  | Phase wander (ps) | 2.170 | 0.302 | 2.244 | 1.067 | 3.322 | 0.721 |
  | Frequency error (ppm) | 6.92 | 1.39 | 9.85 | 1.36 | 10.70 | 1.71 |
  | Model agreement (% of the step) | 16.32 | 16.59 | 12.44 | 12.00 | 13.31 | 10.66 |
  | Resting error, pump bench's offset (ps) | -15.8, -13.2 | -15.0, -13.2 | +32.9, +29.5 | +34.3, +29.5 | -22.0, -19.3 | -21.0, -19.3 |
  | Largest glitch over the last 120 cycles (ps) | 2.5 | 0.8 | 4.4 | 0.9 | 2.4 | 0.8 |

  The whole transistor run is unchanged but for its reference edges after the release, so its CPU
  time shows the machine's load, 50.1 against 46.6 CPU min over the three corners. The loop bench
  took 75.7 CPU min against CI21's 81.4, and the settling runs 20.7 against 29.1. The lock rows
  now read the loop without the glitches, and the model agreement moved by -2.65 to +0.27 % of the
  step, which the matched release and the cut together make (LB4 against LB5 holds the cut alone).
- **CI time, the gain at rest and the second step.** The new measurements cost CPU time: the pump
  bench's six gain-at-rest runs 1.3 CPU min a corner (J2, each run over the five offsets of its
  10 ps grid around the level's zero, which halves the eleven-offset sweep that the model bench
  keeps, since it knows no zero), the model bench's runs at each lock point's VCTRL 3.2 CPU min at
  ss_hot (J3, nine runs), and the settling run's second step 0.8 us more of the settling run (the loop bench took 50.4 and 44.5 CPU min in all at tt and ss_hot on a loaded machine, J1 and J4, with its whole transistor run at 28.8 CPU min at tt against 16.75 in LB6). Against that, the
  pump bench's offset runs take the gain run's 1.6 ns step between pulses, which moved the error by
  at most 0.051 ps against 200 ps steps with 11 % fewer time points (tt at 0.4 and 0.9 V, nominal
  and seed 7, run G25), and the second step's window is 0.8 us, against 1 us in RG7. No other cut
  was found; the estimate is in the pending list (`ci-cpu-time`).

## Model and logic repairs

- **The settling run's single-cycle jumps with the whole matched path.** LB4's jumps of the phase
  error came from the solver, not the circuit. LB4's closed settling deck was run again with only
  its largest step or one tolerance changed:

  | Run | Largest step | Cycles over 2 ps from the running median of seven | Largest (ps) | rms (ps) | Phase wander, last 10 cycles (ps) | CPU min |
  |---|---|---|---|---|---|---|
  | GL2 | 200 ps | 7 | 5.05 | 0.93 | 6.64 | 8.71 |
  | GL1 | 50 ps | 13 | 3.17 | 1.02 | 3.31 | 8.63 |
  | GL4 | 50 ps, reltol 1e-4 | 0 | 0.15 | 0.02 | 0.32 | 20.35 |
  | GL5 | 5 ps | 0 | 0.07 | 0.01 | 0.51 | 25.82 |

  GL2 repeats LB4 at every edge. Each jump sits in the reference path's delay, in the RC's receiver
  and the first replica stage. The receiver's output rises over about 300 ps, and ngspice crossed
  it in steps of 50 to 80 ps; its truncation error control does not shorten them, since trtol is
  already 1 in this deck for the XSPICE devices (GL3 repeats GL1 point for point). The first
  stage's clock buffer then switched within one or two steps, and its delay followed where they
  fell, from 229.9 to 234.3 ps at 50 ps. On the jump cycles VREF and NBIAS did not move, and the
  supply moved by 2.4 uV or less. The cut removes both stages from the settling run. Keeping the
  whole path would need 2.3 to 3 times the closed run's CPU. The cut's own last stage still
  scatters 0.34 ps rms at 200 ps (LB5), not looked into (review case S2).
- **Acquire stepped the band away from the target.** The sequencer was written for a rising VCO, and its plant ran on rising tables made up for it. `vctrl_high` now steps the code up, and the plant reads each corner's measured table (logic bench, run CI3 in the README).
- **Model agreement made by the settling run's start.** The reference stayed on its grid while the divider's edges did not, so two 640 ps pulses acted before the step. The reference now follows the open loop's feedback edges, the loop locks for 1 us, then steps (run CI3: 7.87, 4.07 and 17.26 %).
- **Settling run's CPU time.** The pump and PFD edges set its time step, about 6 CPU min a simulated microsecond, so the loop bench took 43 to 50 CPU min a corner in run CI3 and the CI run 355 CPU min (`ci-cpu-time`).
- **Pending key.** A key longer than its column ran into its reason, and signoff read the two as one unknown row (run CI3). Every key now has a space after it.
- **Tie cases could not fail on the tie.** They checked only that the band lay within one of the nearest, so a reversed tie passed. Every case now checks each window's decision, and `tie_fast` and `tie_slow` count exactly 256 (planted fault `logic_tie_reversed`, 12 failures on a copy).
- **A register write could not leave standby.** With the register clock stopped, a write of CTRL.standby = 0 was lost. The register clock gate now opens for every write and for a falling standby request (case `standby_by_register`).
- **Chords in place of the local slope.** At ss_hot the 4.00 GHz lock point sits at 0.635 V, where the 0.4 to 0.65 V chord gives 49.2 MHz/V and the local slope 60.8. That chord made the old 1.111 MHz. Each lock point now takes KVCO from two runs 0.05 V either side of it at the grown swing.
- **Hot lock point out of reach.** At 105 C the band nearest 4.0 GHz at mid VCTRL can fall short over its whole curve, and the model bench stopped. The lock point now steps to the neighbouring band toward the target, twice at most. At the three corners it finds the same point as before.
- **VCO bench stand-ins.** The VCO bench fell back to an ideal VREF, bias and rail when a cell was missing. It now fails and names the cells.
- **Settling run after the whole transistor run.** The settling run waited for the whole transistor run's tank frequency and divider latency, neither of which reaches a row once the loop locks before the step. It now runs beside that run on the VCO bench's curve, and the bench took 28 to 32 min of wall time a corner in run CI3, against 41 min at tt before.
- **Whole transistor loop at tt does not settle within 5 ps.** `make lock-full` on 8a1938e (the path that compares from the preset, 07:27 to 12:39 on 2026-12-23) started 467 ps off and ended with 6.93 ps of wander and 97.3 ppm over its last ten cycles and a mean of -22.0 ps, and never stayed within 5 ps of its final mean. The model differed from it by 17.1 % of its first error. The run F2 on 45569ff had ended at 0.63 ps. Cause not found. Run F5 on the final core ended with 0.243 ps (Runs).
- **CI time, third set of cuts.** Run CI4 took 249.0 CPU min against the aim of 180. Under eight
  jobs a VCO tuning run cost 5.8 CPU s against 2.7 s alone (three runs at ff_cold: 8.1 s alone,
  12.4 s each beside five more copies and a loop bench), so on eight busy cores a run costs about
  1.5 times its CPU time alone. Each bench now computes less that no row takes:
  - the lock point places its first 120 ns run by the ratio that the same process and temperature
    gave before, so ss_hot and ff_cold take one long run in place of two (loop bench's lock point at
    ff_cold 2.57 against 3.58 CPU min);
  - the model bench at 105 C, off a corner's own temperature, where only the relock row (not built)
    reads it, measures the blocks and the lock point and leaves out the sweep of lock points
    (167.8 against 524.6 CPU s at tt);
  - the VCO bench leaves out the supply and gate pull and the trim step, which no row judges
    (`--sensitivities` runs them);
  - the mismatch seeds run at 0.8 and 1.1 V, where all 20 seeds had their worst of five levels;
  - the settling run locks for 0.8 us in place of 1 us (the sequence run on the model needs 0.8 us
    to come under 2 % at 49 MHz/V) and takes a 200 ps step between edges (errors within 1.1 ps of the
    100 ps run at tt, 12 % fewer time points);
  - the whole transistor run used KLU (23 % less CPU over 20 ns at tt, the same time points), but
    that moved the whole IP's start offset, a judged row, from +0.014 to +0.027 % at tt and from
    +0.021 to -0.015 % at ff_cold on unchanged lock points (runs CI4 and CI5), against a window of
    +-0.05 %. The solver should not move a judged figure by up to 70 % of its window, and the cause
    was not found, so the run is back on Sparse (commit after f6c420a, not yet run in CI).
  Tried and not kept: the pump's offset runs at ngspice's default reltol moved seed 10's error at
  0.8 V from -51.03 to -62.46 ps; KLU made the VCO's tuning decks 11 % slower (small matrices),
  stopped the power-up bench's 10 us ramp on "timestep too small" at 3.9 us, and stopped the settling
  run at tt on a singular-matrix warning in its operating point, so those decks keep Sparse.
  Result: run CI5 (6ac31af) took 203.7 CPU min and 33.7 min of wall time, still over the aim of 180
  CPU min (`ci-cpu-time`).
- **CI time, fourth set of cuts.** The VCO bench takes every band at 0.4, 0.9 and 1.4 V, the three
  points that the range and overlap rows read, and the locked band at all five (98 tuning runs
  against 160; the rows at tt equal run CI5's to the last digit, `signoff sim` of the VCO bench on
  4c99f8c, 3.59 CPU min). The model bench's run at 105 C for the relock row is known at ss_hot by
  its header's title, so it no longer repeats the plain ss_hot run. Run CI10 (ab6088b), with the
  jitter, cold start, relock and three-level mismatch seeds added, took 134.4 CPU min and 23.4 min
  of wall time on 8 cores.

- **CI time with the grown-swing runs.** Reading every push and slope at the grown swing (review
  cases N1 and N2) puts about 95 runs of 120 ns at a 10 ps step into CI, at about 0.8 CPU min each.
  Screening the survey's lock points with short runs and growing only those that set a worst figure
  cut the survey at ss_hot from 16 long runs to between 4 and 10, and the three corners take the
  new core's grown-to-early ratios as the guess for their first long run. Run CI13 still took
  208.8 CPU min against the aim of 180 (`ci-cpu-time`).
- **CI time, fifth set of cuts.** Each 120 ns run at a 10 ps step costs about 0.8 CPU min, one
  step of the loaded VCO about 3.5 ms (3.5 Newton iterations of 0.8 ms, mostly device loads), and
  neither ngspice's bypass nor a reltol of 2e-3 moved that by more than 6 %; with about 95 long
  runs and 700 short ones, the step count is what can move. The CI13 decks were run again with
  signoff's start-up file at other steps and windows (runs S14), against a 5 ps run read over 100
  to 120 ns:

  | reading (S14) | ss_hot | ff_cold |
  |---|---|---|
  | KVCO, 5 ps, 100-120 ns | 69.050 MHz/V | 79.156 MHz/V |
  | KVCO, 12.5 ps, 100-110 ns | 69.030 | 79.253 |
  | rail / gate push, 5 ps, 100-120 ns | -46.20 / -178.67 MHz/V | -137.42 / -297.05 |
  | rail / gate push, 10 ps, 100-120 ns | -45.73 / -178.22 | -137.86 / -296.50 |
  | rail / gate push, 10 ps, 100-110 ns | -46.09 / -178.98 | -136.59 / -294.75 |
  | rail / gate push, 12.5 ps, 100-120 ns | -45.42 / -176.25 | -136.96 / -297.33 |
  | grown-to-early ratio, 12.5 ps against 5 ps, 100-110 ns | +69 ppm | -28 ppm |
  | short run at 10 ps mapped to 5 ps, 1-3 ns, bands 0 to 31 | -18 to +12 ppm | +65 to +177 ppm |
  | short run at 5 ps, 1-2 ns against 1-3 ns | -735 to +148 ppm | -47 to +231 ppm |

  Kept: short runs at 10 ps mapped to 5 ps; the slope pairs at 12.5 ps; every long run read over
  100 to 110 ns; the survey grows only the points that set the bandwidth and phase-margin rows;
  the settling run's response 1.3 us (it settled within 5 ps in 0.88 to 1.15 us in CI13). Not
  kept: pushes at 12.5 ps, which read the gate 1.4 % lower at ss_hot, toward its line; short runs
  over 1 to 2 ns, whose reading moves by up to 735 ppm with the band; a shorter lock time in the
  settling run, which the model's lock-full sequence also takes. Result: run CI15 (c001ae7) took
  217.0 CPU min; every row stayed on the same side of its limit as in CI13 except the jitter
  stretch row at tt, 1.105 against 1.1 ps (1.086 in CI13), and the start offset moved from -0.006
  to -0.015 % at ff_cold, as the 10 ps short runs predicted; but
  its unchanged decks ran about a quarter slower than in CI13 (`ci-cpu-time`), so the cut is not
  measured on equal terms.
- **CI time, oversubscribed cores.** signoff runs eight benches at once on eight cores, and each
  bench ran two ngspice processes, so for the first half of CI about sixteen ran on eight cores,
  while the three loop benches ran nearly alone at the end (bench start and end times of CI15). A
  copy of the same deck took 48 % more CPU time with sixteen at once than with eight, and sixteen
  copies took 2.6 times the wall time of eight (runs S15). Fix: each bench runs one ngspice process
  at a time (`PARALLEL` in the VCO bench, which the pn, jitter and push runs share). Run CI16
  (5dc6760) took 184.7 CPU min and 32.8 min of wall time, every figure equal to CI15's; the pump's
  unchanged mismatch seeds took 0.67 CPU min each (0.71 in CI13), so the machine ran at about
  CI13's speed. The loop benches still ran their settling and whole transistor runs side by side
  and started beside the three relock runs and the power-up and logic benches, eleven processes on
  eight cores, and their whole transistor runs took 11.5 to 12.7 CPU min against 8.9 to 10.8 in
  CI13. Fix: the loop bench runs the two one after the other (commit 68488d1). Run CI17 on it took
  205.3 CPU min and 40.8 min of wall time with every figure equal, on a machine that ran the pump's
  unchanged seeds at 0.78 CPU min each against CI16's 0.67 (`ci-cpu-time`).
- **Lost ratio guesses at 105 C.** Cause: the new core's guesses replaced the table, and the
  entries for tt and ff at 105 C went with the old core's, so the relock row's lock points there
  fell back on the ss_hot ratio and took a second pair of long runs (3.8 and 3.7 grown CPU min in
  CI13, against 1.8 at ss_hot). Fix: guesses at 105 C on tt and ff from CI13's own relock runs
  (commit df14a3a); CI14 took 2.4 and 2.5 there on a machine that ran about 30 % slow.

## Runs

The runs that the README, these notes and the pending list name are listed here, newest first. Each clean-clone CI run is `.ci/run` in a fresh clone of the named commit.

- J1 to J4: `signoff sim` of one bench on the bench branch of the gain at rest (0da9135, the cells
  as landed), 2026-12-26, beside other runs (load 2 to 8 on 8 cores). J1: the loop bench at tt
  (05:16 to about 06:20). J2: the pump bench at ss_hot with its 20 samples (`--samples 20 -j 2`, 05:16 to
  05:38). J3: the model bench at ss_hot by hand (`python3 -m hilpll.bench.model --corner ss_hot`,
  its own run only, 05:16 to 05:37). J4: the loop bench at ss_hot (05:24 to about 06:25).
- H1 to H14: runs of the single-type pump attempt on branch pump, 2026-12-26, on a machine loaded
  with 10 to 16 processes on 8 cores, so that several stopped at their benches' time limits. H1 to
  H3: the loop bench at tt, ss_hot and ff_cold on 5bbebe6 (the cells of 605657d, 03:17 to about
  04:40); tt stopped on the singular matrix of CI23. H4: the model bench at the three corners with
  its runs at 105 C on 5bbebe6 (03:17 to 04:40); the runs at 105 C at tt and ff_cold and ss_hot's
  own run passed their 45 min limit. H5: the pump bench at the three corners on 5bbebe6; ff_cold
  passed its 20 min limit. H6: the pump bench's offset function over 0.4 to 1.4 V in 0.05 V steps
  at tt, ss_hot and ff_cold on 293b8be's cells, by a script. H7: the power-up bench on 293b8be. H11:
  the pump bench at ff_cold on 5069f38. H8 to H10 and H12 to H14 (the loop and model benches on
  5069f38 and 6199897, and a second sweep) were stopped before their ends when the attempt was set
  aside.
- G1 to G25: scratch runs of the PFD and pump's gain at rest and of attempts at its repair,
  2026-12-26 01:50 to 05:40, in /tmp, by scripts that call the pump bench's own deck
  (`pump.transient_deck`) on copies of the cells, one ngspice thread a run, with the kit header
  that the bench writes outside signoff. An offset sweep drives FB in groups of three (G1 to G9) or
  five (G10 on) reference cycles, 10 ps apart from -50 to +50 ps, and reads the filter's net charge
  over each group's last cycle (last two from G10) against the offset at the PFD's inputs. G4 and
  G14 read the switch currents, drains and PFD edges of single cycles; G17 is the pump bench's 20
  samples at tt on 605657d's cells (`signoff sim`, 02:52 to 03:10); G24 runs the standby deck of
  the review's reader at ff, 1.89 V and 105 C.
- RG1 to RG8: runs of the bench branch before its circuit attempts, 2026-12-26 01:52 to 02:56 (RG1
  and RG2: the gain at rest against the time step at six points; RG3 and RG4: the pump bench at the
  three corners on c28e3d8 and at ff_cold on e2da207; RG5: the model bench at ff_cold with its run
  at 105 C on d6b8458 and e2da207; RG6: the model bench at tt by hand on e2da207; RG7: the loop
  bench at ff_cold on e2da207 with a 1 us second window; RG8: the same on 330e195 for its CPU time).
- CI23: `.ci/run` on a clean clone of 2f56a3f (2026-12-25 15:11 to 15:56, 8 cores, empty HOME),
  SIGNOFF FAIL: 651 tests passed; the loop bench at tt stopped, the start offset missed at ss_hot,
  the logic bench failed one case and so its three faults could not be judged; the LDO and bias
  faults were caught; 44.7 min of wall time and 215.2 CPU min.
- VX-A, VX-B, VX-D: the loop bench's whole transistor deck at ss_hot from a `signoff sim` of the
  loop bench on 2f56a3f (2026-12-25 15:13 to 15:33, stopped after its whole transistor run, which
  read 4.006319 GHz), cut to 100 ns: as written (A), with the trim's tie switches taken out (B),
  and with the trim DAC's nodes held by .ic (D), 15:33 to 15:58 beside CI23.
- OP1: the whole IP's operating point of CI22's loop bench at ff_cold (its `transistor` folder,
  70762e9), as written with ngspice's gmin and source steps raised (failed), at -6.5 C from the
  27 C levels and then at -40 C from the -6.5 C levels (both converged), 2026-12-25 15:05 to 15:12.
- CI22: `.ci/run` on a clean clone of 70762e9 (2026-12-25 14:27, 8 cores), stopped at 15:11 while
  the loop bench at ff_cold sought its operating point; the loop bench at ss_hot had read the start
  offset at +0.158 %, and the loop bench at tt had not ended.
- BP1 to BP3: the whole transistor deck of run F7 (its `full` folder) copied with the LDO's filter,
  buffer, gate and integrator nodes, the bandgap's nodes and vdd saved as well, on 06fb287
  (2026-12-25, beside other runs). BP1: as written, device bypass on, to 0.8 us (11:54 to 12:55);
  its VREF equals F7's within 1 uV. BP2: `bypass=0`, to 0.32 us (12:59 to 13:24). BP3: `bypass=0`,
  to 1.0 us, through the reference step (13:28 to 14:37).
- F7: `CORNER=tt make lock-full` on 06fb287 in a clone of its own (2026-12-25 11:37 to 14:30, beside
  other runs, 167.8 CPU min, exit status 0).
- GL1 to GL5: LB4's closed settling deck at ss_hot (d2be4ff) run again with its largest step at
  50 ps (GL1, 13:37 to 13:46), as written at 200 ps (GL2, 13:37 to 13:47), at 50 ps with trtol 1
  (GL3, 13:49 to 13:58), at 50 ps with reltol 1e-4 (GL4, 14:02 to 14:23) and at 5 ps (GL5, 13:50 to
  14:16), with the path's nodes saved (2026-12-25, load about 5 on 8 cores).
- TR1 to TR4: runs of the trim filter's tie to the rail (2026-12-25, beside other runs). TR1:
  `signoff sim signoff/hilpll.toml powerup -j 3` on f9d1e93 (14:09 to 14:13, tt stopped at 516 us
  of the 1 ms ramp). TR2: `signoff sim signoff/hilpll.toml vco --corner ss_hot` on f9d1e93 (14:09
  to 14:19). TR3: TR1's run on f094d52, with the bench's retry (14:14 to 14:17, tt's 1 ms ramp taken again at
  0.25 us). TR4: TR1's run at tt on a copy of the same tree with the LDO fault's patch applied
  (14:16 to 14:20).
- RM1 to RM10: runs of the matched path's fixed time and REF_CLK's supply cases (2026-12-25, 11:41
  to 12:45, beside other sessions' runs, at most two of these at once). RM1: `python3 -m
  hilpll.blockbench benches/blocks/retime.spice` at tt, ss_hot, ff_cold, ss_cold, ff_hot_low,
  ff_passives_high and ss_passives_low on 06fb287. RM2: decks of the retimer and the matched path
  alone, one phase, at the same seven, on the cell's attempts, and a copy of the retime block bench
  with the chain's and the path's nodes probed at four phases on 06fb287 (not committed). RM3:
  `jitter.reference_edge` and `jitter.feedback_edge` at the corner's supply and 20 mV above, REF_CLK
  following and held, at tt, ss_hot and ff_cold, on 06fb287's cell with 1579e63's bench code and on
  the attempts. RM4 and RM5: RM1's bench on two uncommitted sizes of the cell (in Dividers and
  buffers). RM6: RM1's bench on 4e592c6. RM7: RM3's runs on 4e592c6. RM8: `standby.analog_report`
  at tt on 4e592c6. RM9: `signoff sim signoff/hilpll.toml model --corner ss_hot --at temp=105 -j 2`
  on 4e592c6 (12:13 to 12:30), which met the relock row at 2.668 us, missed `wake_rail_error` at
  20.34 mV as in CI21 (pending) and printed no cold start, which the run at 105 C does not make.
  RM10: RM1's bench at ss_hot with mismatch seeds 1 to 4 (`--seed N`) on 4e592c6.
- C5: `signoff sim signoff/hilpll.toml powerup -j 2` on f4b4401 with the 1 ms ramp's step at 1 us
  (2026-12-25 12:41 to 12:44, beside other runs); stopped at ff_cold, not kept.
- C1 to C4: runs for CI's CPU time (2026-12-25, beside other runs, load 7 to 10 on 8 cores).
  C1 (11:40 to 12:35): the pump's offset run at single levels on CI21's headers and cells, by
  `pump.static_phase_error` on 06fb287 with its lead, settling and read cycles or its step changed
  (seeds 2, 3, 10, 15 and 19, tt at 0.9 V, ss_hot at 0.9 V, ff_cold at 1.1 V). C2 (11:53 to 12:05):
  `signoff sim signoff/hilpll.toml pump -j 2 --samples 20` on d8b340b (1 lead cycle, 3 settling
  cycles, a drift over one cycle). C3 (12:09 to 12:24): the same on 0577865 (4 lead cycles, 3
  settling cycles, a drift over two cycles). C4 (11:40 to 12:33): CI21's tank run after 1 us of
  standby at tt and 105 C and its gate push run at tt, with and without a save line, in pairs side by
  side.
- LB1 to LB9: runs of the loop bench's sign, release and CPU time (2026-12-25, beside other runs on
  the machine, load about 8 on 8 cores). LB1: CI21's closed settling deck at ss_hot (13ca423) cut to
  0.6 us, as written and with the matched path replaced by its last stage driven by the retimer,
  side by side (about 11:39 to 11:42). LB2 and LB3: a short settling run at ss_hot (0.25 us of lock, 0.15 us of response, a
  straight tuning line, reference delay 1.2 ns, release target -93 ps) from a script that calls the
  loop bench's own functions, on the working tree before the commits d2be4ff and ea9775d, with
  ea9775d's deck, the divider moved by its open run's first edge (LB2, 11:45 to 11:47, stopped on
  the target) and by its later edges as committed (LB3, 11:49 to 11:52). LB4 and LB5:
  `signoff sim signoff/hilpll.toml loop --corner ss_hot` on d2be4ff (LB4, the whole matched path in the settling run, 11:52 to 12:26) and
  ea9775d (LB5, the path's last stage, 11:52 to 12:20), side by side. LB6 and LB7: the same at tt
  (LB6, 12:23 to 12:50) and ff_cold (LB7, 12:27 to 12:50, stopped at the settling run's operating
  point at 27 C) on ea9775d. LB8 and LB9: the same at ff_cold (12:58 to 13:26) and ss_hot (12:58 to
  13:22) on 4f731b5, side by side.
- T11 to T22: the trim DAC fed from the filtered vref, in a worktree of its own (2026-12-25).
  T11: DC points and start runs of attempts 1 to 4 (scratch scripts that build the VCO bench's
  netlist and start deck from the kit header, 11:40 to 11:50, the cell before 2e5669c). T12:
  `signoff sim signoff/hilpll.toml vco --corner C` at tt, ss_hot and ff_cold on 24c6999 (11:50 to
  12:17). T13: the pn bench by `signoff sim` at ss_hot on 24c6999 (12:01 to 12:07). T14: DC points
  at tt and the start at ss_hot, band 12, code 0, of attempt 5 (12:10, the cell of edccfaf). T15:
  DC points of attempt 5 at the corners and crossings, awake and in standby (13:17 to 13:18, on
  cecf38b). T16: the VCO bench by `signoff sim` at tt and ss_hot on edccfaf (12:13 to 12:24) and at
  ff_cold on ca02c92 (12:24 to 12:36). T17: the pn bench at ss_hot on cecf38b (12:36 to 12:41).
  T18: `signoff sim signoff/hilpll.toml model --corner C` at tt on ca02c92 (12:24 to 12:48), at
  ss_hot (12:41 to 13:01) and ff_cold (12:48 to 13:12) on cecf38b. T19: `python3 -m
  hilpll.bench.vco --full-table --corner C` at tt, ss_hot and ff_cold on cecf38b (13:00 to 13:30,
  8.73, 7.94 and 12.38 CPU min). T20: `python3 -m hilpll.bench.vco --start-only --corner C` at
  ss_cold and ff_hot_low on cecf38b (13:09 to 13:36). T21: the start
  deck at code 0 without its stop at the slower band of each corner and crossing, reading the
  DAC's forced node (scratch script, 13:15 to 13:18, on cecf38b). T22: `signoff sim
  signoff/hilpll.toml loop --corner ss_hot` on cecf38b (13:18 to 13:44, 25.6 CPU min). T23:
  `python3 -m hilpll.blockbench benches/blocks/vco.spice C` at tt and ss_hot on 5bb76de (13:49 to
  13:58). Two of these ran at once,
  three for about four minutes from 12:13, beside other work on the machine. ca02c92 and cecf38b
  differ from edccfaf in a bench constant for ff_cold and a test only.
- I1 to I3: runs on the merged tree in its own worktree (2026-12-25). I1: `python3 -m hilpll.blockbench
  benches/blocks/retime.spice tt ss_hot ff_cold` on 8b540b1 (08:40). I2 and I3: `signoff sim
  signoff/hilpll.toml loop --corner ss_hot` on 8b540b1 (stopped at the settling run's operating
  point) and on 7a278e0 (08:55 to 09:29, every lock row met, the start offset missed at 0.0789 %),
  both with the rail-fed trim DAC merged.
- W1 to W4: the rail at the wake, on 705f264 (2026-12-25). W1: the VCO bench's start deck without
  its stop, writing the rail, the LDO's and the DAC's nodes and the LDO's, core's and DAC's
  currents, at ss_hot (band 8), tt (band 15) and ff_cold (band 24), code 8, VCTRL 0.9 V (scratch
  script, 13:59 to 14:01, ff_cold 14:07 to 14:08). W2: the wake bench's standby run of 1 us and its all-transistor wake to the pump's enable
  at ss_hot, band 8, VCTRL 0.910 V, from the VCO bench's operating point (scratch script around the
  relock module's decks, 14:02 to 14:06), and at 105 C at tt (band 15, 0.846 V) and ff_cold
  (band 24, 0.876 V) with each corner's process and supply (14:10 to 14:15). W3 and W4: as W1 with the LDO's inject switch on `nbias`
  at 4/0.15 um (W3, 14:02 to 14:04) and at 16/0.15 um (W4, 14:04 to 14:08, ff_cold last), in a copy of the cell.
  W5 and W6: the LDO's block bench at ss_hot on the cell (W5) and on the copy of W4 (W6), by a
  scratch script that gives the bench its cells (14:08 to 14:10).
  Two ran at once, beside other sessions' runs.
- R1 to R8: the review's runs on f651091 (2026-12-25 08:33 to 09:06), listed in the design review.
- CI21: `.ci/run` on a clean clone of 13ca423 (2026-12-25 09:34 to 10:21, 8 cores, HOME empty,
  nothing else running). SIGNOFF FAIL (exit 1), 602 tests passed, 26 of 36 spec items, 4 of 5
  planted faults caught, 46.2 min of wall time and 216.8 CPU min. The three failed items are in the
  Benches section below.
- CI21b: `signoff run signoff/hilpll.toml --only faults` on a clean clone of 21677d1, with the
  pending list that holds CI21's failed items (2026-12-25 10:23 to 10:48). It was stopped by its own
  25 min limit while the faulted power-up runs were still going, so it gave no verdict.
- F6: `CORNER=tt make lock-full` on 4ab5bc1 in a clone of its own (2026-12-25 06:07 to 08:31, beside
  other runs, 141 CPU min, exit status 0).
- U10 and U11: as U3 and U4 at ff_cold, on b6a2e98 (U10) and 3c97fbc (U11), side by side
  (2026-12-25 07:16 to 07:29).
- U9: `make test` on e1b2ff9 (2026-12-25 07:14 to 07:16): 580 passed in 138.2 s.
- U8: the tank run after 1 us of standby from U1's folder (tt at 105 C), run again as written and
  with `bypass=1` in its options, side by side (2026-12-25 07:08 to 07:12).
- U6 and U7: the loop bench's settling run alone at tt, with its lock point, bias, filter fit and
  pump sweep, from a script that calls the loop bench's own functions in signoff's environment (as
  U3), on 3c97fbc, with the settling deck as committed (U6) and with `bypass=1` (U7), side by side
  (2026-12-25 07:00 to 07:08).
- U5: `python3 -m pytest -q tests --durations=30` on b6a2e98 (2026-12-25 06:24 to 06:27): 580
  passed in 160.7 s.
- U3 and U4: the model bench's plain run at ss_hot, `python3 -m hilpll.bench.model` in signoff's
  environment (its header, cell list and ngspice start-up file, and the SIGNOFF_ variables of the
  corner) on b6a2e98 (U3) and 3c97fbc (U4), side by side (2026-12-25 06:47 to 07:00).
- U1 and U2: `signoff sim signoff/hilpll.toml model --corner tt -j 2`, the plain run and the run at
  105 C, on b6a2e98 (U1, 2026-12-25 06:12 to 06:22) and 3c97fbc (U2, 06:33 to 06:47), beside other
  runs on the machine.

- PH1 to PH18: own runs of 2026-12-25 (06:13 to 08:04, beside other runs, at most two at
  once). PH1, PH2 and PH3: the settling run's deck at tt on b6a2e98 with the PFD's inputs, the
  flops' outputs and the feedback edge probed, locked for 0.6 us, PH2 with a balanced inverter pair
  on each PFD input and PH3 with the last TSPC stage's output at 3/1.5 um. PH4, PH6 and PH7: the pump
  bench's offsets at 0.4 to 1.4 V in 0.05 V steps at tt (b6a2e98), ss_hot (with 0.97 to 1.04 V in
  0.01 V steps) and ff_cold (b8ae778). PH5: the same at 0.86 V at tt, read at the PFD's inputs
  (b8ae778). PH8: `signoff sim signoff/hilpll.toml loop --corner tt` on fd36024 (every row met,
  19.9 CPU min). PH9 and PH11: `signoff sim signoff/hilpll.toml pump --corner tt` on 7b13093 and
  01abeb5. PH10: the pump bench's offsets at 0.5 V for PH9's 20 sample headers. PH12: the VCO
  bench's supply AC run at 1 MHz at each corner's CI19 lock point on f169dcd. PH13: as PH1 at
  ss_hot on 01abeb5 with the plain stage put back. PH14 and PH15: as PH1 at ss_hot and ff_cold on
  7b13093. PH16: `signoff sim signoff/hilpll.toml pump --corner ss_hot --samples 0` on f169dcd.
  PH17 and PH18: `signoff sim signoff/hilpll.toml loop --corner C` at ss_hot and ff_cold on
  3e42540 (07:31 to 08:04, every row met, 22.2 and 26.2 CPU min).
- Trim runs (2026-12-25, 06:15 to 08:00, two at a time beside other runs on the 8 cores).
  T0: scratch decks of the VCO bench's own netlist (`hilpll.bench.vco.bench_netlist`) on the cells
  of 14245e4, DC points at codes 0, 8 and 15, 50 ns kicked runs at tt and ff_cold, and start-up
  runs at ss_hot and ff_cold at 5, 10, 15 and 20 ps, the old cell's beside them.
  T1 and T2: `signoff sim signoff/hilpll.toml vco --corner tt` and `--corner ss_hot` on 31beb1c.
  T3 and T4: `signoff sim` of vco at ff_cold and of pn at ss_hot on 478da5c. T5 and T6:
  `python3 -m hilpll.bench.vco --start-only --corner ss_cold` and `--corner ff_hot_low` on 478da5c.
  B1 to B3: `signoff sim` of vco at tt, ss_hot and ff_cold on an archive of b6a2e98, the commit
  before the DAC changed. T7: `signoff sim signoff/hilpll.toml model --corner ss_hot` on 0d6fc41;
  T10 the same on 924653f. T8: `signoff sim` of the logic bench on b373ad2, with the new tables.
  T9: `python3 -m hilpll.blockbench benches/blocks/vco.spice ss_hot` on b373ad2. F1 to F3: `python3 -m hilpll.bench.vco --full-table` at tt and ss_hot on
  478da5c and at ff_cold on e1c0477, for the logic's tuning tables.
- Matched reference path runs (2026-12-25, 06:10 to 08:20, beside other runs, at most two of
  these at once): B0 (retime block bench at tt, ss_hot and ff_cold on b6a2e98), E0 to E4 (retime block bench on
  the cell's attempts, E1 on 3f87283, E2 on 68c0e2b, E3 and E4 on the cut deck, E4 on 222fe7a), S1 (the jitter
  bench's chain deck and the reference path's deck, 20 mV push, 68c0e2b), M1 and M2 (`signoff sim
  signoff/hilpll.toml model --corner C --at temp=105` at ss_hot and tt on 5e1ad88 and 2afd7d2), M4 to M6 (the
  same at ss_hot, tt and ff_cold on 222fe7a and 60d4252), L1 and L2 (`signoff sim signoff/hilpll.toml loop
  --corner tt` on 5e1ad88 and 8b88085). Their figures are in Dividers and buffers.
- CI20: `.ci/run` on a clean clone of commit 22eaad5 (2026-12-25 00:02 to 00:44, 8
  cores, HOME empty, nothing else running). SIGNOFF OPEN (exit 0), 578 tests passed, 27 of 35 spec
  items and all 5 planted faults caught, 42.6 min of wall time and 230.3 CPU min, every figure equal
  to CI19's. It is the first run with the power-up bench's judgement of a level still moving.
- CI19: `.ci/run` on a clean clone of commit ac35ed1 (2026-12-24 23:15 to 23:55, 8 cores, HOME
  empty, nothing else running after its first minutes). SIGNOFF FAIL (exit 1) in the faults check
  alone: under the planted bias fault the power-up bench stopped on a level still moving rather than
  printing its figure (Benches). 578 tests passed, 40.2 min of wall time and 222.4 CPU min. Every
  spec row's figure is the README's. It is the first run with the LDO's standby regulator and
  reference filter, the tap divider's switch and the wake bench.
- S16: `signoff sim signoff/hilpll.toml BENCH --corner C` on archives of the merged tree
  (2026-12-24, 22:33 to 23:40, up to six at once): model at ss_hot and ff_cold and loop at tt on a723dc0 (the
  wake bench's core load still one strip, about 1 mA), and model at tt, loop
  at ss_hot and ff_cold and powerup at ff_cold on 2821234 (the load sized from its trials). The
  loop bench met every row at tt and ss_hot with the oscillator's start phase, where 804991f had
  stopped at tt.
- CI18: `.ci/run` on a clean clone of commit 1c1a8c5 (2026-12-24 18:52 to 19:32, 8 cores, HOME
  empty, nothing else running). SIGNOFF OPEN (exit 0), 556 tests passed, 24 of 32 spec items and all
  5 planted faults caught, 40.0 min of wall time and 194.3 CPU min, every figure equal to CI15's.
  Its code is CI17's; the later commit changed documents and the pending list only.
- Rail runs: `signoff sim signoff/hilpll.toml BENCH --corner C` on an archive of the named commit
  (2026-12-24, 21:00 to 22:10, beside three other sessions' runs on the 8 cores): r_pu_tt,
  r_pu_ss_hot and r_pu_ff_cold (powerup, 0b71e90), r_pn_ss (pn at ss_hot, 0b71e90), r_model_ss
  (model at ss_hot, 0b71e90), r_loop_tt and r_loop_ss (loop at tt and ss_hot, 804991f, which
  differs from 0b71e90 in a comment and these notes only); and `python3 -m hilpll.blockbench
  benches/blocks/ldo.spice C` at tt, ss_hot, ff_cold and ff_hot_low on 0b71e90.
- CI15: `.ci/run` on a clean clone of commit c001ae7 (2026-12-24 15:53 to 16:31, 8 cores, HOME
  empty, nothing else running). SIGNOFF OPEN (exit 0), 556 tests passed, 24 of 32 spec items and all
  5 planted faults caught, 37.5 min of wall time and 217.0 CPU min. It is the first run with the
  fifth set of CI-time cuts and the logic's nets held at the whole transistor run's start. Against
  CI13 the figures moved by under 0.6 %, except the lock wander and frequency error of the settling
  run (1.380 ps and 8.68 ppm at ss_hot against 0.898 and 11.88), the start offset (-0.015 to
  -0.019 %) and the jitter at tt (1.105 ps, which misses the stretch row's 1.1). The pump's 20
  mismatch seeds, whose decks did not change, took 0.86 CPU min each against 0.71 in CI13.
- CI17: `.ci/run` on a clean clone of commit 68488d1 (2026-12-24 17:58 to 18:39, 8 cores, HOME
  empty, nothing else running after its first seconds). SIGNOFF OPEN (exit 0), 556 tests passed,
  24 of 32 spec items and all 5 planted faults caught, 40.8 min of wall time and 205.3 CPU min,
  every figure equal to CI15's. It is the first run with the loop bench's two runs one after the
  other. A lone loop bench at tt on the same code (`signoff sim`, 17:35 to 17:57) took 22.8 CPU min.
- CI16: `.ci/run` on a clean clone of commit 5dc6760 (2026-12-24 16:58 to 17:32, 8 cores, HOME
  empty, nothing else running). SIGNOFF OPEN (exit 0), 556 tests passed, 24 of 32 spec items and all
  5 planted faults caught, 32.8 min of wall time and 184.7 CPU min, every figure equal to CI15's.
  It is the first run with one ngspice process a bench.
- S15: `signoff sim signoff/hilpll.toml BENCH --corner C` of the vco bench at ss_hot and ff_cold,
  the model and loop benches at ss_hot and the pump bench at tt on ea763ae, and of the loop bench at
  tt, ss_hot and ff_cold on c001ae7 (2026-12-24, up to five at once); and copies of one 30 ns
  deck of the VCO bench at tt run 4, 8 and 16 at once on the 8 cores, nothing else running
  (2026-12-24 16:40): 13.9 CPU s a copy at 4, 16.1 and 16.6 at 8, 23.5 and 24.9 at 16, with 18 to
  21 s of wall time for 8 copies and 49 to 51 s for 16.
- S14: the CI13 decks of the VCO and model benches at tt, ss_hot, ff_cold and 105 C run again by
  hand with signoff's ngspice start-up file at steps of 5, 10, 12.5 and 15 ps and read over 100 to
  110 and 100 to 120 ns, and short runs at 5 and 10 ps over bands 0 to 31 (2026-12-24, on the tree of
  5f51cfb). The first set of those runs went without the start-up file, whose ngspice wrote six
  digits and read the tank 0.1 % off; its figures were dropped.
- CI14: `.ci/run` on a clean clone of commit 5f51cfb (2026-12-24 10:43 to 11:26, 8 cores, HOME
  empty). SIGNOFF OPEN (exit 0), 24 of 32 spec items and all 5 planted faults caught, every row's
  figure equal to CI13's, 42.7 min of wall time and 260.2 CPU min. Its commits after CI13 restore
  the grown-to-early ratio guesses at 105 C on tt and ff and give the survey tests one helper. Every
  bench's own CPU count ran about 30 % above CI13's for the same decks (the VCO bench's grown-swing
  runs 2.5 to 2.7 CPU min against 1.65 to 1.76), and a lone `signoff sim` of the pn bench at ss_hot
  on the same tree took 6.72 CPU min on 2026-12-24 at 14:40 against CI13's 6.72, so the machine ran
  slower during CI14; the lock points at 105 C on tt and ff_cold took 2.4 and 2.5 grown CPU min
  against CI13's 3.8 and 3.7 with the restored guesses.
- CI13: `.ci/run` on a clean clone of commit 69e9a04 (2026-12-24 07:57 to 08:34, 8 cores, with
  the `make lock-full` run F5 beside it on one core, HOME empty). SIGNOFF OPEN (exit 0), 555 tests
  passed, 24 of 32 spec items and all 5 planted faults caught, 36.3 min of wall time and 208.8 CPU
  min, over the aim of 180 (`ci-cpu-time`). It is the first run with the core's new sizes, the
  seven-slice varactor, the grown-swing pushes and slopes and the resting release retimer.
- S13: `signoff sim signoff/hilpll.toml BENCH --corner C`, one bench at one corner in a folder of its
  own, on e611722, 08e3512, dd42c4a, f079a32 and 4dc855d (2026-12-24, up to 30 processes on the 8
  cores, so their CPU times run high). The notes name the commit of each figure they take from these.
- F5: `CORNER=tt make lock-full` on f079a32, 2026-12-24 07:02 to 09:48, beside the runs S13 and
  CI13 (figures below).
  A run on e611722 started at 06:36 was stopped at the start of its whole transistor run to move
  to the final varactor, and the run on 0f1be70 (2026-12-24) stopped at 2442 ns when its machine
  was shut down. Neither gave a figure.
- CI11: `.ci/run` on a clean clone of commit 9cfc8db (2026-12-24, 8 cores, nothing beside it). It
  took 22.0 min of wall time and 126.9 min of CPU time and ended SIGNOFF FAIL (exit 1) in the faults
  check alone: the planted LDO fault stopped the power-up bench at ff_cold (design notes, Benches),
  and the bias fault's pending row then stood over nothing. Every row that failed stood in the
  pending list. The next commit lists the LDO fault's miss and drops the bias fault's row.
- CI10: the same on commit ab6088b, 23.4 min and 134.4 CPU min, SIGNOFF FAIL on the bias fault at
  ff_cold alone. It is the first run with the jitter, cold start and relock rows, the release
  synchroniser, the constant-Gm dump amplifiers and the VCO table at three VCTRL points (design
  notes). CI11 differs from it only by the `fb_2g` wire estimate and the jitter deck's release
  synchroniser, and gives the same figures except where a table names CI11.
- CI9: the same on commit 4f5bcb3, with the LDO's standby regulator. SIGNOFF FAIL: the loop bench
  stopped at tt and ss_hot (design notes, Loop model), and the regulator was taken out again. Its
  model, pn and pump figures with the regulator are quoted in the design notes only.
- CI8: the same on commit 7099011. SIGNOFF FAIL: the loop bench's bias start-up run was too short
  for that regulator's filter, and a planted fault stopped the power-up bench at ss_hot.
- F4: `CORNER=tt make lock-full` on commit 3a00ffa (2026-12-23 20:38 to 22:17), the lock-then-step
  path (design notes, Loop model).
- S: `make bench-model CORNER=tt` on commit bedd5bf's tree (2026-12-23, beside other runs): the model
  covers 4.35 simulated us per CPU s (20 us in 4.6 CPU s), the whole transistor loop 0.00041
  (218.5 ns in 528.5 CPU s), about 10,500 times slower.
- CI5: `.ci/run` on a clean clone of commit 6ac31af (2026-12-23, 8 cores, nothing beside it). SIGNOFF
  OPEN (exit 0) in 33.7 min of wall time and 203.7 min of CPU time, 410 tests passed. It is the first
  run with the CI-time cuts of the design notes (Model and logic repairs, CI time, third set of
  cuts). The same on commit 84cbf27, which changes only documents and the pending list, ended SIGNOFF
  OPEN in 36.5 min and 228.4 CPU min.
- CI4: `.ci/run` on a clean clone of commit 5dff0c4 (2026-12-23, 8 cores, nothing beside it). SIGNOFF
  OPEN (exit 0) in 39.4 min of wall time and 249.0 min of CPU time, 407 tests passed. Its loop,
  model and logic figures equal run CI3's to the last digit.
- CI3: `.ci/run` on a clean clone of commit 0c761d6 (2026-12-23, 8 cores, with a `make lock-full`
  run beside it). It took 61.0 min of wall time and 355.3 min of CPU time and ended with SIGNOFF
  FAIL (exit 1) on one fault of `signoff/pending` alone: the mismatch row's key ran into its reason
  with no space between them, so signoff read it as a row of its own. Commit 0cbb922 mends the
  row. Every other failure stood in the pending list. The figures of the loop, model and logic
  benches below are this run's.
- CI: `.ci/run` on a clean clone of commit 01a45fa (2026-12-23, 8 cores), so `signoff run
  signoff/hilpll.toml -j 8` with every bench at the three corners, the pump bench over 20 mismatch
  seeds and the logic bench once. It took 62.2 min of wall time and 275.6 min of CPU time and ended
  with SIGNOFF FAIL (exit 1) on two runs at ff_cold outside `signoff/pending`: the loop bench stopped
  on ngspice's singular-matrix warning in its settling run's operating point, and the power-up
  bench's 10 us ramp stopped on the varactor model's cosh (design notes, Loop).
- CI2: the same on commit f67aeaa, which mends both (2026-12-23). SIGNOFF OPEN (exit 0) in 82.0 min
  of wall time and 304.1 min of CPU time, the last 10 minutes beside another run. Its figures at tt
  and ss_hot equal run CI's; the ff_cold figures of the loop and power-up benches below are its own.
- CI-1: the same on commit d0c089d (2026-12-22), 73.7 min and 311.1 CPU min.
- P: `python3 -m hilpll.bench.powerup --corner C` on commit 6047cfc, which gives the 1 ms ramp a
  0.5 us step; in run CI the 1 ms ramp at ss_hot stopped on "timestep too small" at 444 us.
- N: `python3 -m hilpll.bench.pn --corner C` (2026-12-22); run CI repeats it at ss_hot.
- B: `python3 -m hilpll.blockbench benches/blocks/NAME.spice CORNER` (2026-12-22).
- F3: `CORNER=tt make lock-full` on commit 8a1938e (2026-12-23 07:27 to 12:39), the path that compares
  from the preset, before the lock-then-step path.
- F2: `CORNER=tt make lock-full` on commit 45569ff (2026-12-22 23:02 to 2026-12-23 03:09).

Run F3 of `make lock-full` at tt started 467 ps off and, 3.1 us later, held 6.93 ps of wander and
97.3 ppm over its last ten cycles around a mean of -22.0 ps, so the whole transistor loop did not
settle within 5 ps there. The model differed from it by 17.1 % of its first error. This run used the
earlier path. The lock-then-step path that `make lock-full` runs now was run as F4 and F5.

`make lock-full` at tt (run F2, commit 45569ff, before the pump was armed and before the start
offset was mended, so it starts 0.11 % slow with 759 ps of error) ran the whole transistor loop to
3.26 us in 4 h 7 min of wall time and 247 CPU min. The error fell to 70.6 ps at 0.66 us, 19.4 ps at
1.06 us and 6.3 ps at 1.46 us, then held between -14.4 and -2.8 ps. Over the last ten cycles it gave
0.63 ps of wander, 1.79 ppm and a mean of -11.9 ps, and it stayed within 5 ps of that mean from
2.6 us on. The model, started from the same preset and error on the locked band's curve, differs
from it by at most 16.0 % of the first error. Its cycle-by-cycle sign, read from VCTRL alone as the
bench did then, is mixed.

Run F5 of `make lock-full` at tt, on the final core and varactor, released 1115 ps off and was
locked at -9.37 ps when the reference stepped 0.8 us later. It came within 5 ps of the step's end in
0.712 us and ended with 0.243 ps of wander, 3.71 ppm and a mean of -19.8 ps over its last ten
cycles. The model differs from its response by 15.47 % of the step. Of its 284 judged cycles 118
read as wrong-way corrections, each with an error between -32 and -5 ps, around the loop's resting
error rather than zero (`lock-full-signs`).

Run F6 of `make lock-full` at tt, on 4ab5bc1 (the held standby rail, the LDO's filtered reference and
the 53-cycle wake, before the matched reference path and the rail-fed trim DAC), did not settle. It
released 1122.6 ps off, and its error then rose from about -8 ps at 147 ns to about 221 ps near
950 ns and rested at 117.4 ps when the reference stepped. It ended with 6.78 ps of wander, 90.9 ppm
and a mean of 153.8 ps, still falling by 0.4 to 1.3 ps a cycle, so `full_settle_5ps_us` is inf and
the model differs from it by 84.05 % of the step. Of its 260 judged cycles 6 read as wrong-way. A
steady error of that size with a drifting frequency is what a type-2 loop shows while it tracks a
frequency ramp, and the only slow state added since F5 is the LDO's 500 kOhm and 10 pF reference
filter, whose 5 us time constant the run starts from a held operating point. That cause is
suspected and not separated, because the run's waveform was not read for the rail and the
filtered reference (`lock-full-signs`).

Run F7 of `make lock-full` at tt, on 06fb287 (the matched reference path and the PFD stage), did
not settle either. The matched path now brings REF to the PFD 1383 ps after its releasing edge,
against 194 ps in F6, so the release error reads -93.4 ps. The error rose to 259 ps just after
0.95 us and rested at 144.1 ps when the reference stepped. Its cause, and F6's, is device bypass in
the whole transistor deck (Benches), not the filter's held start. Run BP3, the same deck without
bypass, was locked at -10.6 ps at the step.

| Figure | F5 (f079a32) | F6 (4ab5bc1) | F7 (06fb287) |
|---|---|---|---|
| Release error (ps) | 1115 | 1122.6 | -93.4 |
| Locked error before the step (ps) | -9.37 | 117.4 | 144.1 |
| Wander over the last ten cycles (ps) | 0.243 | 6.78 | 8.20 |
| Frequency error (ppm) | 3.71 | 90.9 | 117.6 |
| Mean over the last ten cycles (ps) | -19.8 | 153.8 | 145.3 |
| Settling to within 5 ps (us) | 0.712 | inf | inf |
| Model error (% of the step) | 15.47 | 84.05 | 92.46 |
| Wrong-way cycles, judged against zero | 118 of 284 | 6 of 260 | 1 of 260 |
| CPU time (min) | not recorded | 141 | 167.8 |

The bring-up loop (`make bringup`, behavioural VCO and divider) locked with every block behavioural
(0.02 ps of wander, 0.25 ppm) and with the filter cell in place (0.13 ps, 0.14 ppm). The stages with
the pump and PFD cells were not run to the end.
