Design review
=============

The plan was reviewed before design work by readers who had no part in it and who got only the
specification and the plan. They worked concrete cases through it and reported the faults they could
show. A second reading of the plan added the cases S1 to S5. The table keeps each finding with its
fix and the test or run that covers it. Where the part is not built yet, the row of ``signoff/pending``
that waits for it is named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 6 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The coil shorts p to n at DC, so MP is diode-connected. A regular ``pfet_01v8`` (Vth near
       0.91 V) carries about 1 uA from the 1.0 V rail and the core never starts.
     - high
     - MP is ``pfet_01v8_lvt``; MN keeps ``nfet_01v8``; the trim DAC holds MN in moderate inversion.
     - ``vco`` bench at every corner prints ``headroom_v``, ``tank_dc_v`` and the start-up; the VCO
       block bench runs the crossing ss at -40 C with trim codes 0 and 8.
   * - R2
     - VREF from the beta multiplier follows 1/(uCox R), from 0.67 V to 1.39 V over corners, and
       the 1.0 V rail follows it.
     - high
     - Bandgap core on ``pnp_05v5`` for VREF; the beta multiplier keeps the currents.
     - ``bias_gen`` block bench at every corner and crossing; ``vco`` bench prints ``vref_v`` and
       ``rail_v``.
   * - R3
     - Icp from the beta multiplier makes Icp R1 spread from -25 % to +30 %, which with the KVCO
       spread pushes the bandwidth past 2.2 MHz at ss.
     - high
     - Icp = k VREF/Rx with Rx of R1's resistor type.
     - ``pump`` bench prints ``icp_r1_v``; the ``model`` bench's bandwidth and phase margin rows
       are met at every corner (run CI13).
   * - R4
     - A 1.8 pF C3 against a 2.1 pF C2 caps the phase margin near 51 degrees and gives 47 degrees at
       +15 % gain.
     - high
     - R1 15 kOhm, C1 33 pF, C2 1.6 pF, R3 8 kOhm, C3 0.5 pF with the varactor port.
     - ``loop_filter`` holds these values; the linear model with the full network waits in
       ``hilpll:spec:phase_margin``.
   * - R5
     - Short search windows resolve 2.6 to 5 band steps a count, so the search can end out of the
       varactor's reach with no flag.
     - high
     - 256-cycle windows at every step; acquire steps the band on a railed VCTRL, twice at most, then
       flags "no lock".
     - ``logic`` bench, and the model bench's ``cold_start`` at every corner, which runs the logic
       in Icarus around the edge model for 3.92, 4.00 and 4.08 GHz and locks on the band the search
       rule gives with no acquire step (``tests/logic/test_coldstart.py``). The cold start over the
       tank's capacitance at 0.93 and 1.07 times its value is not run (``cold-start-spread``).
   * - R6
     - A count-only lock detector calls a railed, slipping loop locked and never starts a
       recalibration.
     - high
     - ``vctrl_mon`` window comparator at 0.4 V and 1.4 V; lock needs VCTRL inside the window.
     - ``vctrl_mon`` block bench at every corner; the logic cases wait in
       ``hilpll:spec:logic_bench``.
   * - R7
     - On wake the first feedback edge trails REF by 1.0 to 1.6 ns, and wake takes up to 3.7 us.
     - high
     - C1 raised to 33 pF, VCO wait 0.2 us, REF through a replica of the release retimer
       (``ref_retime``).
     - ``relock`` row of the model (``hilpll:spec:relock``); the transistor wake bench is not built
       (``standby`` in the pending list).
   * - R8
     - The band step grows as f cubed, so a fixed 30 MHz step does not fit the span, and the varactor
       range shrinks at cap high.
     - low
     - Step limit at the locked point, varactor range of about 2.8 steps nominal.
     - ``band_overlap`` row; the ``vco`` bench prints ``band_step_mhz`` and
       ``varactor_range_steps``.
   * - R9
     - A VCTRL preset found with one time step and used with another starts the loop 5 MHz off.
     - low
     - One maximum step (5 ps) for the VCO bench and the loop.
     - The ``loop`` bench takes its band and VCTRL from the VCO bench at 5 ps, times the whole IP's
       tank at that preset in its transistor run at the same step, and starts the settling run from
       the tuning curve scaled to that frequency.
   * - S1
     - Standby entered by a CTRL write gates ``clk_logic``, so the write that should leave standby is
       never captured and only ``rst_n`` wakes the PLL, with a cold start.
     - high
     - CTRL writes are clocked by the standby controller's ungated clock. The logic bench enters and
       leaves standby by register writes alone.
     - Logic not built yet (``review-standby-register``).
   * - S2
     - One REF edge releases the PFD reset and reaches the PFD's REF input through the replica at the
       same instant, so the REF flop can miss it and the loop starts from 7.5 ns of error.
     - high
     - Release the PFD reset and pump on the falling REF edge before the rising edge that releases
       the divider.
     - The ``retime`` block bench shows the case at five corners: the release reaches the PFD 47 to
       77 ps after the REF edge it was retimed on. The whole transistor IP shows it too (the loop
       bench's tt deck of 2026-12-22, run in ngspice's default mode with the PFD outputs saved): the
       release reached the PFD 26 ps after the REF edge, the PFD took no up pulse from that edge, and
       down stayed high for 7.8 ns until the next one. The loop bench turns the pump on 1.5 cycles
       later, so its figures do not carry it. The wake sequence is not built yet
       (``review-wake-release``).
   * - S3
     - The wake budget counts bias and LDO as on, but standby puts both in low-power modes, and the
       rail sags when the VCO load returns.
     - high
     - Simulate bias, LDO and VCO through wake at each corner and feed the measured recovery into the
       relock model, with a budget of its own.
     - The block benches show the case: the LDO takes 0.9 to 1.1 us and the bias 0.12 to 0.26 us to
       recover from low-power mode, against a 0.2 us VCO wait. Not built yet
       (``review-wake-recovery``, ``ldo-standby``).
   * - S4
     - The wake transient can take VCTRL out of the window and trip loss of lock, which with
       ``auto_recal`` starts a 20 us band search.
     - high
     - Blank the window and count checks for 3 us after wake, then require the window flag for 2 us
       before loss of lock.
     - Logic not built yet (``review-wake-blanking``).
   * - S5
     - Standby during band search holds an unfinished trial code, and wake resumes on it without a
       search.
     - high
     - On wake, resume only with ``cal_done`` or ``manual_band`` set, else restart the search; clear
       ``cal_done`` when a search starts; test standby in each sequencer state.
     - Logic not built yet (``review-standby-search``).
   * - L1
     - The ten whole transistor cycles beside the settling run gated nothing, did not start in lock
       (the whole IP ran 0.42 % slow at the VCO bench's preset), and their sign figure read the
       wrong way when the error changed sign early.
     - high
     - The VCO bench's lock point is taken at the grown swing. The sign is read cycle by cycle
       against that cycle's error less the pump bench's zero-charge offset, since a pump with an
       offset corrects toward it (``measure.correction_signs``, with known-answer tests for lagging
       and leading feedback, both tuning slopes, a reversed pump and offsets of either sign). The
       run's reference edges after the release come 250 ps early, then 250 ps late, so every judged
       cycle lies far from the offset and both halves of the pump are judged. Rows of the project's
       own configuration: ``transistor_count_min``, ``transistor_count_max``,
       ``transistor_correction_sign`` and ``transistor_start_offset``.
     - ``loop`` bench at every corner; the first run of the new sign measure found the PFD missing
       its release edge (S2 below), now mended in ``ref_retime``. The sign read 0 at every corner
       until the pump was armed before the release and each cycle was judged by the filter's charge,
       and the start offset missed until the analog top's tank wires matched the VCO bench's, the
       tank was timed in the same window and the VCO bench drove VCTRL through the filter (design
       notes). The first feedback period at tt held 31 tank cycles until ``release_sync`` (case L3);
       every period now holds 32 at every corner. Run CI21 read -1 at ss_hot, where the run started
       within 6 ps of the reference, inside the pump's offset of +29.5 ps, and every cycle moved
       toward that offset. With the offset and the known error the sign reads +1 in all nine cycles
       at tt, ss_hot and ff_cold, every cycle 169, 229 and 162 ps or more from the offset (runs LB6
       on ea9775d, LB9 and LB8 on 4f731b5; design notes, Loop). Figures in the README.
   * - L2
     - KVCO along VCTRL spreads by a ratio of 3 over the corners, against the bandwidth window's 2.2.
     - high
     - Not built yet: flatter varactor gain over 0.4 to 1.4 V.
     - ``model`` bench prints the worst bandwidth and phase margin over every lock point that the
       band search and acquire reach from 3.92 to 4.08 GHz in both tie directions, with its band,
       VCTRL and local KVCO (case M10). The bandwidth row is met at every corner with the
       seven-slice varactor (case N5), and ``relock`` over those points is not built.
   * - L3
     - The wake path misses 3 us (LDO cut off, pump bias lost, enable kick, slow VCO start, 31-cycle
       first period, PFD released on the edge it must catch).
     - high
     - The PFD is released on the falling reference edge before the dividers (``ref_retime``). The
       pump is armed 128 ns before that release, with the PFD and dividers in reset, so its enable
       puts no charge on VCTRL through the PFD's pulses (cases A1 to A10 below). In place of a
       prescaler reset, ``release_sync`` releases the first TSPC stage on a falling prescaler edge,
       so the first period holds 32 (cases D1 to D11 below). The other repairs are not built; the
       LDO is still cut off in standby.
     - ``retime`` block bench prints the PFD's release lead (3.89 to 3.92 ns at three corners). The
       ``logic`` bench checks every arming (128 ns at cold start, at each band step and at wake), and
       the ``loop`` bench's transistor run prints the VCTRL move while armed. The model bench's relock
       run at 105 C measures the leakage, the bias and rail recovery and the VCO's start at trim codes
       0, 8 and 15 and feeds them to the relock. Open: ``ldo-standby``,
       ``vco-wake``, ``review-wake-recovery``, ``review-arm-settle``, ``review-arm-wake-vctrl``.
   * - L4
     - Nothing showed that the bandgap leaves its latched state from a real power-up, and the
       operating point at ss_hot and 1.70 V was singular.
     - high
     - Power-up bench of the whole IP from 0 V (10 us and 1 ms ramps, and a kick to the latched
       level), no initial conditions. Branch b's two resistor strips merged into one.
     - ``powerup`` bench at every corner with the rows ``powerup_vref`` and ``powerup_rail``; the
       VCO bench's operating point solves at ss_hot from 1.60 to 1.75 V.
   * - L5
     - The VCO bench's tuning runs replaced ``bias_gen`` with an ideal VREF and bias current.
     - medium
     - ``bias_gen`` in every tuning run.
     - ``vco`` bench deck.
   * - L6
     - No deck held an estimated wire load.
     - medium
     - Wire estimates (length and fF/um beside each) on every inter-block net of the analog top,
       of the settling run's body, of the VCO bench and of the pump bench's PFD, pump and filter.
       Every MIM is sized with its edge growth, so the analog top's tank carries what the VCO bench's
       does.
     - ``loop``, ``vco``, ``powerup`` and ``pump`` benches.
   * - L7
     - The 20 seeds ran only at VCTRL 0.82 V, where the dump amplifiers have twice the Gm.
     - medium
     - The pump bench runs five VCTRL levels from 0.5 to 1.3 V at a corner and three in a mismatch
       sample, and prints the worst. Four constant-Gm dump amplifiers and a five-unit replica. The
       systematic dip and peak along VCTRL come from the output switching, cause not isolated
       (design notes, PFD and charge pump).
     - ``pump`` bench: the 20 seeds run from -28.33 to +33.80 ps at tt (met).
   * - L8
     - MN's gate tunes the VCO about 15 times harder than VCTRL, and its bias is neither filtered
       nor supply rejected.
     - high
     - Not built yet.
     - ``pn`` bench names every source at ss_hot; the rail noise from ``bias_gen`` and the trim
       diode lead. The phase-noise row is met since the core's resizing (case N4), and the gate's
       filter is not built (``pn-budgets``).
   * - L9
     - The CMOS divider's delay from the raw supply sits inside the loop.
     - medium
     - Not built yet.
     - ``stretch-rows`` in the pending list.
   * - L10
     - Own runs and signoff's ran ngspice in different modes (20 ps apart at ss_hot).
     - medium
     - Own runs get signoff's start-up file and spice options through ``hilpll.spice.run``. Most of
       the 20 ps came from the VCO's lock point moving 0.13 V between the modes (design notes).
     - ``pump`` bench at ss_hot, own run and ``signoff sim``, printed equal figures.
   * - L11
     - The settling run's divider had no fitted latency and no transistor stage at the PFD.
     - low
     - The behavioural divider runs at the 250 MHz stage and a ``tspc_div2`` stage drives the PFD
       and the counter stage. This found the counter stage's state-dependent load (design notes),
       now buffered in ``tspc_div2``. The latency traced in the whole transistor run is printed
       (``divider_latency_ps``) but no longer delays the behavioural divider, because the
       oscillator's phase at the release is its own and a 615 ps transport delay moves the step
       response by 0.3 % of the step (design notes, Loop). Instead the oscillator's starting phase
       is moved so that its first edge after the release lands where the whole transistor run's
       lands at the same corner, which holds the chain's latency against the matched path; the bench
       stops when the two differ by more than 20 ps. The PFD's reference comes through the matched
       path's last stage from a source timed by the whole transistor run's delay through the whole
       path, which took about 40 % of the settling run's CPU time (design notes, Benches).
     - ``loop`` bench settling run deck. The first edge after the release against the whole
       transistor run's: -94.6 against -93.4 ps at tt (run LB6), +4.9 against +5.7 ps at ss_hot
       (LB9) and +92.9 against +92.7 ps at ff_cold (LB8); -1071.8, -1395.6 and -812.4 ps before the
       move (run CI21).
   * - L12
     - CLK_OUT toggled on some cycles at ss and -40 C; the VCTRL monitor's high threshold was
       1.348 V at ss_hot; the tuning table was taken before the swing had grown.
     - low
     - Low-threshold slicer in ``cml2cmos``; a gain stage and a matched reference head in
       ``vctrl_mon``; the lock point timed at the grown swing.
     - ``divider`` and ``vctrl_mon`` block benches at every corner and crossing; ``vco`` bench.

Review of the armed pump
------------------------

Arming the pump before the release changes the wake order, so the changed plan was read once more by
a reader with no part in it, who got only the specification and the plan. The cases A1 to A10 below
are that reading's, each with what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 36 6 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - Nothing showed that 128 ns settles the dump node, at the slow and cold corners, far from VCM
       or under mismatch.
     - high
     - The whole transistor run enables the pump 120 ns before the release request, less than the
       sequencer's 128 ns, and prints the VCTRL move (``transistor_release_kick_mv``).
     - ``loop`` bench at tt, ss_hot and ff_cold. Crossings, mismatch seeds and VCTRL away from the
       lock point are not run (``review-arm-settle``).
   * - A2
     - At wake nothing holds VCTRL while the armed pump's drains swing, through the off switches'
       capacitance and, at 105 C, their leakage.
     - high
     - None beyond the arming. The wake bench measures the move, and the model's relock takes it.
     - ``model`` bench at 105 C (wake bench): VCTRL's move from its lock level at 0.2, 1 and 3 us
       and at the release, after 1 us and 1 ms of standby. Standby entry's order is not run
       (``review-arm-wake-vctrl``).
   * - A3
     - The wrong-sign first cycles must be shown gone on transistors.
     - high
     - The correction of each cycle is read from the filter's charge.
     - ``loop`` bench, row ``transistor_correction_sign`` at every corner; the runs before the
       arming are in the design notes.
   * - A4
     - The first PFD comparison follows the dividers' latency after reset, which the plan does not
       give.
     - medium
     - None.
     - ``loop`` bench prints ``transistor_release_error_ps`` and ``divider_latency_ps`` (the first
       judged error, ``transistor_first_error_ps``, now carries the sign check's 250 ps); the relock
       row that takes them is not built (``hilpll:spec:relock``).
   * - A5
     - The preset's drop and the PFD's release are not ordered.
     - medium
     - The preset drops with ``div_rst_n``'s release, and the PFD leaves reset on the next falling
       REF edge, about 4 ns later.
     - ``logic`` bench records every arming. The charge the preset injects is not measured
       (``review-arm-settle``).
   * - A6
     - Entering standby disturbs the pump as enabling it does, and the order is not given.
     - medium
     - None. The standby controller drops the pump's enable and ``div_rst_n`` in the same cycle, and
       the PFD enters reset on the next falling REF edge, up to 4 ns after the pump.
     - Not built: the transistor standby-entry bench (``review-arm-wake-vctrl``).
   * - A7
     - Standby during ARM or the wake window can leave the preset on or a code unchecked.
     - medium
     - ARM resumes like acquire on wake; the logic re-arms.
     - ``logic`` bench cases ``standby_in_arm`` and ``restart_arms_pump``, and the arming check in
       every case.
   * - A8
     - Bias and LDO have not been shown settled when the pump is armed at wake.
     - medium
     - None.
     - Not built (``review-wake-recovery``).
   * - A9
     - Every ARM resets the dividers, so the first window after it and the cold-start figure must
       include it.
     - medium
     - ACQUIRE waits its settle cycles before its first window.
     - ``logic`` bench lock cases (36.9 us at tt, around the plant) and the model bench's
       ``cold_start`` (37.616 us at every corner, the logic around the edge model).
   * - A10
     - Reset or a stopped reference while armed.
     - low
     - Reset clears ``cp_en`` and sets the preset.
     - ``logic`` bench reset test (``unknown_outputs``) and its reference-stopped case.

Review of the divider release
-----------------------------

The first feedback period after the release held 31 tank cycles at tt, because the first TSPC stage
was released in its clock's high half and toggled on the release. A new block, ``release_sync``,
now passes the release to that stage on a falling prescaler edge, in place of the prescaler reset
that case L3 asked for. That changes the wake order, so the changed plan was read by a reader with
no part in it, who got the specification, the architecture and the plan. The cases D1 to D11 are
that reading's, each with what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 36 6 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The relock budget still starts from 1 ns of first-edge error, and the first feedback edge now
       trails REF by 0.80 to 1.62 ns (0.46 to 1.05 ns before), about 1.7 ns at worst with the
       phases between those swept.
     - high
     - Built: ``ref_match`` delays REF to the PFD by the chain's release-to-edge latency (four
       replicas of the TSPC stage and a kit RC for the two tank cycles of the wait), so the first
       edge lands within 0.42 ns of REF over every phase at tt, ss_hot and ff_cold, and the
       model's relock starts from the retime bench's late and early bounds at its corner. The
       crossing ss_cold reached -552 ps, and -400.7 ps since case Q3's repair (run RM6).
     - Retime block bench at five corners (runs E2 and E4 in the design notes) and the model
       bench's relock run at 105 C at every corner (runs M4 to M6), which prints
       ``relock_first_edge_error_ps`` beside ``relock_us`` (``hilpll:spec:relock`` stays pending
       for the terms the relock still leaves out).
   * - D2
     - Every wake now starts with the feedback edge late, so VCTRL is first pulled down (235 mV in
       ten cycles at ss_hot). From a low locked VCTRL that can leave the monitor's window, set
       ``lock_lost`` and, with ``auto_recal``, restart the band search.
     - high
     - Not built: blank the monitor and the count check for a fixed interval after wake, and centre
       the first error (D1).
     - Not run: model relock from the window's ends and a cocotb wake case with ``auto_recal``
       (``review-release-sync``).
   * - D3
     - The whole transistor run no longer starts near lock: its first judged error is 968, 1379 and
       829 ps at tt, ss_hot and ff_cold (467 ps at tt before).
     - medium
     - Not built: place the run's reference by the corner's release latency, so its first error is
       small.
     - ``loop`` bench prints ``transistor_first_error_ps`` and ``transistor_release_error_ps``
       (``review-release-sync``).
   * - D4
     - The PFD is released on the falling REF edge and the dividers on the next rising one, and the
       plan does not show that the first pump pulse is the first-edge error rather than a whole
       period; the first cycle after the release is not judged.
     - medium
     - ``ref_retime`` releases the PFD on the falling edge before the divider's release (case S2),
       so the rising edge that releases the dividers is the first one the PFD sees. Not shown
       pulse by pulse.
     - Not run: the first two pulse widths at eight phases a corner (``review-release-sync``).
   * - D5
     - The architecture says the first feedback edge lands within 0.5 ns of the reference; the
       measured offset is 0.80 to 1.62 ns, and the spread alone is under 0.5 ns.
     - medium
     - The measured range is in the design notes (Loop); the architecture's text is the lead's.
     - ``retime`` block bench over eight prescaler phases.
   * - D6
     - Giving REF's replica the chain's latency would add about 1.2 ns of CMOS delay on the REF
       path, about 17 times the supply-jitter budget of 0.03 ps/mV.
     - medium
     - Not taken. The model bench's supply part measures the feedback edge at 0.48 to 1.15 ps/mV
       already (case L9).
     - ``model`` bench ``supply_jitter_ps`` (``stretch-rows``).
   * - D7
     - ``release_sync`` is not shown at the crossings, at 4.5 GHz with the duty spread, or at all
       eight phases in the loop bench.
     - medium
     - None beyond the block benches below.
     - ``retime`` block bench at eight phases at tt, ss_hot and ff_cold, one sweep at ss_hot and
       4.5 GHz, and the ``divider`` bench at the three corners. Crossings and the duty spread are
       not run (``review-release-sync``).
   * - D8
     - A release within about 1 ps of a falling prescaler edge resolves late, and the tail past the
       next rising edge is not bounded.
     - low
     - Not built: a bound from the flop's resolution time constant.
     - Not run (``review-release-sync``).
   * - D9
     - The cell toggles at 2 GHz after the release, 61 uA, for a one-time event.
     - low
     - Not built: gate its clock with its own output.
     - The power bench, not built (``hilpll:spec:power``).
   * - D10
     - The converter ahead of ``fb_2g`` is ac-coupled and starts at its trip point at every wake,
       so ``fb_2g`` may chatter when ``release_sync`` samples it.
     - low
     - Not built: show ``fb_2g`` clean before the release at the ss and -40 C crossing.
     - Not run (``review-release-sync``).
   * - D11
     - The plan's text named four stages on the old release where the netlist has three and the
       counter stage, and the ``fb_2g`` wire estimate leaves out the branch to ``release_sync``.
     - low
     - The design notes name the stages as the netlist has them. The ``fb_2g`` wire is now 25 um
       (3.0 fF) with the branch to ``release_sync``, in the analog top and in the jitter estimate's
       divider deck, which now holds ``release_sync`` as the analog top does.
     - ``loop`` and ``model`` benches in the clean-clone CI run after this change.

Review of the model and logic landing
-------------------------------------

The landing that brought the loop model, the logic, the power-up and pn benches and the wire loads
was read by three readers with no part in it (circuits and noise, model and loop benches, logic),
by an independent linear loop over every lock point of that landing's tuning tables and by a clean
CI run. The readers' short runs are theirs and are not repeated here. The cases M13 to M16 come
from one more reading of the repairs against the rest of the design. The rows below say what
covers each case now.

.. list-table::
   :header-rows: 1
   :widths: 4 36 6 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - Acquire stepped the band away from the target. The VCO's frequency falls as VCTRL and the
       code rise, but ``vctrl_high`` lowered the code, "no band" was flagged at the wrong end, and
       the logic bench's plant ran on rising tables made up for it.
     - high
     - ``vctrl_high`` steps the code up and ``vctrl_low`` down. "No band" is flagged at band 31
       with ``vctrl_high`` and at band 0 with ``vctrl_low``. The plant reads each corner's tuning
       table as the VCO bench writes it (``tests/logic/make_tables.py``) and stops on a table
       that is missing, garbled, short or not falling with VCTRL and with the code.
     - ``logic`` bench cases on the tt, ss_hot and ff_cold tables: drift of 60 MHz down and up
       with auto-recalibration off and on, "no band" at both ends in the search and in acquire,
       and "no lock" with VCTRL railed high and low. ``tests/logic/test_plant.py`` holds the
       table reader's known answers. With the old step direction, 8 of 9 of these cases fail on a
       copy.
   * - M2
     - The tie cases could not fail on the tie direction, because they checked only that the band
       lay within one of the nearest.
     - medium
     - Every case checks each search window's decision (a count of 256 or more keeps the trial
       bit). ``tie_fast`` and ``tie_slow`` count exactly 256 on band 16 and assert the kept bit
       and the nearest band. Lock cases need the nearest band or VCTRL at lock inside 0.6 to
       1.2 V.
     - Planted fault ``logic_tie_reversed`` (``fails = "spec:logic_bench"``), which gave 12
       failures on a patched copy. ``tests/logic/test_logic_bench.py``.
   * - M3
     - The logic's 196 flops ran on ungated clocks in standby (about 0.6 mW), and the harness
       stopped ``clk_logic`` itself.
     - high
     - Clock gates of the kit's ``dlclkp`` kind: on ``ref_clk`` for the register file and the
       standby controller, on ``clk_logic`` for the sequencer side. Only two 2-flop synchronisers
       and the two gates stay clocked. The harness keeps ``clk_logic`` running.
     - ``logic`` bench cases ``standby_gated_clocks``, every ``standby_in_*`` case and
       ``reset_in_standby``. The bench prints ``standby_flops`` (4), ``standby_gates`` (2) and
       ``standby_logic_uw`` (24.6 uW from the kit Liberty's clock-pin energy), with
       ``tests/logic/test_standby.py``. The standby power bench of the whole IP is not built
       (``hilpll:spec:standby_power``).
   * - M4
     - Phase noise is -86.1 dBc/Hz at 1 MHz at ss_hot against -102, set by the rail's noise
       through the core's amplitude-to-frequency pull, and the repair planned in the notes reaches
       only about -96.
     - high
     - A budget for each source at ss_hot (rail and MN's gate at most -112, core and coil at most
       -110), and the core's pushes cut at their cause (case N4). The LDO filters VREF through
       500 kOhm and 10 pF, precharged by buffered copies of VREF. A filtered vtrim was tried and not
       merged (design notes, VCO).
     - ``pn`` bench at ss_hot prints each budget with its margin. The rail's sources give
       -120.2 dBc/Hz and the gate's -110.0, which still exceeds its budget (``pn-budgets``).
   * - M5
     - The rail collapses in standby and creeps for microseconds after wake, and the waking state
       does not wait for the tank and the bias.
     - high
     - The rail regulated through standby by the LDO's standby regulator, the well-tap divider
       off, and a waking state of 53 reference cycles that enables the pump 304 ns after the wake,
       sized from the wake bench at ss_hot. Rbias is not bypassed, because vtrim is not filtered.
     - The wake bench in the model bench's run at 105 C at every corner, with its two rows
       (``wake_freq_error``, met, and ``wake_rail_error``, unmet), and ``relock`` from its figures.
   * - M6
     - Static phase error with mismatch runs -51.0 to +46.1 ps.
     - high
     - Constant-Gm dump amplifiers and a five-unit replica (case L7). A servoed main sink was tried
       and not merged, because the spread with mismatch grew (design notes, PFD and charge pump).
     - ``pump`` bench, 20 seeds at 0.5, 0.8 and 1.1 V, where each seed's worst of five levels lies:
       -28.33 to +33.80 ps at tt (met).
   * - M7
     - KVCO ripples along VCTRL and VREF spreads 13 % under mismatch, so the bandwidth cannot hold
       its window on silicon.
     - high
     - More varactor slices at a finer pitch, VREF's spread under 1.5 % sigma. Not built. Larger
       bandgap devices in scratch copies gave 2.75 % sigma (design notes, Bias and LDO).
     - ``model`` bench over every lock point (M10), met at every corner, and VREF over the seeds
       (``vref-mismatch``).
   * - M8
     - ``model_agreement`` (68 to 73 %) was made by the settling run's start. Two pulses of about
       640 ps acted before the step, and the model restarted from lock at the first judged error.
       The same sequence on the model alone read 59 %.
     - high
     - An open run finds the feedback edges, and the reference follows them from the releasing
       edge on. The loop locks for 0.8 us (1 us until run CI5), then the reference steps 100 ps. The response from the
       locked error is compared with the model's from its own locked error over the 1.5 us that
       follow, as a share of the step.
     - ``tests/test_loop.py`` runs the bench's own sequence, timing, pairing and metric with the
       edge model in place of the transistors and reads under 2 % at 49, 83 and 102 MHz/V, and over
       5 % with 30 % more pump current. ``loop`` bench ``model_agreement`` at every corner, with
       ``model_sequence_error_pct`` printed beside it.
   * - M9
     - The ten whole transistor cycles' 2.8 to 3.7 % was quoted as model agreement, though 80 ns of
       a step tests only the proportional path.
     - medium
     - ``model_error_pct`` is the settling run's alone, and the ten cycles give count, sign and
       start offset only. ``make lock-full`` runs the ten cycles, then the whole loop with the
       reference on their feedback edges, locks for 0.8 us, steps 100 ps and compares from its locked
       error.
     - ``loop`` bench printout, which names the response each figure compares.
       ``tests/test_loop.py`` runs the ``--full`` path with the edge model in place of both
       transistor runs (under 2 %). ``make lock-full`` at tt on the final core (run F5 in the
       design notes): 0.243 ps of wander and 15.47 % against the model (``lock-full-signs``).
   * - M10
     - Bandwidth and phase margin were the worst over four chords of one band bisected at 4.000 GHz,
       with the lower code on a tie. The 3.92 and 4.08 GHz targets, the neighbouring bands, the
       other tie and the local slope at the window's ends were left out.
     - medium
     - The model bench follows the band search for 3.92, 4.00 and 4.08 GHz in both tie directions,
       with the window's count error at the pump's preset, and steps railed bands as acquire does.
       Each lock point takes its KVCO from a grown pair of runs where it sets a worst figure, and
       from short runs screened by the lock point's own grown-to-short ratio elsewhere (case N2).
       Its Icp comes from the pump's DC sweep at its VCTRL, with its own reference frequency.
     - ``model`` bench at every corner prints ``bandwidth_mhz`` and ``phase_margin_deg`` with the
       band, target, VCTRL and KVCO of each worst point. ``tests/test_model_bench.py`` checks the
       search's outcomes on known ladders in both tie directions, acquire's steps, the local slope
       and the worst picks in both orders. The bandwidth is met at every corner (run CI13).
   * - M11
     - Jitter cannot be met as built, and the model has no noise inputs.
     - high
     - A spectrum from the pn bench's ISF and ``.noise`` over 10 kHz to 100 MHz, the pump's
       ``.noise`` averaged over its reset pulse, the divider chain's edge noise traced node by node,
       and the filter resistors, each shaped by the linear loop at the 4.00 GHz lock point.
     - ``model`` bench prints ``jitter_ps`` with each source's share and ``supply_jitter_ps`` at every
       corner (``tests/test_jitter.py``). Met since the core's resizing (case N4): 0.746, 1.086 and
       1.330 ps at ss_hot, tt and ff_cold (run CI13). The supply jitter and the jitter stretch at
       ff_cold are unmet (``stretch-rows``). The edge model's seeded noise run is not built.
   * - M12
     - The edge model had no frequency offset against time, no leakage, no enable or first-edge
       timing and no stepwise advance, and its rerun at 105 C stopped at tt and ff_cold because the
       bisected band does not reach 4.0 GHz.
     - high
     - ``model.EdgeLoop`` takes a frequency offset (a function or a table), leakage from VCTRL, the
       PFD's release, the pump's enable and the first edge's time, advances by cycles, to a time or
       by divider edges, and takes the logic's controls between advances. The lock point steps to
       the neighbouring band toward the target, twice at most.
     - ``tests/test_model.py`` (open-loop phase ramp, droop against the filter's closed form, pieces
       against one run, enable and release timing, bad inputs) and
       ``tests/test_vco.py::test_out_of_reach_steps_toward_the_target``. The model bench's 105 C
       reruns at tt and ff_cold find the stepped lock point and measure the blocks; they leave out
       the sweep over the lock window, which no row reads at 105 C
       (``tests/test_model_bench.py::test_window_sweep_runs_at_each_corners_own_temperature``).
       ``cold_start`` runs the logic in Icarus around the edge model at every corner (37.616 us,
       met). ``relock`` does the same at 105 C from standby of 1 us to 1 ms, with the leakage, the
       rail's recovery and the VCO's start measured on transistors at the corner
       (``tests/logic/test_relock.py``): 3.284 us at ss_hot against 3, because the rail comes back
       150 to 155 mV off at the release (``hilpll:spec:relock``); tt and ff_cold are met.
   * - M13
     - A large Rbias switched at wake breaks the bound on Rbias times Cc.
     - high
     - No large Rbias. The filtered vtrim with an Rbias bypass at wake was tried and not merged
       (design notes, VCO).
     - ``pn`` bench gate sources at ss_hot (``pn-budgets``) and the wake bench's frequency row.
   * - M14
     - Shorting a 1 MOhm VREF filter at power-up leaves VREF unsettled at the end of the bias wait.
     - high
     - Two buffered copies of VREF, one that sources and one that sinks, drive the filter while it
       lies more than about 4 mV from VREF, and the resistor closes the rest.
     - Power-up row ``powerup_rail_bias_wait``: the rail within 1 % at the end of the bias wait at
       every corner.
   * - M15
     - A rail regulated in standby through the low-threshold pass cannot hold at ff and 105 C.
     - high
     - A small regular-threshold standby pass biased from VREF, the low-threshold pass cut and its
       gate diode opened, and the well-tap divider off.
     - The wake bench at every corner at 105 C, and the LDO block bench at ff_hot_low. The standby
       power bench is not built (``hilpll:spec:standby_power``).
   * - M16
     - A trim DAC fed from VREF carries VREF's noise to MN's gate.
     - high
     - The DAC's replica reaches vtrim through an RC far below 1 MHz. Tried and not merged (design
       notes, VCO).
     - ``pn`` bench at ss_hot (``pn-budgets``).
   * - M17
     - With the register clock stopped, a write of CTRL.standby = 0 was lost, so standby entered
       by register could be left only by reset.
     - high
     - The register clock gate opens for every register write and for a falling standby request.
     - ``logic`` bench case ``standby_by_register``: standby entered and left by CTRL writes
       alone, the gated clocks stopped between, band and trim held, then the wake order and the
       relock.

