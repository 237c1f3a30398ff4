// Clock gate of a latch and an AND for flops that hold their value for many cycles.
`timescale 1ps/1ps

module dll_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    // The latch is open while clk is low, so the enable can't change while gated_clk is high.
    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule
