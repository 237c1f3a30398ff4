// Shell around dll_ctrl for ngspice d_cosim, with one input and one output node vector.
`timescale 1ps/1ps

// The ivlng bridge carries at most 32 bits a port, so each vector is split into words.
// Its first node drives the top bit of the first port, so the instance lists din[41] to din[0]
// and dout[109] to dout[0] exactly as it would for single 42-bit and 110-bit ports.
module dll_ctrl_cosim (
    input  logic [41:32]  din_hi,
    input  logic [31:0]   din_lo,
    output logic [109:96] dout_3,
    output logic [95:64]  dout_2,
    output logic [63:32]  dout_1,
    output logic [31:0]   dout_0
);

    logic [41:0]  din;
    logic [109:0] dout;

    assign din = {din_hi, din_lo};
    assign {dout_3, dout_2, dout_1, dout_0} = dout;

    logic [63:0] coarse_sel;
    logic [15:0] fine_code, fine_next;
    logic [7:0]  reg_rdata;
    logic        handoff, tag_reset, tdc_arm, lock, lost, cal_error;

    dll_ctrl ctrl (
        .clk_logic  (din[0]),
        .rst_n      (din[1]),
        .pd_early   (din[2]),
        .pd_late    (din[3]),
        .tdc_count1 (din[7:4]),
        .tdc_count2 (din[11:8]),
        .tdc_phase1 (din[20:12]),
        .tdc_phase2 (din[29:21]),
        .reg_addr   (din[32:30]),
        .reg_wdata  (din[40:33]),
        .reg_write  (din[41]),
        .tdc_arm, .coarse_sel, .fine_code, .fine_next, .handoff, .tag_reset,
        .lock, .lost, .cal_error, .reg_rdata
    );

    // Outputs appear 50 ps after the clock edge, about a kit flop's clock-to-output delay.
    assign #50 dout = {reg_rdata, cal_error, lost, lock, tdc_arm, tag_reset, handoff,
                       fine_next, fine_code, coarse_sel};

endmodule
