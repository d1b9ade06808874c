// Integrated clock gate

// Behaves as sky130_fd_sc_hd__dlclkp: a latch open while the clock is low, then an AND gate.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    logic enable_latch;

    always_latch begin
        if (!clk) enable_latch = enable;
    end

    assign gated = clk && enable_latch;

endmodule
