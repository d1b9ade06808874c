// Frequency count window

module count_window #(
    parameter int WIDTH        = 12,
    parameter int WINDOW       = 256,
    parameter int DRAIN_CYCLES = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             freeze,
    input  logic             start,
    input  logic             abort,
    input  logic             counter_running,
    input  logic [WIDTH-1:0] counter_gray,
    output logic             count_enable,
    output logic             idle,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    typedef enum logic [1:0] {IDLE, OPEN, DRAIN} phase_t;

    phase_t           phase;
    logic [8:0]       timer;
    logic             delivers;
    logic             running_sync;
    logic             running_last;
    logic             counted;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] binary;

    // bring the counter state across
    bit_sync running_stage (
        .clk(clk), .rst_n(rst_n), .in(counter_running), .out(running_sync)
    );

    for (genvar i = 0; i < WIDTH; i++) begin : gray_bits
        bit_sync gray_stage (
            .clk(clk), .rst_n(rst_n), .in(counter_gray[i]), .out(gray_sync[i])
        );
    end

    // decode the Gray count
    always_comb begin
        binary[WIDTH-1] = gray_sync[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray_sync[i];
    end

    assign idle = (phase == IDLE);

    // The counter keeps its last value when fb_count stops, so a window counts only if the
    // counter was seen to start inside it, and reads zero otherwise.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            timer        <= '0;
            delivers     <= 1'b0;
            count_enable <= 1'b0;
            running_last <= 1'b0;
            counted      <= 1'b0;
            done         <= 1'b0;
            count        <= '0;
        end else if (freeze) begin
            // drop the result of a window cut by standby
            delivers <= 1'b0;
            done     <= 1'b0;
        end else begin
            done         <= 1'b0;
            running_last <= running_sync;
            if (running_sync && !running_last) counted <= 1'b1;

            if (abort && phase != IDLE) begin
                phase        <= DRAIN;
                timer        <= 9'(DRAIN_CYCLES - 1);
                delivers     <= 1'b0;
                count_enable <= 1'b0;
            end else begin
                case (phase)
                    IDLE: if (start) begin
                        phase        <= OPEN;
                        timer        <= 9'(WINDOW - 1);
                        delivers     <= 1'b1;
                        count_enable <= 1'b1;
                        counted      <= 1'b0;
                    end
                    OPEN: if (timer == 0) begin
                        phase        <= DRAIN;
                        timer        <= 9'(DRAIN_CYCLES - 1);
                        count_enable <= 1'b0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                    DRAIN: if (timer == 0) begin
                        phase <= IDLE;
                        if (delivers) begin
                            done  <= 1'b1;
                            count <= counted ? binary : '0;
                        end
                    end else begin
                        timer <= timer - 1'b1;
                    end
                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
