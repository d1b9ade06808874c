// Reset test of the logic

`timescale 1ns / 1ps

module reset_tb;

    logic       ref_clk = 1'b0;
    logic       clk_logic = 1'b0;
    logic       fb_count = 1'b0;
    logic       rst_n;
    logic       clocks_on = 1'b0;
    logic [3:0] reg_addr = 4'd0;

    wire  [7:0] reg_rdata;
    wire        locked, lock_lost, cal_fail;
    wire  [4:0] band;
    wire  [3:0] trim;
    wire        vco_en, div_en, div_rst_n, cp_en, vctrl_preset, bias_lp;

    logic [26:0] unknown = '0;
    integer phase;

    hilpll_logic dut (
        .ref_clk(ref_clk), .clk_logic(clk_logic), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(8'd0), .reg_wr(1'b0), .reg_rdata(reg_rdata),
        .standby(1'b0), .vctrl_low(1'b0), .vctrl_high(1'b0), .fb_count(fb_count),
        .locked(locked), .lock_lost(lock_lost), .cal_fail(cal_fail), .band(band), .trim(trim),
        .vco_en(vco_en), .div_en(div_en), .div_rst_n(div_rst_n), .cp_en(cp_en),
        .vctrl_preset(vctrl_preset), .bias_lp(bias_lp)
    );

    // reference, logic clock and feedback
    always #4 if (clocks_on) ref_clk = !ref_clk;
    always @(posedge ref_clk) clk_logic <= #0.2 !clk_logic;
    always #8.3 if (clocks_on) fb_count = !fb_count;

    // flag each output once, however often it is unknown
    task automatic check(input integer index, input string name, input logic [7:0] value,
                         input string when);
        if ($isunknown(value)) begin
            $display("unknown output %s = %b %s", name, value, when);
            unknown[index] = 1'b1;
        end
    endtask

    task automatic check_all(input string when);
        check(0, "locked", {7'b0, locked}, when);
        check(1, "lock_lost", {7'b0, lock_lost}, when);
        check(2, "cal_fail", {7'b0, cal_fail}, when);
        check(3, "band", {3'b0, band}, when);
        check(4, "trim", {4'b0, trim}, when);
        check(5, "vco_en", {7'b0, vco_en}, when);
        check(6, "div_en", {7'b0, div_en}, when);
        check(7, "div_rst_n", {7'b0, div_rst_n}, when);
        check(8, "cp_en", {7'b0, cp_en}, when);
        check(9, "vctrl_preset", {7'b0, vctrl_preset}, when);
        check(10, "bias_lp", {7'b0, bias_lp}, when);
        for (int address = 0; address < 16; address++) begin
            reg_addr = address[3:0];
            #1;
            check(11 + address, $sformatf("reg_rdata at %0d", address), reg_rdata, when);
        end
    endtask

    initial begin
        $display("reset asserted with every clock stopped");
        #1 rst_n = 1'b0;
        #4 check_all("in reset before any clock edge");

        $display("clocks running in reset");
        clocks_on = 1'b1;
        #200 check_all("in reset with clocks running");

        $display("reset released");
        rst_n = 1'b1;
        for (phase = 0; phase < 4; phase++) begin
            #500 check_all($sformatf("%0d ns after release", 500 * (phase + 1)));
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
