`timescale 1ps/1ps

module tb_reset;

    logic        clk_logic = 1'b0;
    logic        rst_n;
    logic        pd_early = 1'b0, pd_late = 1'b0;
    logic [3:0]  tdc_count1 = 4'd0, tdc_count2 = 4'd0;
    logic [8:0]  tdc_phase1 = 9'h1FF, tdc_phase2 = 9'h1FF;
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
    logic [109:0] unknown_bits = '0;     // output bits seen x or z, reset held or released

    function automatic int ones(input logic [109:0] bits);
        ones = 0;
        for (int i = 0; i < 110; i++) ones += bits[i];
    endfunction

    task automatic check_known(input string when);
        logic [109:0] outputs, unknown;
        outputs = {reg_rdata, cal_error, lost, lock, tdc_arm, tag_reset, handoff,
                   fine_next, fine_code, coarse_sel};
        for (int i = 0; i < 110; i++) unknown[i] = (outputs[i] === 1'bx) || (outputs[i] === 1'bz);
        checks++;
        unknown_bits |= unknown;
        if (unknown != 0) begin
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
        check_known("after a write");
    endtask

    task automatic run(input int count, input string when);
        repeat (count) begin
            @(negedge clk_logic);
            check_known(when);
        end
    endtask

    initial begin
        rst_n = 1'b0;

        // held in reset
        run(3, "during reset");

        // released, with the TDC idle and the PD quiet
        rst_n = 1'b1;
        run(60, "after release");

        // register defaults
        read_register(3'd0, 8'h21, "CTRL");
        read_register(3'd4, 8'h83, "UPDATE");
        read_register(3'd5, 8'h0B, "KRATIO page 0");
        read_register(3'd7, 8'h71, "TDCCFG page 0");
        write_register(3'd0, 8'h11);
        read_register(3'd5, 8'h0B, "KRATIO page 1");
        read_register(3'd7, 8'h0C, "TDCCFG page 1");

        // force, restart and disable from the halted state
        write_register(3'd2, 8'd40);
        write_register(3'd3, 8'd20);
        write_register(3'd0, 8'h09);
        run(10, "under force");
        write_register(3'd0, 8'h03);
        run(20, "after a restart");
        write_register(3'd0, 8'h00);
        run(10, "with enable low");
        write_register(3'd0, 8'h01);
        run(10, "after enable");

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
        $display("unknown_outputs = %0d", ones(unknown_bits));
        $finish;
    end

endmodule
