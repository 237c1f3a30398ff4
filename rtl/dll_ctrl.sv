// Control logic of the deskew DLL, clocked at a quarter of the input rate.
`timescale 1ps/1ps

module dll_ctrl (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic        pd_early,
    input  logic        pd_late,
    input  logic [3:0]  tdc_count1,
    input  logic [3:0]  tdc_count2,
    input  logic [8:0]  tdc_phase1,
    input  logic [8:0]  tdc_phase2,
    output logic        tdc_arm,
    output logic [63:0] coarse_sel,
    output logic [15:0] fine_code,
    output logic [15:0] fine_next,
    output logic        handoff,
    output logic        tag_reset,
    output logic        lock,
    output logic        lost,
    output logic        cal_error,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_write,
    output logic [7:0]  reg_rdata
);

    logic        rst_sync_n;
    logic        enable, restart, hold, force_codes, k_correct;
    logic [5:0]  force_coarse, min_start;
    logic [4:0]  force_fine, k_up, k_down, tdc_turn;
    logic [3:0]  update_interval, loss_count;
    logic signed [2:0] tdc_offset;
    logic        busy;
    logic [2:0]  state;
    logic [5:0]  coarse;
    logic [4:0]  fine;
    logic [7:0]  reading1, reading2;

    dll_reset_sync reset_sync (
        .clk(clk_logic), .rst_n(rst_n), .rst_sync_n(rst_sync_n)
    );

    dll_regs regs (
        .clk(clk_logic), .rst_n(rst_n), .rst_sync_n(rst_sync_n),
        .addr(reg_addr), .wdata(reg_wdata), .write(reg_write), .rdata(reg_rdata),
        .lock(lock), .lost(lost), .cal_error(cal_error), .busy(busy), .state(state),
        .coarse(coarse), .fine(fine), .reading1(reading1), .reading2(reading2),
        .enable(enable), .restart(restart), .hold(hold), .force_codes(force_codes),
        .k_correct(k_correct), .force_coarse(force_coarse), .force_fine(force_fine),
        .update_interval(update_interval), .loss_count(loss_count), .k_up(k_up), .k_down(k_down),
        .tdc_turn(tdc_turn), .tdc_offset(tdc_offset), .min_start(min_start)
    );

    dll_seq seq (
        .clk(clk_logic), .rst_n(rst_sync_n),
        .enable(enable), .restart(restart), .hold(hold), .force_codes(force_codes),
        .k_correct(k_correct), .force_coarse(force_coarse), .force_fine(force_fine),
        .update_interval(update_interval), .loss_count(loss_count), .k_up(k_up), .k_down(k_down),
        .tdc_turn(tdc_turn), .tdc_offset(tdc_offset), .min_start(min_start),
        .pd_early(pd_early), .pd_late(pd_late),
        .tdc_count1(tdc_count1), .tdc_count2(tdc_count2),
        .tdc_phase1(tdc_phase1), .tdc_phase2(tdc_phase2),
        .tdc_arm(tdc_arm), .coarse_sel(coarse_sel), .fine_code(fine_code),
        .fine_next(fine_next), .handoff(handoff), .tag_reset(tag_reset),
        .lock(lock), .lost(lost), .cal_error(cal_error), .busy(busy), .state(state),
        .coarse(coarse), .fine(fine), .reading1(reading1), .reading2(reading2)
    );

endmodule
