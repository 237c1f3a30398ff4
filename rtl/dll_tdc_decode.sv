// Decode of one TDC snapshot into line steps.
`timescale 1ps/1ps

module dll_tdc_decode (
    input  logic              [3:0]  count,
    input  logic              [7:0]  phase,    // ph_1..ph_8 as bits 0..7
    input  logic              [4:0]  turn,     // steps a ring turn
    input  logic signed       [2:0]  offset,
    output logic                     no_edge,
    output logic signed       [10:0] steps
);

    function automatic [3:0] count_zeros(input logic [7:0] bits);
        integer i;
        count_zeros = 4'd0;
        for (i = 0; i < 8; i = i + 1) count_zeros = count_zeros + {3'd0, ~bits[i]};
    endfunction

    logic [3:0] zeros;
    logic [4:0] phase_steps;
    logic [8:0] turns;

    assign zeros = count_zeros(phase);

    // falling wave while ph_1 is low, rising wave after it
    assign phase_steps = !phase[0]       ? {1'b0, zeros} :
                         (zeros == 4'd0) ? 5'd0 :
                                           5'd16 - {1'b0, zeros};

    assign turns   = turn * count;
    assign no_edge = (count == 4'd0) && (phase_steps == 5'd0);
    assign steps   = $signed({2'b00, turns}) + $signed({6'd0, phase_steps})
                   + $signed({{8{offset[2]}}, offset});

endmodule
