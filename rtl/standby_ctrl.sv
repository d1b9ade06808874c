// Standby controller

module standby_ctrl #(
    parameter int ENTER_CYCLES = 8,
    // Wake for 53 reference cycles, so that the pump comes on 304 ns after the VCO, once the slowest
    // tank has started and runs within 0.1 % of its locked frequency (260 ns at ss_hot, 105 C).
    parameter int WAKE_CYCLES  = 53,
    parameter int PUMP_CYCLES  = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic request,
    output logic hold,
    output logic blocks_on,
    output logic low_power,
    output logic dividers_run,
    output logic pump_run,
    output logic clocks_on
);

    localparam int TIMER_BITS = $clog2(WAKE_CYCLES > ENTER_CYCLES ? WAKE_CYCLES : ENTER_CYCLES);

    typedef enum logic [2:0] {ACTIVE, ENTERING, ASLEEP, WAKING, RELEASING} state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;

    // The sequencer is frozen for a few cycles before the blocks turn off, so that a window
    // that ends in that time never reads a stopped counter.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= ACTIVE;
            timer        <= '0;
            hold         <= 1'b0;
            blocks_on    <= 1'b1;
            low_power    <= 1'b0;
            dividers_run <= 1'b1;
            pump_run     <= 1'b1;
            clocks_on    <= 1'b1;
        end else begin
            case (state)
                ACTIVE: if (request) begin
                    state <= ENTERING;
                    hold  <= 1'b1;
                    timer <= TIMER_BITS'(ENTER_CYCLES - 1);
                end
                ENTERING: if (timer == 0) begin
                    state        <= ASLEEP;
                    blocks_on    <= 1'b0;
                    low_power    <= 1'b1;
                    dividers_run <= 1'b0;
                    pump_run     <= 1'b0;
                    clocks_on    <= 1'b0;
                end else begin
                    timer <= timer - 1'b1;
                end
                ASLEEP: if (!request) begin
                    state     <= WAKING;
                    blocks_on <= 1'b1;
                    low_power <= 1'b0;
                    clocks_on <= 1'b1;
                    timer     <= TIMER_BITS'(WAKE_CYCLES - 1);
                end
                WAKING: begin
                    if (timer == 0) state <= RELEASING;
                    else timer <= timer - 1'b1;

                    // Turn the pump on PUMP_CYCLES reference cycles (128 ns) before the dividers
                    // and the PFD leave reset, so that its dump node settles first.
                    if (timer < TIMER_BITS'(PUMP_CYCLES)) pump_run <= 1'b1;
                end
                RELEASING: begin
                    state        <= ACTIVE;
                    dividers_run <= 1'b1;
                    hold         <= 1'b0;
                end
                default: state <= ACTIVE;
            endcase
        end
    end

endmodule