Review of the relock, jitter and release landing
------------------------------------------------

The landing that brought the relock, jitter and cold-start rows, ``release_sync`` and the logic's
falling tables was read by one reader with no part in it, with short runs through the project's own
VCO helpers, probes of the VCO block bench at ss_hot and a clean CI run. The cases N1 to N6 are that
reading's, each with what covers it now. Moving the lock flag and the wake through standby changed
the logic's sequence, so that change was read once more by a reader with no part in it (cases E1 to
E3 below).

.. list-table::
   :header-rows: 1
   :widths: 4 36 6 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The rail and gate pushes were read 8 to 17.5 ns after the kick, while the swing still grows,
       and the relock path copied that window. At ss_hot the rail push read -508.5 MHz/V early and
       -308.5 MHz/V over 100 to 120 ns.
     - high
     - One reader (``hilpll/bench/sensitivity.py``) takes the rail, MN's gate and the 1.8 V supply
       pushes from 10 ps steps over whole tank cycles 100 to 110 ns after the kick (100 to 120 ns
       until commit ea763ae, design notes, CI time, fifth set of cuts). The VCO, pn,
       relock and jitter paths all call it, and nothing reads 8 to 17.5 ns any more.
     - ``tests/test_sensitivity.py`` (known answers for the push and its sign in both orders, the
       window, garbled and short runs). ``vco`` and ``pn`` benches print the grown pushes at every
       corner, and ``python3 -m hilpll.bench.sensitivity`` reads a bench's runs again over both
       windows for the table in the design notes.
   * - N2
     - KVCO at each lock point came from two 3 ns runs scaled by one grown-to-early ratio. At
       ss_hot the scaled slope was -60.6 MHz/V against -46.2 MHz/V grown.
     - high
     - Each lock point's slope comes from a pair of runs read at the grown swing. To keep CI in its
       CPU budget the survey first screens every point with short runs scaled by the grown-to-short
       ratio of the lock point's own pair, then takes grown pairs for every point that sets the
       worst-in-window bandwidth or the least margin, and repeats until both are grown (until
       commit ea763ae also the narrowest and widest). A screened point within the screen's error
       of the worst stays screened (``survey-screen-margin``). The M10 row above is corrected to
       this.
     - ``model`` bench prints each lock point as grown or screened and ``lock_points_grown``.
       ``tests/test_model_bench.py`` checks that only the picked points grow, the screen's known
       answer and its refusal of garbled runs.
   * - N3
     - ``locked`` stayed high through standby and the wake, so STATUS reported lock while the
       oscillator was off.
     - high
     - ``locked`` falls at standby entry without ``lock_lost`` or a recalibration, and rises on the
       first good window after the wake's blanking.
     - ``logic`` bench standby cases in every sequencer state, and the fault
       ``logic_lock_kept_in_standby``, which must fail the logic bench (4 failures on the patched
       copy, ``signoff sim signoff/hilpll.toml logic`` on 3449ef8).
   * - N4
     - The core's rail and gate pushes (-300 and -580 MHz/V at ss_hot) were set by the devices'
       sizes, so no reference filter alone could meet the rail's phase-noise line.
     - high
     - MP 180 um at L 0.35 um and MN 80 um at L 0.15 um, with the fixed MIM re-centring the bands
       (four sizings in the design notes, VCO).
     - ``vco`` bench at ss_hot: rail -45.7 MHz/V against 75, met, and MN's gate -178.2 MHz/V
       against 175 with the seven-slice varactor (run CI13, ``vco-pushes``); the same core with
       the four-slice varactor gave -34.7 and -170.0 (design notes, VCO). Start-up at trim codes 0 to 15 and the range
       rows hold at every corner. The ``pn`` bench prints each source against its budget
       (``pn-budgets``), and the phase-noise row is met at -105.0 dBc/Hz.
   * - N5
     - KVCO spread 2.3 times across the corners, while the bandwidth window's ends are 2.2 apart and
       Icp times R1 is fixed.
     - high
     - A seven-slice varactor, one lvt slice on a well at vss and hvt slices on wells at 3/8 of
       the rail and at the rail, holds KVCO at 61.1 to 83.9 MHz/V over every lock point at every
       corner (design notes, VCO). Setting Icp from a measured KVCO was not needed.
     - ``model`` bench at every corner from grown slopes: bandwidth 1.39 to 1.90 MHz, met. The
       lowest lock points at ss_hot and ff_cold lie 2 and 4 % under 75 MHz/V less 15 %
       (``vco-targets``).
   * - N6
     - The REF divide-by-2 stage and ``ref_retime`` kept toggling at 125 MHz in standby,
       uncounted, beside 24.6 uW of logic cells already over the logic's 20 uW.
     - medium
     - Every stage of ``ref_retime`` rests static while ``div_en`` is low. The REF divide-by-2
       stage clocks the register write path and keeps running, and the logic bench counts it.
     - ``logic`` bench prints ``standby_refdiv_uw``, ``standby_retime_uw`` and
       ``standby_clocked_uw`` (14.96, 0.01 and 39.61 uW at tt, on a1b5480), still over the
       standby budget (``hilpll:spec:standby_power``). Retime block bench before and after in the
       design notes.
   * - E1
     - A count window frozen by standby kept its result and could deliver the count from before
       standby on the wake edge, which set ``locked`` inside the blanking.
     - high
     - The window drops its result while frozen, and the sequencer ignores a window that ends in
       the blanking.
     - ``tests/logic/test_wake.py`` sweeps standby entry over every phase of a count window in
       LOCKED and ACQUIRE (4 sweeps, 0 failures; all 4 fail on the earlier logic).
   * - E2
     - The wake came from a second synchroniser, so the sequencer could see the wake and the end of
       the freeze in different cycles.
     - high
     - The wake is the fall of the one synchronised hold.
     - ``tests/logic/test_wake.py`` with the hold synchroniser on time, a cycle late and a cycle
       early.
   * - E3
     - Gating the retimer with ``div_en`` could move the release edges that the divider's
       first period depends on.
     - medium
     - The added devices sit at the supply ends or on nodes that no release edge passes through.
     - Retime block bench at tt, ss_hot and ff_cold before and after: ``ref_out_delay`` within
       0.06 ps and ``release_skew`` within 0.52 ps (design notes, Dividers and buffers).

