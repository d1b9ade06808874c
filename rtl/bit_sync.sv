// Two-flop synchroniser

module bit_sync #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= RESET_VALUE;
            out  <= RESET_VALUE;
        end else begin
            meta <= in;
            out  <= meta;
        end
    end

endmodule
