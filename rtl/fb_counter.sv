// Feedback edge counter

module fb_counter #(
    parameter int WIDTH = 12
) (
    input  logic             fb_count,
    input  logic             rst_n,
    input  logic             enable,
    output logic             running,
    output logic [WIDTH-1:0] gray
);

    logic             enable_sync;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    bit_sync enable_sync_stage (
        .clk(fb_count), .rst_n(rst_n), .in(enable), .out(enable_sync)
    );

    // restart at one on the first enabled edge, then count up
    assign binary_next = running ? binary + 1'b1 : {{(WIDTH-1){1'b0}}, 1'b1};

    // update the Gray copy on the same edge so that it never lags the count
    always_ff @(posedge fb_count or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            binary  <= '0;
            gray    <= '0;
        end else begin
            running <= enable_sync;
            if (enable_sync) begin
                binary <= binary_next;
                gray   <= binary_next ^ (binary_next >> 1);
            end
        end
    end

endmodule