The review also found that ``clock_gate.sv`` synthesises to a latch and an AND gate rather than the
kit's ``dlclkp`` cell. It waits for the logic's flow (``review-clock-gate-cell``).

Review of the standby rail, the filtered trim, the servoed pump and the wake bench
----------------------------------------------------------------------------------

This review, made apart from the design work, covers four changes made from main at 1c1a8c5. They
are the LDO's rail held through standby with its reference filter and power-up row (branch ``rail``
at 395cf51), vtrim through a held filter with the RC wake pulses (``gate`` at a903a9e), the main
sink servoed on the dump node (``pump`` at 8826113) and the wake bench with its two rows and the
53-cycle wake (``wake`` at 8ce6997). Short ngspice runs with the project's model headers and
start-up settings stand behind the figures below. The trim's runs were made on 28662b9 and those of
W4 and W5 again on 700e91c, with the same pulse widths. The ``vco_trim`` cell of ``gate`` was run
alone at tt, ss_hot, ff_cold and the four crossings, woken after 3 us, 1 us and 0.3 us of standby,
woken after 50 ns to 3 us of standby at ss_hot and tt with a resistor and capacitor for MN's gate,
and held for 1 ms at ff_hot_low, ss_hot and tt. The bias generator and the LDO of ``rail`` were
taken to standby operating points at five corners and crossings, with loads of 1 and 2 uA on the
rail and twelve mismatch seeds at tt, and the LDO block bench of ``rail`` ran at tt, ss_hot and
ff_hot_low. The pump cells of ``pump`` and of main were driven at tt by ideal up and down pulses at
125 MHz with 150 ps of overlap and 1 ns or 100 ps of single-sided width into a fixed 0.9 V output,
and swept in standby over VCTRL from 0.3 to 1.5 V at ff_hot_low and ss_hot. The wake bench, the
model bench, the signoff benches, the logic bench and the merged tree were not run, and mismatch was
run only in the LDO's operating points.

