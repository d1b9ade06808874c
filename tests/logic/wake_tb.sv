// Standby entry sweep of the logic

`timescale 1ns / 1ps

module wake_tb;

    localparam int  BLANK_CYCLES = 188;
    localparam int  WINDOW_CYCLES = 264;
    localparam real CYCLE_NS = 16.0;
    localparam real STANDBY_NS = 1000.0;

    logic       ref_clk = 1'b0;
    logic       clk_logic = 1'b0;
    logic       fb_count = 1'b0;
    logic       fb_skip = 1'b0;
    logic       rst_n = 1'b0;
    logic       standby = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_wr = 1'b0;

    wire  [7:0] reg_rdata;
    wire        locked, lock_lost, cal_fail;
    wire  [4:0] band;
    wire  [3:0] trim;
    wire        vco_en, div_en, div_rst_n, cp_en, vctrl_preset, bias_lp;

    string      split;
    string      start_state;
    integer     windows_to_lock;
    integer     period;
    integer     entry;
    integer     failures = 0;
    integer     failed_entries = 0;
    integer     entry_failed;
    integer     freeze_delay;
    integer     expected_delay;
    logic       watching = 1'b0;
    logic       asleep = 1'b0;
    real        earliest_ns;
    real        latest_ns;
    real        period_start_ns;
    real        release_ns;
    real        relock_ns;
    real        first_relock_ns = 1.0e9;
    real        last_relock_ns = 0.0;

    hilpll_logic dut (
        .ref_clk(ref_clk), .clk_logic(clk_logic), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_wr(reg_wr), .reg_rdata(reg_rdata),
        .standby(standby), .vctrl_low(1'b0), .vctrl_high(1'b0), .fb_count(fb_count),
        .locked(locked), .lock_lost(lock_lost), .cal_fail(cal_fail), .band(band), .trim(trim),
        .vco_en(vco_en), .div_en(div_en), .div_rst_n(div_rst_n), .cp_en(cp_en),
        .vctrl_preset(vctrl_preset), .bias_lp(bias_lp)
    );

    // reference, logic clock and a feedback on frequency while the dividers run
    always #4 ref_clk = !ref_clk;
    always @(posedge ref_clk) clk_logic <= #0.2 !clk_logic;
    always @(posedge ref_clk) if (vco_en && div_en && div_rst_n && !fb_skip) fb_count <= #3 !fb_count;

    task automatic fail(input string text);
        $display("  entry %0d: %s", entry, text);
        failures++;
        entry_failed = 1;
    endtask

    // status flags and state while an entry is watched
    always @(posedge lock_lost)
        if (watching && start_state == "locked") fail($sformatf("lock_lost rose %0.0f ns after the release", $realtime - release_ns));
    always @(dut.lost_toggle) if (watching) fail("the sequencer reported a loss of lock");
    always @(posedge cal_fail) if (watching) fail("cal_fail rose");
    always @(dut.sequence_control.state) begin
        if (watching && dut.sequence_control.state != dut.sequence_control.LOCKED
            && !(start_state == "acquire" && dut.sequence_control.state == dut.sequence_control.ACQUIRE))
            fail($sformatf("sequencer went to %s", dut.sequence_control.state.name()));
    end
    always @(posedge locked) if (asleep) fail("locked rose before the dividers' release");

    // Force the hold synchroniser's output to fall one logic cycle late or early. The force
    // starts on a falling edge, after its first flop has taken the hold's fall, and a released
    // flop keeps the forced level until its next clock edge.
    always @(negedge dut.hold) begin
        if (split != "none") begin
            @(posedge dut.logic_gated);
            @(negedge dut.logic_gated);
            if (split == "late") force dut.hold_stage.out = 1'b1;
            else force dut.hold_stage.out = 1'b0;
            @(negedge dut.logic_gated);
            release dut.hold_stage.out;
        end
    end

    // count logic cycles from the hold's fall to the freeze's fall
    always @(negedge dut.hold) begin
        freeze_delay = 0;
        fork
            forever @(posedge dut.logic_gated) freeze_delay++;
            @(negedge dut.freeze);
        join_any
        disable fork;
    end

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_wr    = 1'b1;
        @(negedge ref_clk);
        reg_wr = 1'b0;
    endtask

    // Drop four feedback cycles in a window, so that the count misses the target by four and
    // the sequencer falls back to acquire, and wait for the first acquire window. The sticky
    // lock_lost rises after that, so only the sequencer's loss toggle is watched in acquire.
    task automatic lose_lock();
        repeat (20) @(posedge clk_logic);
        fb_skip = 1'b1;
        repeat (4) @(posedge clk_logic);
        fb_skip = 1'b0;
        @(posedge dut.count_enable);
        if (dut.sequence_control.state != dut.sequence_control.ACQUIRE) begin
            $display("no fall back to acquire after a short window");
            $display("failures = %0d", failures + 1);
            $finish;
        end
    endtask

    initial begin
        #12000000;
        $display("no end of the sweep within 12 ms");
        $display("failures = %0d", failures + 1);
        $finish;
    end

    initial begin
        if (!$value$plusargs("split=%s", split)) split = "none";
        if (!$value$plusargs("state=%s", start_state)) start_state = "locked";
        expected_delay  = split == "late" ? 3 : split == "early" ? 1 : 2;
        windows_to_lock = start_state == "acquire" ? 2 : 1;
        earliest_ns     = (BLANK_CYCLES + windows_to_lock * WINDOW_CYCLES) * CYCLE_NS;
        latest_ns       = earliest_ns + (WINDOW_CYCLES + 40) * CYCLE_NS;

        $display("cold start, standby in %s, hold synchroniser split: %s", start_state, split);
        #100 rst_n = 1'b1;
        fork
            wait (locked);
            #60000;
        join_any
        disable fork;
        if (!locked) begin
            $display("no lock within 60 us of reset");
            $display("failures = 1");
            $finish;
        end
        $display("locked at %0.1f us on band %0d", $realtime / 1000.0, band);

        // count window period in lock
        @(posedge dut.window_done) period_start_ns = $realtime;
        @(posedge dut.window_done) period = $rtoi(($realtime - period_start_ns) / CYCLE_NS + 0.5);
        $display("count window period %0d cycles, sweeping standby entry over each", period);

        for (entry = 0; entry < period; entry++) begin
            entry_failed = 0;

            // start from the end of a window in lock, or from the start of the first acquire window
            if (start_state == "acquire") lose_lock();
            watching = 1'b1;

            // enter standby the given number of logic cycles later
            repeat (entry) @(posedge clk_logic);
            #5 standby = 1'b1;
            asleep = 1'b1;
            #200 if (locked) fail("locked still high 200 ns after the standby request");
            #(STANDBY_NS - 200) standby = 1'b0;

            // wake, then wait for the lock flag
            @(posedge div_rst_n);
            release_ns = $realtime;
            asleep     = 1'b0;
            fork
                wait (locked);
                #(latest_ns);
            join_any
            disable fork;
            relock_ns = $realtime - release_ns;
            if (!locked) fail($sformatf("locked not set within %0.0f ns of the release", latest_ns));
            else if (relock_ns < earliest_ns)
                fail($sformatf("locked rose %0.0f ns after the release, %0.0f ns is the earliest allowed",
                               relock_ns, earliest_ns));
            else if (!entry_failed) begin
                if (relock_ns < first_relock_ns) first_relock_ns = relock_ns;
                if (relock_ns > last_relock_ns) last_relock_ns = relock_ns;
            end
            if (freeze_delay != expected_delay)
                fail($sformatf("freeze fell %0d cycles after the hold, %0d expected", freeze_delay,
                               expected_delay));

            // recover from a failed entry
            if (entry_failed) begin
                watching = 1'b0;
                wait (locked);
                write_register(4'd3, 8'h02);
                watching = 1'b1;
            end

            // watch one more window, whose end starts the next entry
            @(posedge dut.window_done);
            watching = 1'b0;
            if (lock_lost) write_register(4'd3, 8'h02);
            if (entry_failed) failed_entries++;
            if (entry % 38 == 37) $display("entry %0d of %0d, %0d failed so far", entry + 1, period, failed_entries);
        end

        $display("locked again %0.0f to %0.0f ns after the release", first_relock_ns, last_relock_ns);
        $display("failed_entries = %0d", failed_entries);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
