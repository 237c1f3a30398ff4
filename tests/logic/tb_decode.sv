`timescale 1ps/1ps

module tb_decode;

    logic        [3:0]  count;
    logic        [8:0]  phase;
    logic        [4:0]  turn;
    logic signed [2:0]  offset;
    logic               no_edge;
    logic signed [10:0] steps;

    dll_tdc_decode dut (.*);

    int errors = 0;
    int checks = 0;

    // ph_0..ph_8 of ring code 0..17: falling wave from the gating stage, then the rising one
    function automatic logic [8:0] taps(input int code);
        if (code == 0)      return 9'h1FF;
        else if (code <= 9) return 9'h1FF << code;
        else                return (9'd1 << (code - 9)) - 9'd1;
    endfunction

    // steps after the ring start, codes 9 and 10 sharing a value
    function automatic int code_steps(input int code);
        return (code <= 9) ? code : code - 1;
    endfunction

    task automatic check(input int turns, input int per_turn, input int shift, input int code);
        int expected;
        count = turns[3:0];
        turn = per_turn[4:0];
        offset = shift[2:0];
        phase = taps(code);
        #1;
        expected = per_turn * turns + code_steps(code) + shift;
        checks++;
        if (steps !== expected[10:0] || no_edge !== (turns == 0 && code == 0)) begin
            errors++;
            if (errors <= 5)
                $display("FAIL decode: count %0d code %0d (taps %b) P %0d offset %0d gives %0d, no_edge %b, expected %0d",
                         turns, code, phase, per_turn, shift, steps, no_edge, expected);
        end
    endtask

    initial begin
        for (int code = 0; code < 18; code++) begin
            check(0, 17, 3, code);
            check(1, 17, 3, code);
            check(3, 16, -2, code);
            check(15, 31, -4, code);
        end
        if (errors == 0) $display("PASS decode: %0d checks", checks);
        else             $display("FAIL decode: %0d of %0d checks failed", errors, checks);
        $finish;
    end

endmodule