.. list-table::
   :header-rows: 1
   :widths: 4 36 6 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Merged, the LDO of ``rail`` fails the rail row of ``wake``. Woken after 80 us of standby into
       1.9 mA, its block bench leaves the rail 21.8, 17.3 and 17.9 mV low at 0.2 us and 5.2, 6.2 and
       4.1 mV low at 1 us (tt, ss_hot, ff_hot_low), while the row allows 2 mV from the pump's enable
       at 304 ns to 3 us. The model bench's relock on ``rail`` at ss_hot reads +9.12 mV at 0.2 us
       and +2.42 mV at 1 us (``ldo-standby``).
     - high
     - The LDO brings the rail within the row's limit by the pump's enable, or the limit is set from
       the rail push and the relock budget. At -45.7 MHz/V, 20 mV is 0.9 MHz, 0.023 % of 4 GHz.
     - The rail row on the merged tree at every corner and at ff_hot_low, and the LDO block bench
       read at 0.304 us after the wake.
   * - W2
     - The amplifiers' inputs move the LDO's reference filter 1.7 to 2.8 mV at tt and 2.35 to
       3.25 mV at ff_hot_low at standby entry and at the wake. That lies inside the buffers' 4 mV
       window, so only the 500 kOhm resistor returns it, over 5 us. The rail still carries 1.3 to
       1.6 mV of it at 3 us, within 0.4 mV of the rail row's 2 mV with nominal devices, and one seed
       in twenty already leaves the window partly open (design notes, Bias and LDO).
     - medium
     - Keep the amplifiers' input charge off the filter at entry and at the wake, for example by
       opening the filter from its resistor through the transition.
     - The filter's move at entry and wake as a row of the LDO block bench, with mismatch seeds,
       against a limit taken from the rail row.
   * - W3
     - The standby regulator holds the rail through about 60 kOhm. In standby the rail sits 6.2 mV
       under VREF at tt and 10.1 mV at ss_cold, moves 62 mV for 1 uA drawn and 60 mV for 1 uA fed in
       at tt, and is lost when 2 uA is drawn at ss_cold. Twelve mismatch seeds at tt put it 1.6 to
       22.0 mV under VREF. On main the VCO's well-tap divider draws about 7 uA from the rail in
       standby and only ``gate`` switches it off, so ``rail`` merged alone has no standby rail. The
       LDO block bench gives the rail no standby load but leakage of its own.
     - high
     - Merge the tap divider's switch with ``rail`` or before it, and take the VCO's and trim's
       standby current on the rail into the standby regulator's sizing.
     - A standby run of bias_gen, the LDO, the trim and the VCO at ff_hot_low and ss_cold with
       mismatch seeds, judging the standby rail against its awake level.
   * - W4
     - The trim's precharge pulse follows the passives' corner and not the tank's start. After a
       long standby it lasts 356 ns at tt, 422 at ss_hot, 284 at ff_cold, 249 at ss_passives_low,
       253 at ff_hot_low, 481 at ss_cold and 485 at ff_passives_high, and the bypass 43 to 85 ns. At
       ss_passives_low it ends before an ss tank has grown (within 0.1 % only at 260 ns at ss_hot in
       the standby controller's comment, started in up to 306 ns at trim code 0 in ``vco-wake``), so
       the growth draws on the filter, which the pulse exists to prevent. At ss_cold and
       ff_passives_high it lasts past the dividers' release at 432 ns.
     - high
     - End the precharge from the wake count of the logic, or from the tank's amplitude, rather than
       from an RC.
     - Wake bench at ss_passives_low and ss_cold, at trim codes 0 and 15, with vtrim read through
       3 us.
   * - W5
     - The RC one-shots must recharge through standby, and the logic leaves ASLEEP on the first
       cycle that sees the request low. After 1 us of standby the precharge lasts 224 to 373 ns
       (310 ns at ss_hot). After 0.3 us it is gone at ss_hot and lasts 15 to 81 ns elsewhere.
       Without it, MN's gate, pulled to 0 V in standby, shares the 20 pF filter at about 0.82 V with
       1.6 pF of Cc. With 8 kOhm and 1.6 pF standing for the gate, 50 ns or 0.3 us of standby leaves
       it 52.8 to 53.4 mV low at the pump's enable and 32.0 to 32.4 mV low at 3 us at ss_hot (59.4
       to 59.8 and 30.6 to 30.9 mV at tt), against 0.5 mV after 1 us of standby. At -178 MHz/V of
       gate push (ss_hot) that is about 9.5 MHz, 0.24 % at the pump's enable against the row's
       0.1 %. The wake bench runs only 1 us and 1 ms of standby.
     - high
     - Recharge the one-shots' capacitors through a switch at standby entry, or hold ASLEEP in the
       standby controller until the one-shots have recovered.
     - Wake bench after standby of a few reference cycles, 0.3 us and 1 us at ss_hot and tt, and a
       logic case for the shortest standby.
   * - W6
     - The LDO's integrator preset assumes the core's whole current at the wake, and both the LDO
       block bench and the wake bench's rail deck give it exactly that, a resistor switched on with
       the enable. The core draws its current only as MN's gate charges (the bypass lasts 43 to
       85 ns) and changes it as the swing grows, and a wake at no load overshot 104 to 205 mV
       (design notes, Bias and LDO). The rail row is therefore judged on a load that the core does
       not present. The LDO of ``rail`` reads its rail 17 to 22 mV low at 0.2 us in its block bench
       and 9.12 mV high in the relock run at ss_hot, so the load's model sets even the sign of the
       error.
     - medium
     - Judge the rail row on the deck that wakes the real VCO, which already records vdd_vco up to
       the pump's enable, and extend that deck to 3 us or to the release.
     - Wake bench tank deck with vdd_vco read from the enable to the pump's enable, at every corner,
       against the resistor deck.
   * - W7
     - The wake rows run at 105 C only, which in CI is ss_hot alone, where held nodes leak least of
       the hot corners. Held for 1 ms, the trim's 20 pF filter falls 32.3 mV at ff_hot_low, 6.8 mV
       at ss_hot and 0.65 mV at tt, and the precharge restores it only where it lasts (W4, W5). The
       servoed pump leaks up to 0.087 nA into VCTRL over 0.3 to 1.4 V at ff_hot_low against 0.028 nA
       at ss_hot, and 1.12 nA against 0.144 nA at 1.5 V. At ss_hot the wake bench already reads
       VCTRL 3.98 mV low after 1 ms against 0.43 to 0.48 mV from the leakage sweep, a cause not yet
       separated (design notes, Wake figures on main's circuits).
     - medium
     - Run the wake rows at ff_hot_low as well, or take the droop figures from that crossing.
     - Wake bench at ff_hot_low after 1 ms, with the frequency error at the pump's enable and
       VCTRL's move to the release.
   * - W8
     - During a single-sided down interval the dump node takes the up current alone, and the 4.5 pF
       Miller capacitor carries its rise onto the sink's gate. At tt a 1 ns down-only interval
       delivers 237.6 to 245.5 fC a cycle against 196.9 to 197.4 fC on main's pump, and a 1 ns
       up-only interval 197.3 to 199.3 fC. At 100 ps the down side gives 19.0 to 19.4 fC and the up
       side 20.0 to 20.1 fC, against 19.7 to 19.9 and 19.9 to 20.1 fC on main's pump. With both
       pulses only in the overlap the pump leaves 0.59 fC a cycle (about 3 ps) against 0.01 fC on
       main. The pump's gain thus depends on the sign and width of the error, which the model's
       linear pump does not carry into the relock and cold start.
     - medium
     - Sink the up current on the dump side through a down-only interval, or take the Miller
       capacitor to a node that the dump node's slew does not reach.
     - Pump transient with single-sided widths of 0.05 to 2 ns at every corner, charge a cycle
       against Icp times the width, and those currents in the model's pump.
   * - W9
     - The pump bench's down current is now the idle sink's drain current, which the servo makes
       equal to the same pump's up current, so ``mismatch_pct`` is near zero by construction and
       cannot show a sink's mismatch. The servo's phase margin and step are printed only by the
       block bench, at tt and three VCTRL levels without mismatch, and no row judges them. The
       servo's input pairs are not constant-Gm, so its crossing moves from 1.8 to 4.0 MHz over the
       range at tt alone.
     - medium
     - Take the pump's mismatch from charge a cycle, as in W8, and put the servo's margin and step
       in the pump bench with rows.
     - Pump bench rows for the servo's phase margin and settling at every corner and crossing and
       over the mismatch seeds.
   * - W10
     - The frequency row is judged at the reset trim code alone. On the VCO block bench trim code 0
       started in up to 306 ns at the crossings and not within 400 ns at ss_hot on main, and with
       the wake pulses of ``gate`` it starts in 298.9 ns at ss_hot (``vco-wake``), about the pump's
       enable at 304 ns.
     - medium
     - Take the wake count from the slowest trim code, or judge the row over codes 0, 8 and 15.
     - Wake bench at trim codes 0 and 15 at ss_hot and ss_passives_low.
   * - W11
     - The 53-cycle wake releases the dividers 432 ns after the VCO's enable, 224 ns later than the
       25-cycle wake, while the architecture's wake budget still keeps 0.2 us for the VCO start. The
       relock has room (1.684 to 1.772 us at 105 C on ``wake``), but the budget table does not carry
       the longer wake, and the wake bench adds 10 to 12 CPU min a corner while ``ci-cpu-time`` is
       already over its aim.
     - low
     - The architecture's time budget takes the longer wake, or the wake count shrinks once W4 and
       W10 set the start.
     - Model bench relock row on the merged tree at every corner, counted from the wake request.
   * - W12
     - The wake bench's standby run starts from an awake operating point where the tank does not
       oscillate, with the PFD held in reset. The kicks of standby entry, from the tank's swing
       collapsing on the varactors and Cc and from a pump pulse cut by the pump's enable, are not in
       the filter's move that the model takes (``review-arm-wake-vctrl``).
     - medium
     - Enter standby from the oscillating, locked state with the PFD running.
     - Wake bench standby entry from the lock point, VCTRL and vtrim read 1 us after entry.
   * - W13
     - The power-up row takes the bias wait to start when the supply reaches its level. The logic's
       reset release is not tied to the ramp's end in the specification, so on the 1 ms ramp the
       wait can end before the instant the row judges.
     - low
     - Start the wait at the earliest release that the specification allows, or state the release in
       the architecture.
     - Powerup bench with the wait taken from the reset release on the 1 ms ramp.
   * - W14
     - The LDO draws 4.29 uA in standby at tt (7.7 uW), within the standby table's 10 uW for the LDO
       and the VCO core, but its standby tails take their gates from VREF. Over twelve seeds at tt
       it drew 2.1 to 5.9 uA, up to 10.6 uW, following VREF's spread.
     - low
     - Bias the standby tails from a current rather than from VREF's voltage.
     - Standby power bench with mismatch seeds, the LDO's line against the table.

Three points were read and found sound. The pump's holder takes its tails from icp_ref, which
bias_gen stops in standby, so it does not hold the dump node in standby. In standby operating points
the dump node sat up to 0.98 V from VCTRL, yet the servoed pump leaked no more than 0.087 nA over
0.3 to 1.4 V at ff_hot_low, under the droop budget of 0.18 nA, and less than main's pump. The
standby regulator's loop has one high-impedance node, the rail with its decoupling, and its mirror's
pole lies far above its crossing, so it was read as stable without a run. The standby controller's
wider timer holds both counts, and the wake bench reads the pump's enable and the release from the
same parameters that the logic uses.

Of the four changes, the LDO's standby rail and reference filter, the wake bench with its two rows
and the 53-cycle wake were merged, with the well-tap divider's switch taken alone from ``gate``. The
filtered trim and the servoed pump were not merged (design notes, VCO and PFD and charge pump), so
the cases on them stand as findings on those branches. The table below gives each case's state on
the merged tree.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - No.
     - State on the merged tree
   * - W1
     - Open. The wake bench judges the rail row at every corner and it fails
       (``hilpll:spec:wake_rail_error``).
   * - W2
     - Open, in ``ldo-standby``. The filter's kick at entry and wake is printed by the LDO block bench
       and is not a row.
   * - W3
     - The tap divider is switched off in standby. The regulator's 60 kOhm output and its mismatch
       seeds are open in ``ldo-standby``.
   * - W4, W5, W10
     - Not merged (filtered trim). Trim code 0 still starts late at ss_hot on the merged tree
       (``vco-wake``).
   * - W6
     - Open. The rail row is still judged on the resistor deck, whose load is now sized at each
       corner from two trial lengths (``review-wake-landing``).
   * - W7, W12
     - Open (``review-wake-landing``).
   * - W8, W9
     - Not merged (servoed pump).
   * - W11
     - Open. The 53-cycle wake stands in ``doc/logic.md``, and the wake bench's CPU time is in
       ``ci-cpu-time``.
   * - W13, W14
     - Open (``review-wake-landing``).

Review of the core, standby rail and wake landing
-------------------------------------------------

The landing that resized the core, held the rail through standby and added the wake bench was read
by one reader with no part in it, with short runs of the project's decks and model, a probe of the
VCO block bench at ss_hot and a clean CI run. The cases P1 to P6 are that reading's, each with what
covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 36 6 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The relock row left the pending list without its largest term. The first feedback edge
       trailed REF by 1.12, 1.60 and 1.02 ns at tt, ss_hot and ff_cold, while the relock started
       from an error of 18 to 22 ps.
     - high
     - ``ref_match`` delays REF to the PFD by the chain's release-to-edge latency (case D1), and
       the model's relock starts from the retime bench's late and early bounds at its corner and
       takes the later relock. ``hilpll:spec:relock`` went back to the pending list and stays there
       for the terms the bench still prints as not applied.
     - Retime block bench at tt, ss_hot and ff_cold (run I1 on 8b540b1: latest +220, +85 and
       +278 ps, earliest -217, -351 and -96 ps over eight reference phases). The ``model`` bench's
       run at 105 C prints ``relock_first_edge_error_ps`` beside ``relock_us`` at every corner
       (run CI21 on 13ca423: 2.420, 2.668 and 1.828 us from early bounds of -382.5, -415.1 and
       -196.0 ps).
   * - P2
     - The trim DAC's replica (W 10 um, L 0.3 um) no longer matched MN (L 0.15 um), so MN's
       current at a code followed the corner, from 7.7 to 14 times the replica's.
     - medium
     - The replica is four of MN's own 5 um fingers at L 0.15 um, fed by cascoded copies of the
       filtered vref's current through a kit resistor (design notes, VCO), and code 8 gives
       1.804 mA in the core at tt against 1.788 mA on the old DAC. MN's current at the DC point
       runs 2.14 to 3.41 times the replica's over codes 0 to 15 at the corners and crossings
       against a geometric 4 (run T15), because MN's drain sits at the tank's level and the
       replica's at vtrim.
     - ``vco`` bench core current at codes 0, 8 and 15 (runs T16: 1.739, 1.804 and 1.855 mA at tt,
       1.674, 1.745 and 1.800 at ss_hot, 1.732, 1.788 and 1.834 at ff_cold) and the row
       ``vco_core_current_code15`` of 2.5 mA; codes 8 and 15 give 1.314 and 1.349 mA at ss_cold
       and 2.115 and 2.198 mA at ff_hot_low (runs T20).
   * - P3
     - Trim code 0 started late (294 ns to 0.2 V of swing at ss_hot, no start within 400 ns in one
       run), and the wake rows were judged at code 8 alone.
     - medium
     - The DAC fed from the filtered vref starts every code within the row from standby without an
       Rbias bypass. Code 0 now carries 0.78 of code 8's current rather than 0.64, and while the
       DAC's own loop settles (within 1 % 33 to 72 ns after the enable at the corners and
       crossings, run T21) vtrim stands 23 to 61 mV above its level, which lifts MN's gate sooner.
       The wake bench's relock takes the latest start over codes 0, 8 and 15.
     - ``vco_start_slowest`` (runs T16: 129.0, 186.2 and 92.7 ns at tt, ss_hot and ff_cold against
       250 ns; runs T20: 183.6 ns at ss_cold and 72.2 ns at ff_hot_low) and the wake bench at
       105 C (runs T18: code 0 starts 106.1, 169.3 and 65.9 ns after the wake, before the pump's
       enable at 304 ns). The wake's frequency row is still judged at code 8 (``vco-wake``).
   * - P4
     - The supply-jitter row missed by 40 times. The DAC ran from the raw supply, the feedback chain
       moved 0.48 to 1.15 ps/mV at the PFD, and ``supply_gain`` counted the wells twice.
     - medium
     - The matched path on the same supply takes the chain's push out at the PFD, and
       ``supply_gain`` adds the wells' move only beyond the share of the rail that the rail push
       already holds. The trim DAC now takes its current from the filtered vref, so vtrim follows
       the supply at -51.5 to -64.4 dB at 1 MHz at the corners and -45.6 dB at ff_hot_low (design
       notes, VCO).
     - ``model`` bench prints the VCO's part and the feedback edge's part, with the feedback edge's
       push, the reference path's push and their difference (run CI21: +0.057, -0.009 and
       +0.030 ps/mV at the PFD, supply jitter 6.35, 5.40 and 7.20 ps; runs T18 on the new DAC:
       0.735, 0.286 and 0.958 ps, of which the VCO's 0.313, 0.221 and 0.705, ``stretch-rows``).
       ``tests/test_jitter.py`` holds known answers for each path counted once.
   * - P5
     - The README called every figure a schematic one, and the static phase error was swept over
       0.5 to 1.3 V while the monitor lets the loop lock from 0.4 to 1.4 V.
     - low
     - The README's table names each figure's source and run, and its plots are made again from the
       landed design. The pump bench runs 0.4, 0.8, 0.9, 1.1 and 1.4 V and the lock point, and its
       20 seeds 0.4, 0.5, 0.8, 1.1 and 1.4 V.
     - ``pump`` bench prints ``static_phase_error`` at 0.4 and 1.4 V (run CI21: +22.8 and +8.9 ps at tt,
       +29.6 and +9.8 ps at ss_hot, +17.7 and +7.9 ps at ff_cold; seeds -27.09 to +34.40 ps).
   * - P6
     - The settling run rested at -30.4 ps at tt while the pump bench put the offset at its lock
       point at -15.7 ps.
     - medium
     - Cause: the last divider stage drove the PFD's feedback input with a 120 ps edge against the
       reference's 53 ps, so the loop rested about 15 ps early. ``tspc_div2_pfd`` drives it as
       ``ref_retime`` did, and the matched path's last stage drives the reference input alike.
       The pump bench measures its offsets at the PFD's inputs and at the lock point itself.
     - ``loop`` bench prints ``settle_resting_error_ps`` beside ``settle_pump_error_ps`` at every
       corner (run CI21: -15.8 against -13.2 ps at tt, +32.9 against +29.5 ps at ss_hot, -22.0 against -19.3 ps at ff_cold).
       With the settling run's divider moved to the circuit's release and its reference through the
       matched path's last stage: -15.0 against -13.2 ps at tt (run LB6), +34.3 against +29.5 ps at
       ss_hot (LB9) and -21.0 against -19.3 ps at ff_cold (LB8). A line through the whole transistor
       run's charge a cycle over its errors of about 250 ps each way crosses zero at -14.5 ps at tt
       and +28.5 ps at ss_hot, within 1.3 ps of the pump bench's offsets, and at +8.3 ps at
       ff_cold, where that run's VCTRL moved from 0.78 to 0.89 V (design notes, Loop).

