// Logic bench harness

`timescale 1ps / 1fs

module logic_harness;

    logic       ref_clk = 1'b0;
    logic       clk_logic = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_wr = 1'b0;
    logic       standby = 1'b0;
    logic       vctrl_low = 1'b0;
    logic       vctrl_high = 1'b0;
    logic       fb_count = 1'b0;

    wire  [7:0] reg_rdata;
    wire        locked, lock_lost, cal_fail;
    wire  [4:0] band;
    wire  [3:0] trim;
    wire        vco_en, div_en, div_rst_n, cp_en, vctrl_preset, bias_lp;

    // REF_CLK divided by two in a TSPC stage, which runs in standby too
    always @(posedge ref_clk) clk_logic <= #150 !clk_logic;

    hilpll_logic dut (
        .ref_clk(ref_clk), .clk_logic(clk_logic), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_wr(reg_wr), .reg_rdata(reg_rdata),
        .standby(standby), .vctrl_low(vctrl_low), .vctrl_high(vctrl_high), .fb_count(fb_count),
        .locked(locked), .lock_lost(lock_lost), .cal_fail(cal_fail), .band(band), .trim(trim),
        .vco_en(vco_en), .div_en(div_en), .div_rst_n(div_rst_n), .cp_en(cp_en),
        .vctrl_preset(vctrl_preset), .bias_lp(bias_lp)
    );

endmodule
