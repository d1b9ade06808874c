// Toggle-qualified word crossing

module word_sync #(
    parameter int WIDTH = 5,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             toggle,
    input  logic [WIDTH-1:0] word,
    output logic [WIDTH-1:0] out
);

    logic toggle_sync;
    logic toggle_last;

    bit_sync toggle_stage (
        .clk(clk), .rst_n(rst_n), .in(toggle), .out(toggle_sync)
    );

    // take the word only after its toggle has crossed, when it is steady
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last <= 1'b0;
            out         <= RESET_VALUE;
        end else begin
            toggle_last <= toggle_sync;
            if (toggle_sync != toggle_last) out <= word;
        end
    end

endmodule
