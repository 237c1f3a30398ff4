`timescale 1ps/1ps

module tb_reset;

    logic        clk_logic = 1'b0;
    logic        rst_n;
    logic        pd_early = 1'b0, pd_late = 1'b0;
    logic [3:0]  tdc_count1 = 4'd0, tdc_count2 = 4'd0;
    logic [7:0]  tdc_phase1 = 8'hFF, tdc_phase2 = 8'hFF;
    logic [2:0]  reg_addr = 3'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        reg_write = 1'b0;
    logic        tdc_arm, handoff, tag_reset, lock, lost, cal_error;
    logic [63:0] coarse_sel;
    logic [15:0] fine_code, fine_next;
    logic [7:0]  reg_rdata;

    dll_ctrl dut (.*);

    always #3333 clk_logic = ~clk_logic;

    int errors = 0;
    int checks = 0;

    task automatic check_known(input string when);
        logic [109:0] outputs;
        outputs = {reg_rdata, cal_error, lost, lock, tdc_arm, tag_reset, handoff,
                   fine_next, fine_code, coarse_sel};
        checks++;
        if ((^outputs) === 1'bx) begin
            errors++;
            if (errors <= 5) $display("FAIL reset: unknown output bit %s (%b)", when, outputs);
        end
    endtask

    task automatic read_register(input logic [2:0] address, input logic [7:0] expected,
                                 input string name);
        @(negedge clk_logic);
        reg_addr = address;
        @(negedge clk_logic);
        check_known({"reading ", name});
        if (reg_rdata !== expected) begin
            errors++;
            $display("FAIL reset: %s reads %h, expected %h", name, reg_rdata, expected);
        end
    endtask

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge clk_logic);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk_logic);
        reg_write = 1'b0;
    endtask

    initial begin
        rst_n = 1'b0;

        // held in reset
        repeat (3) begin
            @(negedge clk_logic);
            check_known("during reset");
        end

        // released, with the TDC idle and the PD quiet
        rst_n = 1'b1;
        repeat (60) begin
            @(negedge clk_logic);
            check_known("after release");
        end

        // register defaults
        read_register(3'd0, 8'h01, "CTRL");
        read_register(3'd4, 8'h83, "UPDATE");
        read_register(3'd5, 8'h0B, "KRATIO");
        read_register(3'd7, 8'h71, "TDCCFG page 0");
        write_register(3'd0, 8'h11);
        read_register(3'd7, 8'h0C, "TDCCFG page 1");

        // asserted again in the middle of operation
        #1000 rst_n = 1'b0;
        #10;
        check_known("right after a second reset");
        if (coarse_sel !== 64'd0 || tdc_arm !== 1'b0 || lock !== 1'b0) begin
            errors++;
            $display("FAIL reset: outputs not cleared by an asynchronous reset");
        end

        if (errors == 0) $display("PASS reset: %0d checks, every output known", checks);
        else             $display("FAIL reset: %0d of %0d checks failed", errors, checks);
        $finish;
    end

endmodule
