// Register file

module registers #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,

    // bus
    input  logic [3:0]       reg_addr,
    // no register is wider than five bits
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0]       reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic             reg_wr,
    output logic [7:0]       reg_rdata,

    // status from the sequencer
    input  logic             locked,
    input  logic             cal_done,
    input  logic             cal_fail,
    input  logic [1:0]       fail_reason,
    input  logic [4:0]       band,
    input  logic [WIDTH-1:0] count,
    input  logic             lost_toggle,

    // controls
    output logic             enable,
    output logic             standby,
    output logic             auto_recal,
    output logic             manual_band,
    output logic [4:0]       manual_code,
    output logic             manual_toggle,
    output logic [3:0]       trim,
    output logic             lock_lost
);

    localparam logic [3:0] CTRL       = 4'd0;
    localparam logic [3:0] BAND       = 4'd1;
    localparam logic [3:0] TRIM       = 4'd2;
    localparam logic [3:0] STATUS     = 4'd3;
    localparam logic [3:0] COUNT_LOW  = 4'd4;
    localparam logic [3:0] COUNT_HIGH = 4'd5;

    logic lost_sync;
    logic lost_last;
    logic [15:0] count_word;

    bit_sync lost_stage (
        .clk(clk), .rst_n(rst_n), .in(lost_toggle), .out(lost_sync)
    );

    // write side
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            standby       <= 1'b0;
            auto_recal    <= 1'b0;
            manual_band   <= 1'b0;
            manual_code   <= 5'd16;
            manual_toggle <= 1'b0;
            trim          <= 4'd8;
            lock_lost     <= 1'b0;
            lost_last     <= 1'b0;
        end else begin
            lost_last <= lost_sync;

            if (reg_wr) begin
                case (reg_addr)
                    CTRL: begin
                        enable      <= reg_wdata[0];
                        standby     <= reg_wdata[1];
                        auto_recal  <= reg_wdata[2];
                        manual_band <= reg_wdata[3];
                    end
                    BAND: begin
                        manual_code   <= reg_wdata[4:0];
                        manual_toggle <= !manual_toggle;
                    end
                    TRIM: trim <= reg_wdata[3:0];
                    default: ;
                endcase
            end

            // a new loss wins over a clear in the same cycle
            if (lost_sync != lost_last) lock_lost <= 1'b1;
            else if (reg_wr && reg_addr == STATUS && reg_wdata[1]) lock_lost <= 1'b0;
        end
    end

    // read side
    assign count_word = 16'(count);

    always_comb begin
        case (reg_addr)
            CTRL:       reg_rdata = {4'b0, manual_band, auto_recal, standby, enable};
            BAND:       reg_rdata = {3'b0, band};
            TRIM:       reg_rdata = {4'b0, trim};
            STATUS:     reg_rdata = {2'b0, fail_reason, cal_fail, cal_done, lock_lost, locked};
            COUNT_LOW:  reg_rdata = count_word[7:0];
            COUNT_HIGH: reg_rdata = count_word[15:8];
            default:    reg_rdata = 8'b0;
        endcase
    end

endmodule