Review of the matched reference path, the PFD stage and the rail-fed trim DAC
-----------------------------------------------------------------------------

``ref_match``, ``tspc_div2_pfd`` and the trim DAC on the rail change blocks' functions and ports, so
a tree that merged all three (f651091) was read by one reader with no part in them, with short runs of the
project's decks: the retime block bench at five corners and crossings and over eight mismatch
seeds at ss_hot, the model bench's run at 105 C at every corner, the edges at the PFD's inputs, the
VCO bench's start-up at other bands and the reference path's supply push with REF_CLK held. The
relock and wake rows at the crossings, the loop bench, the pump bench's seeds at ss_hot and the pn
bench at tt and ff_cold were not run by the reader.

.. list-table::
   :header-rows: 1
   :widths: 4 36 6 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - ``wake_freq_error`` misses at tt and 105 C: +0.1130 % at the pump's enable against 0.1 %
       (0.0618 % on the old DAC). The rail is 34.7 mV low at 0.2 us, vtrim follows it at
       0.427 V/V, and the rail push at tt is -187 MHz/V against -93.
     - high
     - The rail-fed DAC was taken out again. Its successor takes its current from vref through a
       4 kHz filter tied to the rail while the VCO is off (case S1), so MN's gate follows the rail at -0.001 to
       0.013 V/V (runs T16) and the LDO's wake undershoot no longer reaches vtrim.
     - ``model`` bench at 105 C (runs T18: ``wake_freq_error`` 0.051, 0.028 and 0.048 % at tt,
       ss_hot and ff_cold, vtrim 0.13 mV off its lock level 0.2 us after a wake at tt) and the
       ``loop`` bench at ss_hot (run T22: the whole IP 0.0208 % below 4.0 GHz at the preset). The
       loop bench was not run at tt and ff_cold on this DAC.
   * - Q2
     - The relock misses at ss_hot on the merged tree, 3.340 us from the early bound of -415.1 ps
       and 3.236 to 3.276 us from the late one, so the first edge adds about 50 ns and the rail-fed
       DAC the rest.
     - high
     - As Q1.
     - ``model`` bench relock row at 105 C (runs T18: 2.388, 2.764 and 1.836 us at tt, ss_hot and
       ff_cold).
   * - Q3
     - The first edge's early bound at the crossing ss_cold is -561.0 ps, because the RC's fall
       follows the R times C corner by 28 % and its receiver switches late at ss and -40 C.
     - medium
     - Repaired. The RC is read by a low-threshold inverter, which switches at 44 to 48 % of the
       supply at every corner and crossing, where the plain one switched at 34 % at ss_cold and
       42 % at tt. A fifth replica stage makes about 150 ps of the fixed time and a shorter RC
       (6.75 um) the rest, so the passives' spread and the transistors' part at the crossings. No
       passives cancel, because a kit corner moves every resistor and capacitor the same way.
     - Retime block bench at the three corners and four crossings (runs RM1 and RM6 in the design
       notes): every bound within 0.42 ns, ff_cold's late bound +416.6 ps and ss_hot's early bound
       -411.1 ps setting it, ss_cold's early bound -400.7 ps where it was -561.0 ps. The
       ``model`` bench's run at 105 C at ss_hot relocks in 2.668 us from -411.1 ps (run RM9, tt
       and ff_cold not run again). Mismatch seeds 1 to 4 at ss_hot give -409.5 to -452.3 ps
       (RM10).
   * - Q4
     - ``vco_start_slowest`` is judged at band 16 only. At ss_hot and code 0, band 8 starts in
       231.3 ns and band 12 in 250.85 ns, and ff_cold's band 30 in 106.2 ns. The wake bench's deck
       starts ss_hot's band 8 59 ns sooner than the start deck.
     - low
     - The start row runs code 0 at the lowest and highest band that the band search can end on at
       the corner, read from the short tuning table at VCTRL 0.9 V, and codes 8 and 15 at the
       slower of the two. One start deck takes its operating point with the standby control high
       and the enable low and steps both on one edge, and the wake bench's start runs take it too.
     - ``vco`` bench start rows (runs T16: bands 10 to 19 at tt, 4 to 12 at ss_hot and 18 to 29 at
       ff_cold, the higher band the slower at each).
   * - Q5
     - The reference path's supply push moves by 0.034 ps/mV at tt with REF_CLK's swing held
       rather than following the supply, more than the 0.03 ps/mV budget.
     - low
     - The specification gives REF_CLK's frequency alone. Both usual sources are taken, a CMOS
       clock buffer on the IP's 1.8 V supply (swing follows it) and a crystal oscillator's buffer
       on its own supply (swing held), and the ``model`` bench's supply figures run the reference
       path both ways and take the worse push at the PFD (Logic, section REF_CLK).
     - ``model`` bench prints ``supply_divider_follows_ps_per_mv`` and
       ``supply_divider_held_ps_per_mv`` (run RM7 on 4e592c6: the following swing is the worse
       case at every corner, +0.0665, +0.0303 and +0.0539 ps/mV at tt, ss_hot and ff_cold, over
       the 0.03 ps/mV budget at tt and ff_cold, in ``stretch-rows``). ``tests/test_jitter.py``
       holds the pick of the worse case in both orders.

