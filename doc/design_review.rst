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
     - ``pump`` bench prints ``icp_r1_v``; the bandwidth and phase margin rows wait for the model
       (``hilpll:spec:bandwidth``, ``hilpll:spec:phase_margin``).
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
     - Logic bench and the model's cold start, both waiting (``hilpll:spec:logic_bench``,
       ``hilpll:spec:cold_start``).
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
