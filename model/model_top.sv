// Testbench top for the loop model: dll_ctrl on a free-running logic clock, inputs driven from cocotb.
`timescale 1ps/1ps

module model_top #(
    parameter int HALF_PERIOD = 3333
);

    logic        clk_logic = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd_early = 1'b0;
    logic        pd_late = 1'b0;
    logic [3:0]  tdc_count1 = 4'd0;
    logic [3:0]  tdc_count2 = 4'd0;
    logic [8:0]  tdc_phase1 = 9'h1FF;
    logic [8:0]  tdc_phase2 = 9'h1FF;
    logic [2:0]  reg_addr = 3'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        reg_write = 1'b0;

    logic        tdc_arm, handoff, tag_reset, lock, lost, cal_error;
    logic [63:0] coarse_sel;
    logic [15:0] fine_code, fine_next;
    logic [7:0]  reg_rdata;

    always #(HALF_PERIOD) clk_logic = ~clk_logic;

    dll_ctrl controller (
        .clk_logic, .rst_n, .pd_early, .pd_late,
        .tdc_count1, .tdc_count2, .tdc_phase1, .tdc_phase2,
        .tdc_arm, .coarse_sel, .fine_code, .fine_next, .handoff, .tag_reset,
        .lock, .lost, .cal_error,
        .reg_addr, .reg_wdata, .reg_write, .reg_rdata
    );

endmodule