The loop bench on the same tree with the PFD stage's drive matched in ``ref_match`` (run I3 on
7a278e0) met every lock row at ss_hot but read the whole IP's start offset at 0.0789 % against its
0.05 %, a third fault of the rail-fed DAC. The DAC was therefore taken out before the landing, and
the cases Q1, Q2 and Q4 stand as findings on it. The DAC that followed it takes its current from
the filtered vref and answers Q1, Q2 and Q4 (design notes, VCO, runs T16 to T18).

The reader found the two PFD inputs' edges alike (61 and 60 ps at tt, 82 and 82 ps at ss_hot), the
PFD released 4.82 to 5.54 ns before the edge it must catch, the phase sweep's bounds valid, the
matched path's early bound at ss_hot within -389.6 to -439.7 ps over eight seeds, ``ref_match``
static in standby at 53 to 56 uA when running, the trim DAC static in standby, the code-15 core
current under 2.5 mA and MN's gate counted once in the supply gain and the wake's pushes.

Review of the trim DAC, the matched path's fixed time and the loop bench's sign and release
-------------------------------------------------------------------------------------------

Two trees were read by one reader with no part in them. The first, 69bbc52, merged the matched
path's new fixed time, REF_CLK's two sources, the loop bench's sign and release with the settling
run's cut, and the pump bench's three settling cycles. The second is the trim DAC fed from the
filtered vref on its own branch at 4435302, whose cell did not change before the merge (705f264).
The reader read the changes and the design notes' runs LB1 to LB9, RM1 to RM10, C1 to C5 and T11
to T23, and made six short runs on 2026-12-25 with the project's ngspice start-up settings. V1 to
V3 are the power-up bench by ``signoff sim`` at ss_hot, tt and ff_cold on the DAC's branch, and V4
is the same bench at ss_hot on 69bbc52. V5 is a set of DC operating points of ``vco_trim`` alone
at the three corners and at ss_cold and ff_hot_low, at codes 0, 8 and 15, with vref at 1.0 V
through 1 kOhm, and at tt with vref at 0.73 to 0.94 V. V6 is a set of 1 us transients at ss_hot on
69bbc52: one deck holds the release retimer, ``ref_match`` and the PFD, and the other the settling
run's cut (bench driver, the path's last stage and counter load, PFD), each at a largest step of
200 ps and of 5 ps, with the PFD's feedback input on the reference's period or sliding 4 ps a
cycle. The loop, model, pn and VCO benches and the tests were not run by the reader, and V5 was
the only run at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 36 6 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The DAC's filter short put its 20 pF on the bandgap's unbuffered VREF whenever the VCO's
       enable is low, in reset and power-up as well as in standby (case M14 again). VREF came
       within 1 % of its level only 32.5, 35.3 and 30.6 us into the 10 us ramp at tt, ss_hot and
       ff_cold (V1 to V3), against 12.52 us on 69bbc52 (V4), and the power-up bench gave no value
       for its three rows at any corner.
     - high
     - Repaired (f9d1e93): ``vco_trim`` takes the rail, the LDO's buffered copy of vref, as a new
       port, and the gate ties the filter to the rail while the enable is low. A wake starts the
       filter within the rail's error of vref.
     - ``powerup`` bench at every corner (run TR3 on the repair: VREF within 1 % at 12.48, 13.44
       and 12.96 us, the rows met at 0.66 %, 1.13 % and 0.90 % at worst). The planted LDO fault
       on the repaired tree (run TR4).
   * - S2
     - The settling run's largest step of 200 ps was checked against 100 ps before the matched
       path entered it, and the path cannot be resolved at that step: at 5 ps its delay at ss_hot
       is 1.7282 ns with 0.03 ps peak to peak, at 200 ps 1.606 ns with 172.5 ps peak to peak and
       144 ps from one cycle to the next while the PFD's other input slides through it (V6). The
       single-cycle jumps behind LB4's wander of 6.64 ps and CI21's 2.2 to 3.3 ps were numerical.
       The cut is better but not exact at 200 ps, 3.56 ps peak to peak in isolation.
     - medium
     - Open in part. Runs GL1 to GL5 on LB4's deck confirm the jumps as the solver's: at 5 ps and
       at 50 ps with reltol 1e-4 none passes 0.15 ps, and neither the supply nor VREF moves on the
       jump cycles. Left: check the settling run's step again on the new deck, 200 ps against 100
       and 50 ps over the whole closed run at each corner, and give the result beside
       ``SETTLE_STEP``.
     - ``loop`` bench's closed settling deck at ss_hot at 200, 100 and 50 ps with the wander and
       the largest single-cycle jump printed (``review-trim-landing``).
   * - S3
     - The DAC adds 2.0 to 2.4 CPU min a corner to the VCO bench (T16, mostly its four start runs
       from standby), and the 2-core replay already put CI at about 119 min against 120.
     - medium
     - The clean-clone CI run of the merged tree gives the figure (``ci-cpu-time``).
     - CI run on the merged tree.
   * - S4
     - The DAC's supply jitter of 0.735, 0.286 and 0.958 ps (T18) came from the old matched path.
       With the new path's pushes at the PFD (RM7) the merged tree gives about 0.80, 0.44 and
       1.14 ps by scaling, so ss_hot misses 0.3 ps too. The fifth replica stage over-corrects at
       tt and ff_cold.
     - low
     - State the merged figures in ``stretch-rows``; size the fifth stage so that the worse of
       REF_CLK's two cases sits near zero at the PFD at every corner.
     - ``model`` bench supply figures on the merged tree (CI run).
   * - S5
     - The DAC alone cannot bring MN's gate within its budget (-110.5 against -112 dBc/Hz at
       ss_hot, T17). Rbias (-114.8) and the four-finger replica (-112.9) already sum to -110.7;
       with Rbias at 8 kOhm the replica must reach about -116.2, about nine fingers.
     - low
     - Open. Nine fingers (about 0.7 mA more from the 1.8 V supply at tt), or eight with Rbias
       nearer its floor, then the pushes and start-up again (``pn-budgets``).
     - ``pn`` bench at ss_hot with each gate source named.
   * - S6
     - The cascodes are short of headroom at the hot corners: at code 15 the force device's
       cascode has 0.173, 0.130 and 0.101 V against a saturation voltage of 0.262, 0.324 and
       0.459 V at tt, ss_hot and ff_hot_low, and the copies' cascodes 0.211 and 0.185 V against
       0.278 and 0.362 V at ss_hot and ff_hot_low (V5). The force loop's amplifier runs
       unbalanced at ss_cold, so the forced node lies 3.6 % under the filter there and 2.4 % over
       it at ff_hot_low. vtrim's supply transfer at 1 MHz still reads 0.0013 to 0.0052 V/V (T16,
       T20).
     - low
     - Open. Raise the cascodes' gate by about 0.2 V or widen them, and print the cascodes'
       margin with the DAC's DC point (``review-trim-landing``).
     - DC points of the DAC at the three corners and two crossings.
   * - S7
     - The cut's source is timed by the whole transistor run's delay through the whole path, and
       the edge then passes a bench driver and the path's last stage again, so the settling run's
       PFD sees the reference 0.27 ns later than the circuit does at ss_hot (V6). A constant delay
       leaves the loop unchanged, but the PFD's release leads the edge it must catch by that much
       less.
     - low
     - Open. Move the source by the difference that the open run measures, as the divider is
       moved (``review-trim-landing``).
     - ``loop`` bench prints both delays and stops when they differ by more than a stated bound.
   * - S8
     - The description of ``transistor_correction_sign`` still spoke of every cycle with 3 ps or
       more of phase error.
     - low
     - Repaired: the row's description names the pump's offset and the 250 ps steps.
     - Reading of the configuration.
   * - S9
     - The DAC draws 0.51 to 0.99 mA from the 1.8 V supply over the codes and corners (V5), about
       1.3 mW at tt and code 8, against 0.12 to 0.24 mA for the DAC it replaces, and the power
       table has no line for it.
     - low
     - Open. Add the DAC to the power table beside the core when the power bench is built.
     - Power bench of the whole IP (``hilpll:spec:power``, not built).

   * - S10
     - ``make test`` failed on the repair: the VCO bench's test looked for the trim's old instance
       line.
     - high
     - Repaired: the test takes the new line and checks that the trim's rail port is the net that
       the LDO's output feeds through the sense source.
     - ``make test``.
   * - S11
     - While the tie is closed, the filter's 2 MOhm runs from VREF to a node held at the rail,
       which trails VREF through the ramp, and against the bandgap's output of about 0.22 MOhm it
       carries about a tenth of the rail's offset onto VREF. The rail's error at the end of the
       bias wait rose to 0.66, 0.90 and 0.68 % from 0.52, 0.70 and 0.44 % in CI21, so the row
       keeps 0.10 points at ss_hot. With the LDO's integrator inputs swapped VREF stood at
       1.0655 V after the kick (run TR4). No run separated this load from the rail's 20 pF.
     - medium
     - Open. A switch in series with the filter's first 1 MOhm, open while the tie is closed, so
       that VREF carries nothing of the DAC while the VCO is off (``review-trim-landing``).
     - ``powerup`` bench at the three corners and at ss_cold and ff_hot_low.
   * - S12
     - In standby the filter stands at the standby rail's level instead of VREF's, 21 to 33 mV
       under 1.0 V after 1 us at 105 C (runs W2), so a wake starts vtrim 2.6 to 4.1 mV low and the
       tank 0.74 to 0.79 MHz fast, about 0.02 % at the pump's enable, beside T18's 0.028 to
       0.051 % against the row's 0.1 %. The filter then returns with its 40 us time constant,
       about 20 kHz/us, which the loop follows with about 0.4 ps of static error. The model
       bench's run at 105 C was not run on the repair before the clean-clone CI run.
     - medium
     - Open. Close the tie only while the bias is awake too (``bias_lp`` as a port of the cell),
       so that in standby the filter rests at VREF on its own resistor (``review-trim-landing``).
     - ``model`` bench's run at 105 C at every corner (run CI23: ``wake_freq_error`` 0.072, 0.051
       and 0.065 % at tt, ss_hot and ff_cold, against 0.051, 0.028 and 0.048 % in T18, within the
       0.1 % row and near the estimate).
   * - S13
     - With the VCO off and the bias awake the filter follows the idle rail, which stands 7.3 %
       high at the ff_hot_low crossing (``crossing-ldo-idle-rail``), so a cold start there begins
       with vtrim about 9 mV high, roughly 2.5 MHz slow. At the signed-off corners the rail lies
       within 13 mV of VREF at the wait's end (TR3), under 0.4 MHz.
     - low
     - Open. Mend the idle rail and name this path in that row.
     - ``powerup`` bench at ff_hot_low.
   * - S14
     - The documents still described the tie to VREF, no design note gave S1's failure and
       repair, the runs of the repair took names of the earlier review's cases, and the switches
       kept the names of a short.
     - low
     - Repaired: the design notes give S1's cause and fix, the stale sentences are corrected, the
       runs are TR1 to TR4, and the switches are named for the tie.
     - Reading.

