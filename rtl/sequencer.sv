// Start-up sequencer, band search and lock detector

module sequencer #(
    parameter int WIDTH          = 12,
    parameter int TARGET         = 256,
    parameter int BIAS_CYCLES    = 375,
    parameter int VCO_CYCLES     = 13,
    parameter int SETTLE_CYCLES  = 8,
    parameter int ARM_CYCLES     = 8,
    parameter int PRESET_CYCLES  = 13,
    parameter int HOLD_CYCLES    = 125,
    parameter int BLANK_CYCLES   = 188,
    parameter int MAX_STEPS      = 2,
    parameter int NO_BAND_MARGIN = 2
) (
    input  logic             clk,
    input  logic             rst_n,

    // controls
    input  logic             enable,
    input  logic             auto_recal,
    input  logic             manual_band,
    input  logic [4:0]       manual_code,
    input  logic             freeze,
    input  logic             wake,
    input  logic             vctrl_low,
    input  logic             vctrl_high,

    // count window
    input  logic             window_idle,
    input  logic             window_done,
    input  logic [WIDTH-1:0] count,
    output logic             window_start,
    output logic             window_abort,

    // codes and status
    output logic [4:0]       band,
    output logic             locked,
    output logic             cal_done,
    output logic             cal_fail,
    output logic [1:0]       fail_reason,
    output logic             lost_toggle,

    // analog enables
    output logic             vco_en,
    output logic             div_en,
    output logic             div_rst_n,
    output logic             cp_en,
    output logic             vctrl_preset
);

    localparam logic [1:0] NO_BAND = 2'd1;
    localparam logic [1:0] NO_LOCK = 2'd2;
    localparam logic [4:0] START_BAND = 5'd16;

    typedef enum logic [3:0] {
        OFF, BIAS_WAIT, VCO_START, SEARCH, END_CHECK, ARM, ACQUIRE, RESTART, LOCKED, FAILED
    } state_t;

    state_t     state;
    logic [8:0] timer;
    logic [6:0] hold_timer;
    logic [7:0] blank_timer;
    logic [2:0] sar_bit;
    logic [1:0] steps;
    logic       good_window;
    logic       clean;

    logic       railed;
    logic       blanking;
    logic       held;
    logic       counts_windows;
    logic       window_result;
    logic       count_fast;
    logic       count_near;
    logic       count_slow_edge;
    logic       count_fast_edge;
    logic [4:0] kept_code;
    logic       resumes;

    // count comparisons
    assign count_fast      = count >= WIDTH'(TARGET);
    assign count_near      = count >= WIDTH'(TARGET - 1) && count <= WIDTH'(TARGET + 1);
    assign count_slow_edge = count < WIDTH'(TARGET - NO_BAND_MARGIN);
    assign count_fast_edge = count > WIDTH'(TARGET + NO_BAND_MARGIN);

    // A higher code adds bank capacitance, so a fast count keeps the trial bit. A count on the
    // target keeps it too, which leaves the final band within about half a step of the target
    // rather than always on its fast side.
    assign kept_code = count_fast ? band : band & ~(5'd1 << sar_bit);

    // window flag hold
    assign railed   = vctrl_low || vctrl_high;
    assign blanking = blank_timer != 0;
    assign held     = railed && hold_timer == 7'(HOLD_CYCLES - 1);

    // window requests
    assign counts_windows = state == SEARCH || state == END_CHECK || state == ACQUIRE || state == LOCKED;
    assign window_start   = counts_windows && window_idle && !window_done && timer == 0 && !blanking
                            && !freeze && enable && !wake;

    // No window starts in the blanking, so one that ends there began before standby. Ignore it in
    // acquire and lock, where the loop resumes without a search.
    assign window_result = window_done && !blanking;

    assign resumes = (cal_done || manual_band)
                     && (state == ARM || state == ACQUIRE || state == RESTART || state == LOCKED);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            hold_timer   <= '0;
            blank_timer  <= '0;
            sar_bit      <= 3'd4;
            steps        <= '0;
            good_window  <= 1'b0;
            clean        <= 1'b0;
            band         <= START_BAND;
            locked       <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
            fail_reason  <= '0;
            lost_toggle  <= 1'b0;
            window_abort <= 1'b0;
        end else begin
            window_abort <= 1'b0;

            if (wake) begin
                // resume a calibrated loop behind the blanking, else search again
                hold_timer   <= '0;
                good_window  <= 1'b0;
                window_abort <= 1'b1;
                if (resumes) begin
                    blank_timer <= 8'(BLANK_CYCLES);
                end else if (state == BIAS_WAIT) begin
                    timer <= 9'(BIAS_CYCLES - 1);
                end else if (state != OFF && state != FAILED) begin
                    state  <= VCO_START;
                    timer  <= 9'(VCO_CYCLES - 1);
                    locked <= 1'b0;
                end
            end else if (freeze) begin
                // Hold the state while the standby controller has the clocks, but drop the lock
                // flag, without a loss, because the oscillator is about to stop.
                locked <= 1'b0;
            end else if (!enable) begin
                state        <= OFF;
                locked       <= 1'b0;
                blank_timer  <= '0;
                window_abort <= 1'b1;
            end else begin
                if (timer != 0) timer <= timer - 1'b1;
                if (blanking) blank_timer <= blank_timer - 1'b1;

                // track the window flags
                if (!railed || blanking) hold_timer <= '0;
                else if (!held) hold_timer <= hold_timer + 1'b1;
                if (window_start) clean <= !railed;
                else if (railed) clean <= 1'b0;

                if (manual_band) band <= manual_code;

                case (state)
                    OFF: begin
                        state <= BIAS_WAIT;
                        timer <= 9'(BIAS_CYCLES - 1);
                    end

                    BIAS_WAIT: if (timer == 0) begin
                        state <= VCO_START;
                        timer <= 9'(VCO_CYCLES - 1);
                    end

                    VCO_START: begin
                        if (!manual_band) band <= START_BAND;
                        if (timer == 0) begin
                            if (manual_band) begin
                                state       <= ARM;
                                timer       <= 9'(ARM_CYCLES - 1);
                                steps       <= '0;
                                good_window <= 1'b0;
                            end else begin
                                state       <= SEARCH;
                                timer       <= 9'(SETTLE_CYCLES - 1);
                                sar_bit     <= 3'd4;
                                cal_done    <= 1'b0;
                                cal_fail    <= 1'b0;
                                fail_reason <= '0;
                            end
                        end
                    end

                    SEARCH: if (manual_band) begin
                        state        <= ARM;
                        timer        <= 9'(ARM_CYCLES - 1);
                        steps        <= '0;
                        good_window  <= 1'b0;
                        window_abort <= 1'b1;
                    end else if (window_done) begin
                        timer <= 9'(SETTLE_CYCLES - 1);
                        if (sar_bit == 0) begin
                            band <= kept_code;
                            if (kept_code == 5'd0 || kept_code == 5'd31) begin
                                state <= END_CHECK;
                            end else begin
                                state       <= ARM;
                                timer       <= 9'(ARM_CYCLES - 1);
                                cal_done    <= 1'b1;
                                steps       <= '0;
                                good_window <= 1'b0;
                            end
                        end else begin
                            band    <= kept_code | (5'd1 << (sar_bit - 1'b1));
                            sar_bit <= sar_bit - 1'b1;
                        end
                    end

                    END_CHECK: if (window_done) begin
                        cal_done <= 1'b1;
                        if ((band == 5'd0 && count_slow_edge) || (band == 5'd31 && count_fast_edge)) begin
                            state       <= FAILED;
                            cal_fail    <= 1'b1;
                            fail_reason <= NO_BAND;
                        end else begin
                            state       <= ARM;
                            timer       <= 9'(ARM_CYCLES - 1);
                            steps       <= '0;
                            good_window <= 1'b0;
                        end
                    end

                    // Arm the pump with the PFD and dividers in reset, so that its dump node settles
                    // while VCTRL is isolated. Start the count only once div_rst_n is low, because
                    // the analog part asserts the PFD reset on the next falling REF edge.
                    ARM: if (div_rst_n) begin
                        timer <= 9'(ARM_CYCLES - 1);
                    end else if (timer == 0) begin
                        state       <= ACQUIRE;
                        timer       <= 9'(SETTLE_CYCLES - 1);
                        good_window <= 1'b0;
                    end

                    ACQUIRE: begin
                        if (held && !manual_band) begin
                            window_abort <= 1'b1;
                            hold_timer   <= '0;
                            if (steps == 2'(MAX_STEPS)) begin
                                state       <= FAILED;
                                cal_fail    <= 1'b1;
                                fail_reason <= NO_LOCK;
                            end else if ((vctrl_high && band == 5'd31) || (!vctrl_high && band == 5'd0)) begin
                                state       <= FAILED;
                                cal_fail    <= 1'b1;
                                fail_reason <= NO_BAND;
                            end else begin
                                // The frequency falls as VCTRL rises, so VCTRL at the top means
                                // the VCO is fast and needs a higher code.
                                state <= RESTART;
                                timer <= 9'(PRESET_CYCLES - 1);
                                steps <= steps + 1'b1;
                                band  <= vctrl_high ? band + 1'b1 : band - 1'b1;
                            end
                        end else if (window_result) begin
                            if (clean && count_near) begin
                                good_window <= 1'b1;
                                if (good_window) begin
                                    state  <= LOCKED;
                                    locked <= 1'b1;
                                end
                            end else begin
                                good_window <= 1'b0;
                            end
                        end
                    end

                    RESTART: if (timer == 0) begin
                        state       <= ARM;
                        timer       <= 9'(ARM_CYCLES - 1);
                        good_window <= 1'b0;
                    end

                    LOCKED: if (held || (window_result && !count_near)) begin
                        locked       <= 1'b0;
                        lost_toggle  <= !lost_toggle;
                        window_abort <= 1'b1;
                        hold_timer   <= '0;
                        good_window  <= 1'b0;
                        if (auto_recal && !manual_band) begin
                            state <= VCO_START;
                            timer <= 9'(VCO_CYCLES - 1);
                        end else begin
                            state <= ACQUIRE;
                            steps <= '0;
                        end
                    end else if (window_result && clean && !locked) begin
                        // first good window after a wake's blanking
                        locked <= 1'b1;
                    end

                    FAILED: ;

                    default: state <= OFF;
                endcase
            end
        end
    end

    // register the analog enables so that they never glitch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vco_en       <= 1'b0;
            div_en       <= 1'b0;
            div_rst_n    <= 1'b0;
            cp_en        <= 1'b0;
            vctrl_preset <= 1'b1;
        end else begin
            vco_en       <= state != OFF && state != BIAS_WAIT;
            div_en       <= state != OFF && state != BIAS_WAIT;
            div_rst_n    <= state != OFF && state != BIAS_WAIT && state != VCO_START && state != ARM;
            cp_en        <= (state == ARM && !div_rst_n) || state == ACQUIRE || state == LOCKED;
            vctrl_preset <= !(state == ACQUIRE || state == LOCKED);
        end
    end

endmodule
