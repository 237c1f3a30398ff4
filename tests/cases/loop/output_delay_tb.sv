// Logic clock around loop_top, printing its outputs before and after the output delay.
`timescale 1ps/1ps

module output_delay_tb #(
    parameter int DELAY = 700
) ();

    logic        clk_logic = 1'b0;
    logic [103:96] dout_3;
    logic [95:64]  dout_2;
    logic [63:32]  dout_1;
    logic [31:0]   dout_0;

    always #3333 clk_logic = ~clk_logic;

    loop_top #(.MODE(2), .PRESET_COARSE(8), .PRESET_FINE(8), .OUTPUT_DELAY(DELAY)) dut (
        .din({28'd0, clk_logic}), .dout_3, .dout_2, .dout_1, .dout_0
    );

    always @(dut.dout) $display("RAW %0d %h", $time, dut.dout);
    always @(dout_3 or dout_2 or dout_1 or dout_0) $display("OUT %0d %h", $time, {dout_3, dout_2, dout_1, dout_0});

    initial begin
        #200000;
        $finish;
    end

endmodule