The clean-clone run CI23 on the repaired tree (2f56a3f) found a further case of the tie: the whole
transistor run's own operating point fails dynamic gmin stepping and starts with VREF disturbed,
so the whole IP read +0.158 % from 4.0 GHz at the preset at ss_hot. The deck with the trim DAC's
nodes held at the whole IP's operating point read -0.019 % (run VX-D); the bench took the hold after
CI23, and no loop bench or CI run has read it yet (``hilpll:spec:transistor_start_offset``). The same run stopped the loop bench at tt on a
singular matrix and failed one logic bench case on ss_hot's new tuning table; both are in the
pending list, with their causes not found.

The reader found the rest sound. Every judged cycle of the sign row lies 162 ps or more from the
pump's offset at the three corners (LB5, LB6, LB8), so a reversed pump or swapped PFD inputs turn
every cycle to -1, and a pump with one dead half reads 0. The moved divider releases within 2.1 ps
of the whole transistor run (LB5, LB6, LB8, LB9), and the pump bench's three settling cycles hold
every figure within 0.1 ps (C3). The DAC starts the tank from standby within 186.2 ns at the
corners and 183.6 ns at ss_cold against 250 ns (T16, T20) and draws 0.36 to 367 nA in standby
(T15). Through the rail, vtrim moves 0.0134 V/V, about 0.35 mV for ss_hot's 26.4 mV rail error
at a wake. The settling run's stand-in for the matched path was judged acceptable: the
specification lets the settling run use a behavioural oscillator and dividers fitted at the corner,
the path's first stages only copy the chain's latency, its delay comes from the design's own whole
transistor run at the same corner, and the whole transistor run, which judges the count and the
sign, keeps the whole path. A second reader with no part in the repair of S1 read its commit
and the runs TR1 to TR4 and ran the tests of the VCO and power-up benches (cases S10 to S14). With mismatch seeds the matched path's early bound at ss_hot reaches
-452.3 ps (RM10), inside the architecture's 0.5 ns; the logic document's 0.42 ns is without
mismatch.

