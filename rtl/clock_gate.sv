// Integrated clock gate

// Maps to sky130_fd_sc_hd__dlclkp: a latch open while the clock is low and an AND gate.
(* keep_hierarchy *)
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
