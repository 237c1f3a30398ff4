// Loop testbench top for d_cosim: dll_ctrl plus the register sequence that the bench plays.
`timescale 1ps/1ps

module loop_top #(
    parameter int MODE = 0,                // SEED, PRESET or START below
    parameter int OUTPUT_DELAY = 500,      // ps from clk_logic to the dac bridges; set from the configuration
    parameter int PRESET_COARSE = 0,
    parameter int PRESET_FINE = 0,
    parameter int COUNTER_PRESET = 1,      // logic cycles to the first decision once TRACK is entered
    parameter int PRESET_HOLD = 2,         // logic cycles a preset is forced
    parameter int SETTLE_LIMIT = 40,       // logic cycles allowed to reach the window
    parameter int WINDOW = 4,              // logic cycles measured (16 input cycles)
    parameter int DECISIONS = 7,           // decisions a START run waits for lock
    parameter int LOCK_DECISIONS = 1,      // decisions a START run takes in lock
    parameter int UPDATE = 3               // logic cycles between decisions (register default)
) (
    input  logic [28:0]  din,
    output logic [103:96] dout_3,          // ivlng carries at most 32 bits a port
    output logic [95:64]  dout_2,
    output logic [63:32]  dout_1,
    output logic [31:0]   dout_0
);

    // INPUTS
    logic       clk_logic, pd_early, pd_late;
    logic [3:0] tdc_count1, tdc_count2;
    logic [8:0] tdc_phase1, tdc_phase2;
    assign clk_logic  = din[0];
    assign pd_early   = din[1];
    assign pd_late    = din[2];
    assign tdc_count1 = din[6:3];
    assign tdc_count2 = din[10:7];
    assign tdc_phase1 = din[19:11];
    assign tdc_phase2 = din[28:20];

    // CONTROLLER
    logic        rst_n;
    logic [2:0]  reg_addr;
    logic [7:0]  reg_wdata, reg_rdata;
    logic        reg_write;
    logic [63:0] coarse_sel;
    logic [15:0] fine_code, fine_next;
    logic        handoff, tag_reset, tdc_arm, lock, lost, cal_error;

    dll_ctrl controller (
        .clk_logic, .rst_n, .pd_early, .pd_late,
        .tdc_count1, .tdc_count2, .tdc_phase1, .tdc_phase2,
        .tdc_arm, .coarse_sel, .fine_code, .fine_next, .handoff, .tag_reset,
        .lock, .lost, .cal_error,
        .reg_addr, .reg_wdata, .reg_write, .reg_rdata
    );

    // OUTPUTS
    // Every output change reaches the bridges OUTPUT_DELAY later, each one on its own (transport
    // delay), as the synthesised logic's would. They start low rather than unknown, which the dac
    // bridges would drive at half the supply.
    logic window, done;
    logic [103:0] dout, delayed = '0;
    always @(dout) delayed <= #(OUTPUT_DELAY) dout;
    assign {dout_3, dout_2, dout_1, dout_0} = delayed;
    always_comb begin
        dout[63:0]   = coarse_sel;
        dout[79:64]  = fine_code;
        dout[95:80]  = fine_next;
        dout[96]     = handoff;
        dout[97]     = tag_reset;
        dout[98]     = tdc_arm;
        dout[99]     = lock;
        dout[100]    = lost;
        dout[101]    = cal_error;
        dout[102]    = window;
        dout[103]    = done;
    end

    localparam int SEED = 0, PRESET = 1, START = 2;

    `include "loop_tasks.svh"

    // Settled is the logic's own lock, which a dither between two codes asserts as well.
    task automatic settle(output bit reached);
        int count;
        count = 0;
        while (!lock && count < SETTLE_LIMIT) begin
            cycles(1);
            count++;
        end
        reached = count < SETTLE_LIMIT;
        mark(reached ? "settled" : "not_settled");
    endtask

    task automatic measure(input string name);
        mark({name, "_start"});
        window = 1'b1;
        cycles(WINDOW);
        window = 1'b0;
        mark({name, "_end"});
    endtask

    // Force waits for the reset drain and for the forced codes, so the hold counts from them.
    task automatic preset(input int coarse, input int fine);
        int waited;
        write(COARSE, coarse);
        write(FINE, fine);
        write(CTRL, FORCE);
        waited = 0;
        while (!(coarse_index(coarse_sel) == coarse && fine_count(fine_code) == fine && !handoff)
               && waited < 12) begin
            cycles(1);
            waited++;
        end
        mark(waited < 12 ? "forced" : "not_forced");
        cycles(PRESET_HOLD);
        write(CTRL, ENABLE);
    endtask

    int seed, waited;
    bit reached;

    initial begin
        rst_n = 1'b0;
        reg_addr = '0;
        reg_wdata = '0;
        reg_write = 1'b0;
        window = 1'b0;
        done = 1'b0;

        case (MODE)
            SEED: begin
                cycles(1);
                rst_n = 1'b1;
                mark("reset_released");
                waited = 0;
                while (coarse_index(coarse_sel) <= 0 && !cal_error && waited < 40) begin
                    cycles(1);
                    waited++;
                end
                seed = coarse_index(coarse_sel) + 1;
                $display("SEED %0d %0d cal_error=%0d", $time, seed, cal_error);
            end

            // preset outside the window, release, settle, measure
            PRESET: begin
                cycles(1);
                rst_n = 1'b1;
                mark("reset_released");
                preset(PRESET_COARSE, PRESET_FINE);
                mark("released");
                settle(reached);
                if (reached) begin
                    $display("LOCKED %0d coarse=%0d fine=%0d", $time, coarse_index(coarse_sel),
                             fine_count(fine_code));
                    measure("window");
                end
            end

            // forced from reset outside the window, corrections, then lock
            START: begin
                start_forced(PRESET_COARSE, PRESET_FINE);
                preset_counter();
                waited = 0;
                while (!lock && waited < 1 + UPDATE * (DECISIONS - 1)) begin
                    cycles(1);
                    waited++;
                end
                // Two logic cycles past the last decision, so that its code line is printed and the
                // leaf shows a code that it moved.
                if (lock) cycles(UPDATE * LOCK_DECISIONS + 2);
                $display("END %0d coarse=%0d fine=%0d lock=%0d", $time, coarse_index(coarse_sel),
                         fine_count(fine_code), lock);
            end

            default: $display("MARK %0d unknown_mode", $time);
        endcase
        finish_run();
    end

endmodule