The pump's gain at rest
-----------------------

The loop model took the pump's gain as its DC current. The case below came after the landing of
the trim DAC, and its benches are built; the circuit's repair is not merged.

.. list-table::
   :header-rows: 1
   :widths: 4 36 6 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - Near rest the PFD and pump gave 1.27 to 1.80 times the DC current per picosecond of
       offset, so the bandwidth read 3.2 MHz at ff_cold.
     - high
     - Open; attempts in the design notes.
     - ``pump_rest_gain_ratio`` rows, ``bandwidth``, ``model_agreement_small_step``.

Review of the make-before-break pump
------------------------------------

One attempt at Y1 (605657d, not merged) steered each current with a pair of one type driven
make-before-break, raised the dump amplifiers' output stage to L 2 um and put a two-inverter delay
in the PFD's reset path. One reader with no part in it ran the block benches, the pump bench's
offset function at the corners and crossings, the dump and replica loops' gain, the standby
leakage and the model bench's run at 105 C at ff_cold, against the parent. The cases stand for the
next attempt.

.. list-table::
   :header-rows: 1
   :widths: 4 36 6 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - With the pump tri-stated and its bias off, the PMOS-only dump switch let the up source's
       drain float to 1.57 to 1.71 V at ff, 1.89 V and 105 C, and the 60 um output switch leaked 7 to
       26 nA into VCTRL (parent 0.02 nA). The model bench's run at 105 C read a droop of 656 mV in
       1 ms and missed ``wake_freq_error`` at ff_cold with 0.840 %.
     - high
     - Not merged. Output switches at L 0.3 um leak under 0.01 nA there (probe G24) but need the
       charge balance found again.
     - The model bench's run at 105 C at every corner and at ff_hot_low; the pump block bench's
       ``standby_unbiased_leak_worst_na``.
   * - X2
     - At ss_cold the nominal static phase error reached -44.69 ps at 1.0 V (parent +4.57 ps): each
       single-type switch conducts only past its own threshold, and the two thresholds move apart
       at ss and -40 C.
     - high
     - Not merged. Switches that conduct for equal time at every corner and crossing.
     - The pump bench's offsets over 0.4 to 1.4 V at ss_cold and ff_hot_low.
   * - X3
     - The pairs did not overlap. The delayed copy came from the PFD's complement output, which
       drove less gate and led by 43 to 59 ps, so each hand-over held a gap of 11 to 25 ps, and
       the stated figures rested on it. With a true overlap the error at 0.9 V read -48.4, -61.8
       and -79.0 ps at tt, ss_hot and ss_cold.
     - medium
     - Not merged. A true overlap bridged out to dump and moved the error with the dump's offset
       (runs G22, G23).
     - A pump transient that prints each pair's overlap and gap from the switch currents.
   * - X4
     - The dump loop's phase margin fell to 21 to 55 degrees with the L 2 um stage, and a 10 uA step
       drawn from dump rang at about 50 MHz with 81 to 99 % overshoot.
     - medium
     - Not merged. 20 pF on dump gives 60 degrees or more at tt and ff_cold (G22).
     - Dump loop gain over 0.4 to 1.4 V at every corner and crossing.
   * - X5
     - At tt the nominal dip moved to 0.95 V (-15.28 ps), which the mismatch samples did not run;
       it was the worst level in 9 of 20 seeds.
     - low
     - Not merged. The samples' levels follow the sweep of the design they run.
     - The pump bench's 20 samples at tt.
   * - X6
     - Within 4 ps of rest the pump gave 0.80 times its DC current at ss_hot and 0.9 V.
     - low
     - The model bench takes the gain at rest at each lock point (merged).
     - ``bandwidth`` and ``phase_margin`` at ss_hot.

The reader found the rest sound: the stated nominal worst figures reproduced, the currents matched
within 0.12 % with headroom at ss_cold, the enable's charge was -0.66 to -3.0 fC, the replica
loop's margins were unchanged and the PFD held its outputs low in reset. Not run by the reader: the
pump bench's spur, the noise and jitter benches, the loop bench, the model bench at 27 C and mismatch
away from tt.
