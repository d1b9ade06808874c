// Integrated clock gate

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS

    // Use the kit's gate cell, so that the flow times its enable as a clock gate check.
    sky130_fd_sc_hd__dlclkp_1 gate_cell (.CLK(clk), .GATE(enable), .GCLK(gated));

`else

    // latch open while the clock is low, then an AND gate, as in the kit cell
    logic enable_latch;

    always_latch begin
        if (!clk) enable_latch = enable;
    end

    assign gated = clk && enable_latch;

`endif

endmodule
