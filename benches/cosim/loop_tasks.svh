// CODE READ-BACK
localparam logic [2:0] CTRL = 3'd0, COARSE = 3'd2, FINE = 3'd3;
localparam logic [7:0] ENABLE = 8'h21, FORCE = 8'h29;   // K correction kept on, as after reset

function automatic int coarse_index(input logic [63:0] sel);
    coarse_index = -1;
    for (int i = 0; i < 64; i++) if (sel[i]) coarse_index = i;
endfunction

function automatic int fine_count(input logic [15:0] code);
    fine_count = 0;
    for (int i = 0; i < 16; i++) fine_count += code[i];
endfunction

// printed once reset is released: before that the logic's outputs are still unknown
always @(posedge clk_logic)
    if (rst_n) begin
        $display("CODE %0d coarse=%0d fine=%0d next=%0d lock=%0d early=%0d late=%0d handoff=%0d cal_error=%0d",
                 $time, coarse_index(coarse_sel), fine_count(fine_code), fine_count(fine_next), lock,
                 pd_early, pd_late, handoff, cal_error);
        $fflush;
    end

// every decision of TRACK, read by hierarchy because dll_ctrl has no port for it
always @(posedge clk_logic)
    if (rst_n && controller.seq.state_q == 3'd4 && controller.seq.decide) begin
        $display("DECIDE %0d coarse=%0d fine=%0d early=%0d late=%0d lock=%0d",
                 $time, coarse_index(coarse_sel), fine_count(fine_code), pd_early, pd_late, lock);
        $fflush;
    end

always @(lock)
    if (rst_n && !$isunknown(lock)) mark(lock ? "lock_asserted" : "lock_dropped");

// REGISTER SEQUENCE
task automatic cycles(input int count);
    repeat (count) @(posedge clk_logic);
    #100;
endtask

task automatic write(input logic [2:0] address, input int value);
    reg_addr = address;
    reg_wdata = value[7:0];
    reg_write = 1'b1;
    cycles(1);
    reg_write = 1'b0;
endtask

// flushed, so that a run in progress shows how far it got
task automatic mark(input string name);
    $display("MARK %0d %s", $time, name);
    $fflush;
endtask

task automatic finish_run;
    mark("done");
    done = 1'b1;
    forever cycles(1);
endtask

// Force from reset. A run from uic starts with the line empty, so it joins RESET at its tag-reset
// step: the synchroniser's release, the three register writes and the first drain cycle are set by
// hierarchy at the reset release, which saves three logic cycles of transistor run. RESET then
// resets the tag pointers and applies the forced codes at the next edge and goes to FORCE, so the
// force is released in that same edge, and TRACK starts one cycle later from the forced codes.
task automatic start_forced(input int coarse, input int fine);
    int waited;
    rst_n = 1'b0;
    #1000;
    rst_n = 1'b1;
    controller.reset_sync.stages = 2'b11;
    controller.regs.force_coarse = coarse[5:0];
    controller.regs.fine_written = fine[4:0];
    controller.regs.force_codes  = 1'b1;
    controller.seq.step_q = 4'(controller.seq.DRAIN_CYCLES - 1);
    mark("reset_released");
    waited = 0;
    while (!tag_reset && waited < 8) begin
        cycles(1);
        waited++;
    end
    write(CTRL, ENABLE);
    if (coarse_index(coarse_sel) == coarse && fine_count(fine_code) == fine && !handoff)
        mark("forced");
    else
        mark("not_forced");
    mark("released");
endtask

// The update counter is preset once TRACK is entered, so that the first decision comes COUNTER_PRESET
// edges later. At 1 its sample is retimed at the edge after TRACK is entered, from a ref edge whose fb
// edge was launched after the forced codes reached the line at every corner. At 0 the retimed sample at
// ss came from a ref edge before the codes arrived, through the logic's 1 ns clock-to-output and a
// 5 ns path, so the first decision read the empty line's late.
task automatic preset_counter;
    int waited;
    waited = 0;
    while (controller.seq.state_q != 3'd4 && waited < 4) begin
        cycles(1);
        waited++;
    end
    if (controller.seq.state_q == 3'd4) begin
        controller.seq.timer_q = 4'(COUNTER_PRESET);
        mark("counter_preset");
    end else begin
        mark("no_track");
    end
endtask
