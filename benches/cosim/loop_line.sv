// Behavioural coarse line, fine section and divider for the settling run of the loop bench.
`timescale 1ps/1ps

module loop_line (
    input  logic        ckin,
    input  logic        cki,
    input  logic [63:0] coarse_sel,
    input  logic [15:0] fine_code,
    input  logic [15:0] fine_next,
    input  logic        handoff,
    output logic        fout
);

    // DELAY TABLES
    // line_delays.txt in the run folder, in femtoseconds: the inbuf delay, the bridge latency and
    // what outbuf adds on the fine section's own edge against the dac's ramp, then rise and fall
    // of each coarse code at fine 0 and of each fine code.
    real pin_to_cki, bridge, outbuf_extra;
    real line_rise[64], line_fall[64], fine_rise[17], fine_fall[17];

    initial begin : load
        int file, found;
        longint first, second, third;
        file = $fopen("line_delays.txt", "r");
        if (file == 0) $fatal(1, "line_delays.txt is missing");
        found = $fscanf(file, "%d %d %d\n", first, second, third);
        if (found != 3) $fatal(1, "line_delays.txt: no inbuf line");
        pin_to_cki = first / 1000.0;
        bridge = second / 1000.0;
        outbuf_extra = third / 1000.0;
        for (int code = 0; code < 64; code++) begin
            found = $fscanf(file, "%d %d\n", first, second);
            if (found != 2) $fatal(1, "line_delays.txt: coarse code %0d missing", code);
            line_rise[code] = first / 1000.0;
            line_fall[code] = second / 1000.0;
        end
        for (int code = 0; code < 17; code++) begin
            found = $fscanf(file, "%d %d\n", first, second);
            if (found != 2) $fatal(1, "line_delays.txt: fine code %0d missing", code);
            fine_rise[code] = first / 1000.0;
            fine_fall[code] = second / 1000.0;
        end
        $fclose(file);
    end

    function automatic int coarse_index(input logic [63:0] sel);
        coarse_index = -1;
        for (int i = 0; i < 64; i++) if (sel[i]) coarse_index = i;
    endfunction

    function automatic int fine_count(input logic [15:0] code);
        fine_count = 0;
        for (int i = 0; i < 16; i++) fine_count += code[i];
    endfunction

    // EDGES
    // The delays count from the CKIN pin, with the inbuf delay of the block runs, because this
    // deck's cki lacks the load of the 64 line entries. Each edge is scheduled on its own
    // (transport delay), with the codes latched at its launch and the tag deciding between
    // fine_code and fine_next as the tag FIFO does.
    real pin_rise, pin_fall, shift;
    int  coarse, fine;
    bit  launched;

    initial begin
        fout = 1'b0;
        pin_rise = 0.0;
        pin_fall = 0.0;
        launched = 1'b0;
    end

    always @(posedge ckin) pin_rise = $realtime;
    always @(negedge ckin) pin_fall = $realtime;

    always @(posedge cki) begin
        coarse = coarse_index(coarse_sel);
        launched = coarse >= 0;
        if (launched) begin
            fine = handoff ? fine_count(fine_next) : fine_count(fine_code);
            shift = pin_to_cki + outbuf_extra - ($realtime - pin_rise) - bridge;
            fout <= #(line_rise[coarse] + fine_rise[fine] + shift) 1'b1;
        end
    end

    always @(negedge cki)
        if (launched)
            fout <= #(line_fall[coarse] + fine_fall[fine] + pin_to_cki + outbuf_extra - ($realtime - pin_fall) - bridge) 1'b0;

endmodule


// The Johnson counter of dsk_div4 steps on rising edges of ref.
module loop_divider #(
    parameter int DELAY = 60               // ps, two inverters and a TSPC flop
) (
    input  logic ref_clock,
    output logic clk_logic
);

    logic [1:0] count = 2'b00;

    always @(posedge ref_clock) count <= #(DELAY) {count[0], ~count[1]};

    assign clk_logic = count[1];

endmodule
