// Decode of one TDC snapshot into line steps.
`timescale 1ps/1ps

module dll_tdc_decode (
    input  logic              [3:0]  count,
    input  logic              [8:0]  phase,    // ph_0..ph_8 as bits 0..8, ph_0 the gating stage
    input  logic              [4:0]  turn,     // steps a ring turn
    input  logic signed       [2:0]  offset,
    output logic                     no_edge,
    output logic signed       [10:0] steps
);

    function automatic [3:0] count_zeros(input logic [8:0] bits);
        integer i;
        count_zeros = 4'd0;
        for (i = 0; i < 9; i = i + 1) count_zeros = count_zeros + {3'd0, ~bits[i]};
    endfunction

    logic [3:0] zeros;
    logic [4:0] code;
    logic [4:0] phase_steps;
    logic [8:0] turns;

    assign zeros = count_zeros(phase);

    // RING CODE
    // falling wave from the gating stage while ph_0 is low, rising wave after it
    assign code = !phase[0]       ? {1'b0, zeros} :
                  (zeros == 4'd0) ? 5'd0 :
                                    5'd18 - {1'b0, zeros};

    // STEPS OF EACH CODE
    // The tap latches are slower on a falling output, so turnclk rises soon after tap 8 falls and code 9
    // lasts under half a step. It shares the value of code 10. Code 0 lasts about a step.
    always_comb begin
        case (code)
            5'd0:  phase_steps = 5'd0;
            5'd1:  phase_steps = 5'd1;
            5'd2:  phase_steps = 5'd2;
            5'd3:  phase_steps = 5'd3;
            5'd4:  phase_steps = 5'd4;
            5'd5:  phase_steps = 5'd5;
            5'd6:  phase_steps = 5'd6;
            5'd7:  phase_steps = 5'd7;
            5'd8:  phase_steps = 5'd8;
            5'd9:  phase_steps = 5'd9;
            5'd10: phase_steps = 5'd9;
            5'd11: phase_steps = 5'd10;
            5'd12: phase_steps = 5'd11;
            5'd13: phase_steps = 5'd12;
            5'd14: phase_steps = 5'd13;
            5'd15: phase_steps = 5'd14;
            5'd16: phase_steps = 5'd15;
            5'd17: phase_steps = 5'd16;
            default: phase_steps = 5'd0;
        endcase
    end

    assign turns   = turn * count;
    assign no_edge = (count == 4'd0) && (code == 5'd0);
    assign steps   = $signed({2'b00, turns}) + $signed({6'd0, phase_steps})
                   + $signed({{8{offset[2]}}, offset});

endmodule
