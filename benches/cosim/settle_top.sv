// Settling-run top for d_cosim: dll_ctrl with a behavioural line, fine section and divider.
`timescale 1ps/1ps

module settle_top #(
    parameter int PRESET_COARSE = 0,
    parameter int PRESET_FINE = 0,
    parameter int COUNTER_PRESET = 1,      // logic cycles to the first decision once TRACK is entered
    parameter int DIVIDER_DELAY = 60,      // ps, ref rise to clk_logic less the bridges; set from the block run
    parameter int OUTPUT_DELAY = 500,      // ps from clk_logic to the line's latches; set from the configuration
    parameter int SETTLE_LIMIT = 31,       // logic cycles allowed to reach lock (ten decisions and the preset)
    parameter int HOLD = 4                 // logic cycles held in lock (16 input cycles)
) (
    input  logic [5:0] din,
    output logic [4:0] dout
);

    // INPUTS
    logic clk_logic, pd_early, pd_late, cki, ckin, ref_clock;
    assign clk_logic = din[0];
    assign pd_early  = din[1];
    assign pd_late   = din[2];
    assign cki       = din[3];
    assign ckin      = din[4];
    assign ref_clock = din[5];

    // CONTROLLER
    logic        rst_n;
    logic [2:0]  reg_addr;
    logic [7:0]  reg_wdata, reg_rdata;
    logic        reg_write;
    logic [63:0] coarse_sel;
    logic [15:0] fine_code, fine_next;
    logic        handoff, tag_reset, tdc_arm, lock, lost, cal_error;

    // The TDC is not in this deck: the run starts from forced codes and never arms it.
    dll_ctrl controller (
        .clk_logic, .rst_n, .pd_early, .pd_late,
        .tdc_count1(4'd0), .tdc_count2(4'd0), .tdc_phase1(9'd0), .tdc_phase2(9'd0),
        .tdc_arm, .coarse_sel, .fine_code, .fine_next, .handoff, .tag_reset,
        .lock, .lost, .cal_error,
        .reg_addr, .reg_wdata, .reg_write, .reg_rdata
    );

    // CODES AT THE LINE
    // The line reads the codes OUTPUT_DELAY after the logic sets them (transport delay).
    logic [63:0] coarse_line = '0;
    logic [15:0] fine_line = '0, next_line = '0;
    logic        handoff_line = 1'b0;
    always @(coarse_sel) coarse_line <= #(OUTPUT_DELAY) coarse_sel;
    always @(fine_code) fine_line <= #(OUTPUT_DELAY) fine_code;
    always @(fine_next) next_line <= #(OUTPUT_DELAY) fine_next;
    always @(handoff) handoff_line <= #(OUTPUT_DELAY) handoff;

    // LINE AND DIVIDER
    logic fout, clk_drive;

    loop_line line (.ckin, .cki, .coarse_sel(coarse_line), .fine_code(fine_line), .fine_next(next_line),
                    .handoff(handoff_line), .fout);

    loop_divider #(.DELAY(DIVIDER_DELAY)) divider (.ref_clock, .clk_logic(clk_drive));

    // OUTPUTS
    logic window, done;
    assign dout = {done, window, lock, clk_drive, fout};

    `include "loop_tasks.svh"

    int count;

    initial begin
        reg_addr = '0;
        reg_wdata = '0;
        reg_write = 1'b0;
        window = 1'b0;
        done = 1'b0;

        start_forced(PRESET_COARSE, PRESET_FINE);
        preset_counter();

        count = 0;
        while (!lock && count < SETTLE_LIMIT) begin
            cycles(1);
            count++;
        end
        if (lock) begin
            mark("settled");
            $display("LOCKED %0d coarse=%0d fine=%0d", $time, coarse_index(coarse_sel), fine_count(fine_code));
            mark("window_start");
            window = 1'b1;
            repeat (HOLD) begin
                cycles(1);
                if (!lock) mark("lock_dropped");
            end
            window = 1'b0;
            mark("window_end");
            $display("END %0d coarse=%0d fine=%0d lock=%0d", $time, coarse_index(coarse_sel),
                     fine_count(fine_code), lock);
        end else begin
            mark("not_settled");
        end
        finish_run();
    end

endmodule
