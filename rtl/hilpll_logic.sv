// hilpll logic top

module hilpll_logic (
    input  logic       ref_clk,
    input  logic       clk_logic,
    input  logic       rst_n,

    // registers
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_wr,
    output logic [7:0] reg_rdata,

    // analog inputs
    input  logic       standby,
    input  logic       vctrl_low,
    input  logic       vctrl_high,
    input  logic       fb_count,

    // status and codes
    output logic       locked,
    output logic       lock_lost,
    output logic       cal_fail,
    output logic [4:0] band,
    output logic [3:0] trim,

    // analog enables
    output logic       vco_en,
    output logic       div_en,
    output logic       div_rst_n,
    output logic       cp_en,
    output logic       vctrl_preset,
    output logic       bias_lp
);

    localparam int WIDTH = 12;

    logic             ref_gated;
    logic             logic_gated;
    logic             request;
    logic             clocks_on;
    logic             ref_clock_on;
    logic             logic_clock_on;
    logic             ref_rst_n;
    logic             logic_rst_n;
    logic             fb_rst_n;

    logic             ctrl_enable;
    logic             ctrl_standby;
    logic             ctrl_auto_recal;
    logic             ctrl_manual_band;
    logic [4:0]       ctrl_manual_code;
    logic             manual_toggle;
    logic             standby_pin;

    logic             hold;
    logic             blocks_on;
    logic             low_power;
    logic             dividers_run;
    logic             pump_run;

    logic             enable_sync;
    logic             auto_recal_sync;
    logic             manual_band_sync;
    logic [4:0]       manual_code_sync;
    logic             freeze;
    logic             freeze_last;
    logic             wake;
    logic             vctrl_low_sync;
    logic             vctrl_high_sync;

    logic             count_enable;
    logic             counter_running;
    logic [WIDTH-1:0] counter_gray;
    logic             window_start;
    logic             window_abort;
    logic             window_idle;
    logic             window_done;
    logic [WIDTH-1:0] count;

    logic             cal_done;
    logic [1:0]       fail_reason;
    logic             lost_toggle;
    logic             seq_vco_en;
    logic             seq_div_en;
    logic             seq_div_rst_n;
    logic             seq_cp_en;
    logic             seq_vctrl_preset;

    // standby pin, sampled on the free-running reference
    bit_sync standby_stage (.clk(ref_clk), .rst_n(ref_rst_n), .in(standby), .out(standby_pin));

    // Gate the register file and the standby controller while asleep. The gate opens for a
    // register write, so that a write of CTRL.standby = 0 can wake the PLL, and for a wake
    // request, so that the controller sees it.
    assign request      = standby_pin || ctrl_standby;
    assign ref_clock_on = clocks_on || reg_wr || !request;

    clock_gate ref_gate (.clk(ref_clk), .enable(ref_clock_on), .gated(ref_gated));

    // Gate the logic clock from a synchroniser on the free-running clk_logic. The raw reset is
    // safe here because the synchroniser's input is high whenever reset is released.
    bit_sync #(.RESET_VALUE(1'b1)) logic_clock_stage (
        .clk(clk_logic), .rst_n(rst_n), .in(clocks_on), .out(logic_clock_on)
    );

    clock_gate logic_gate (.clk(clk_logic), .enable(logic_clock_on), .gated(logic_gated));

    // reset release in each clock domain
    reset_sync ref_reset   (.clk(ref_gated),   .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    reset_sync logic_reset (.clk(logic_gated), .rst_n(rst_n), .rst_sync_n(logic_rst_n));
    reset_sync fb_reset    (.clk(fb_count),    .rst_n(rst_n), .rst_sync_n(fb_rst_n));

    // registers and standby on the gated reference clock
    registers #(.WIDTH(WIDTH)) register_file (
        .clk(ref_gated), .rst_n(ref_rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_wr(reg_wr), .reg_rdata(reg_rdata),
        .locked(locked), .cal_done(cal_done), .cal_fail(cal_fail), .fail_reason(fail_reason),
        .band(band), .count(count), .lost_toggle(lost_toggle),
        .enable(ctrl_enable), .standby(ctrl_standby), .auto_recal(ctrl_auto_recal),
        .manual_band(ctrl_manual_band), .manual_code(ctrl_manual_code),
        .manual_toggle(manual_toggle), .trim(trim), .lock_lost(lock_lost)
    );

    standby_ctrl standby_controller (
        .clk(ref_gated), .rst_n(ref_rst_n), .request(request),
        .hold(hold), .blocks_on(blocks_on), .low_power(low_power),
        .dividers_run(dividers_run), .pump_run(pump_run), .clocks_on(clocks_on)
    );

    // cross controls into the logic clock
    bit_sync #(.RESET_VALUE(1'b1)) enable_stage (
        .clk(logic_gated), .rst_n(logic_rst_n), .in(ctrl_enable), .out(enable_sync)
    );
    bit_sync auto_recal_stage (
        .clk(logic_gated), .rst_n(logic_rst_n), .in(ctrl_auto_recal), .out(auto_recal_sync)
    );
    bit_sync manual_band_stage (
        .clk(logic_gated), .rst_n(logic_rst_n), .in(ctrl_manual_band), .out(manual_band_sync)
    );
    word_sync #(.WIDTH(5), .RESET_VALUE(5'd16)) manual_code_stage (
        .clk(logic_gated), .rst_n(logic_rst_n), .toggle(manual_toggle), .word(ctrl_manual_code),
        .out(manual_code_sync)
    );
    bit_sync hold_stage (.clk(logic_gated), .rst_n(logic_rst_n), .in(hold), .out(freeze));
    bit_sync low_stage  (.clk(logic_gated), .rst_n(logic_rst_n), .in(vctrl_low), .out(vctrl_low_sync));
    bit_sync high_stage (.clk(logic_gated), .rst_n(logic_rst_n), .in(vctrl_high), .out(vctrl_high_sync));

    // Take the wake from the fall of the synchronised hold, not from a second synchroniser, so
    // that the sequencer and the count window can never see the wake and the freeze's end in
    // different cycles.
    always_ff @(posedge logic_gated or negedge logic_rst_n) begin
        if (!logic_rst_n) freeze_last <= 1'b0;
        else              freeze_last <= freeze;
    end
    assign wake = freeze_last && !freeze;

    // count feedback edges
    fb_counter #(.WIDTH(WIDTH)) counter (
        .fb_count(fb_count), .rst_n(fb_rst_n), .enable(count_enable),
        .running(counter_running), .gray(counter_gray)
    );

    count_window #(.WIDTH(WIDTH)) window (
        .clk(logic_gated), .rst_n(logic_rst_n), .freeze(freeze),
        .start(window_start), .abort(window_abort),
        .counter_running(counter_running), .counter_gray(counter_gray),
        .count_enable(count_enable), .idle(window_idle), .done(window_done), .count(count)
    );

    sequencer #(.WIDTH(WIDTH)) sequence_control (
        .clk(logic_gated), .rst_n(logic_rst_n),
        .enable(enable_sync), .auto_recal(auto_recal_sync), .manual_band(manual_band_sync),
        .manual_code(manual_code_sync), .freeze(freeze), .wake(wake),
        .vctrl_low(vctrl_low_sync), .vctrl_high(vctrl_high_sync),
        .window_idle(window_idle), .window_done(window_done), .count(count),
        .window_start(window_start), .window_abort(window_abort),
        .band(band), .locked(locked), .cal_done(cal_done), .cal_fail(cal_fail),
        .fail_reason(fail_reason), .lost_toggle(lost_toggle),
        .vco_en(seq_vco_en), .div_en(seq_div_en), .div_rst_n(seq_div_rst_n), .cp_en(seq_cp_en),
        .vctrl_preset(seq_vctrl_preset)
    );

    // gate the sequencer's enables in standby
    assign vco_en       = seq_vco_en && blocks_on;
    assign div_en       = seq_div_en && blocks_on;
    assign div_rst_n    = seq_div_rst_n && dividers_run;
    assign cp_en        = seq_cp_en && blocks_on && pump_run;
    assign vctrl_preset = seq_vctrl_preset && blocks_on;
    assign bias_lp      = low_power;

endmodule
