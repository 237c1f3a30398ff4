`timescale 1ps/1ps

module tb_loop;

    // DUT
    logic        clk_logic = 1'b0;
    logic        rst_n = 1'b0;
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

    // PLANT
    real period = 1666.667;     // input period, ps
    real d_fixed = 1350.0;      // path delay at coarse 0 and fine 0
    real coarse_step = 100.0;
    real fine_step = 100.0 / 11.0;
    real half_window = 100.0 / 11.0;
    real pd_offset = 0.0;
    real drift = 0.0;           // ps a logic cycle
    int  latency = 1;           // logic cycles from the code flops to the PD sample, less one
    int  tdc_mode = 0;          // 0 measured, 1 no feedback edge, 2 out of range, 3 zero first, 4 zero first and 71

    always begin
        #(2.0 * period) clk_logic = ~clk_logic;
    end

    function automatic int ones(input logic [63:0] bits);
        ones = 0;
        for (int i = 0; i < 64; i++) ones += bits[i];
    endfunction

    function automatic int coarse_index(input logic [63:0] sel);
        coarse_index = -1;
        for (int i = 0; i < 64; i++) if (sel[i]) coarse_index = i;
    endfunction

    function automatic real wrap(input real value);
        real r;
        r = value - period * $floor(value / period);
        if (r > period / 2.0) r = r - period;
        return r;
    endfunction

    // The tag sends the new fine code with the first edge of the new coarse code.
    function automatic real line_delay();
        int fine;
        fine = handoff ? ones({48'd0, fine_next}) : ones({48'd0, fine_code});
        return coarse_index(coarse_sel) * coarse_step + fine * fine_step;
    endfunction

    function automatic real phase_error();
        return wrap(d_fixed + line_delay());
    endfunction

    // codes 9 and 10 decode to the same step, so the code skips 10
    task automatic encode(input int steps, output logic [3:0] count, output logic [8:0] phase);
        int turns, rest, code;
        turns = steps / 17;
        rest = steps % 17;
        code = (rest <= 9) ? rest : rest + 1;
        count = turns[3:0];
        if (code == 0)      phase = 9'h1FF;
        else if (code <= 9) phase = 9'h1FF << code;
        else                phase = (9'd1 << (code - 9)) - 9'd1;
    endtask

    real history [0:7];
    bit  active [0:7];
    logic arm_last = 1'b0;
    int  tdc_wait = -1;
    int  interval_steps1, interval_steps2;
    localparam int TDC_SHORT = 3;

    always @(negedge clk_logic) begin
        d_fixed = d_fixed + drift;

        // PD behind the loop latency, quiet while the line drains
        for (int i = 7; i > 0; i--) begin
            history[i] = history[i - 1];
            active[i] = active[i - 1];
        end
        history[0] = line_delay();
        active[0] = coarse_sel != 64'd0;
        if (active[latency]) begin
            pd_early <= wrap(d_fixed + history[latency]) < pd_offset - half_window;
            pd_late  <= wrap(d_fixed + history[latency]) > pd_offset + half_window;
        end

        // TDC from the feedback edge to the first and second reference edges
        if (tdc_arm && !arm_last) begin
            real interval;
            interval = period - (d_fixed + line_delay() - period * $floor((d_fixed + line_delay()) / period));
            // the transistor TDC reads about 3 steps short, which the reset offset of +3 restores
            interval_steps1 = $rtoi($floor(interval / coarse_step)) - TDC_SHORT;
            interval_steps2 = $rtoi($floor((interval + period) / coarse_step)) - TDC_SHORT;
            if (interval_steps1 < 1) interval_steps1 = (tdc_mode == 3) ? 0 : 1;
            tdc_count1 <= 4'd0;
            tdc_count2 <= 4'd0;
            tdc_phase1 <= 9'h1FF;
            tdc_phase2 <= 9'h1FF;
            tdc_wait = 1;
        end else if (tdc_wait == 0) begin
            logic [3:0] c1, c2;
            logic [8:0] p1, p2;
            encode(interval_steps1, c1, p1);
            encode(interval_steps2, c2, p2);
            if (tdc_mode == 1) begin
                c1 = 4'd0; c2 = 4'd0; p1 = 9'h1FF; p2 = 9'h1FF;
            end else if (tdc_mode == 2) begin
                c1 = 4'd4; c2 = 4'd5; p1 = 9'h1FF; p2 = 9'h1FF;
            end else if (tdc_mode == 4) begin
                c1 = 4'd0; c2 = 4'd4; p1 = 9'h1FF; p2 = 9'h1FF;
            end
            tdc_count1 <= c1;
            tdc_count2 <= c2;
            tdc_phase1 <= p1;
            tdc_phase2 <= p2;
        end
        if (tdc_wait >= 0) tdc_wait--;
        arm_last = tdc_arm;
    end

    // CHECKS
    string name;
    int errors = 0;
    int cycles = 0;
    int handoffs_up = 0, handoffs_down = 0, lost_rises = 0, lock_falls = 0;
    int tag_pulses = 0, arm_rises = 0, handoff_length = 0;
    int drains = 0, zero_run = 0, change_gap = 0, shortest_gap = 1000;
    int k_up = 11, k_down = 11;     // KRATIO pages as written
    int up_fine = -1, down_fine = -1;
    bit k_learnt = 1'b0;            // K correction on, hand-off codes not predicted
    bit tag_in_drain = 1'b0;
    bit watch_phase = 1'b0;
    real phase_limit = 30.0;
    real worst_phase = 0.0;
    logic [63:0] coarse_last = '0;
    logic [15:0] fine_last = '0, next_last = '0;
    logic handoff_last = 1'b0, lock_last = 1'b0, lost_last = 1'b0, tag_last = 1'b0, arm_seen = 1'b0;
    real delay_last = 0.0;

    task automatic fail(input string message);
        errors++;
        if (errors <= 12) $display("FAIL %s: %s at cycle %0d", name, message, cycles);
    endtask

    function automatic bit thermometer(input logic [15:0] code);
        int n;
        n = ones({48'd0, code});
        return code == 16'((32'd1 << n) - 1);
    endfunction

    always @(negedge clk_logic) if (rst_n) begin
        cycles++;

        if ((^{reg_rdata, cal_error, lost, lock, tdc_arm, tag_reset, handoff,
               fine_next, fine_code, coarse_sel}) === 1'bx)
            fail("unknown output");

        // code format
        if (ones(coarse_sel) > 1) fail("coarse_sel not one-hot");
        if (!thermometer(fine_code) || !thermometer(fine_next)) fail("fine code not a thermometer");
        if (!handoff && fine_next !== fine_code) fail("fine_next differs from fine_code outside a hand-off");

        // hand-off protocol
        if (handoff && !handoff_last) begin
            handoff_length = 1;
            if (fine_code !== fine_last) fine_code_moved();
            if (coarse_index(coarse_sel) > coarse_index(coarse_last)) handoffs_up++;
            else handoffs_down++;
            if (state() == 4) begin
                if (!k_learnt) check_ratio();
                if (coarse_index(coarse_sel) > coarse_index(coarse_last)) up_fine = ones({48'd0, fine_next});
                else down_fine = ones({48'd0, fine_next});
            end
        end else if (handoff) begin
            handoff_length++;
            if (coarse_sel !== coarse_last || fine_code !== fine_last || fine_next !== next_last)
                fail("code changed during a hand-off");
        end else if (handoff_last) begin
            if (handoff_length < 2) fail("hand-off shorter than 2 logic cycles");
            if (fine_code !== next_last || coarse_sel !== coarse_last)
                fail("hand-off ended with a wrong code");
        end else if (coarse_sel !== coarse_last && coarse_sel != 0 && coarse_last != 0
                     && fine_code !== fine_last) begin
            fail("coarse and fine changed together without a hand-off");
        end
        if (lock_last && lock && coarse_sel != 0 && coarse_last != 0) begin
            real jump;
            jump = line_delay() - delay_last;
            if (jump > 2.5 * fine_step || jump < -2.5 * fine_step)
                fail($sformatf("output edge moved %0.1f ps in one update", jump));
        end

        // drain, tag pointers and TDC
        if (tag_reset && (coarse_sel != 0 || coarse_last != 0))
            fail("tag_reset with the line not drained");
        if (tag_reset && !tag_last) tag_pulses++;
        if (coarse_sel == 0) begin
            zero_run++;
            if (tag_reset) tag_in_drain = 1'b1;
        end else if (coarse_last == 0) begin
            if (zero_run < 2 || !tag_in_drain) fail("line opened without a full drain and a tag reset");
            if (handoff) fail("line opened with handoff high");
            drains++;
            zero_run = 0;
            tag_in_drain = 1'b0;
        end else if (coarse_index(coarse_sel) < coarse_index(coarse_last) - 1) begin
            fail($sformatf("coarse code dropped %0d steps with edges in flight",
                           coarse_index(coarse_last) - coarse_index(coarse_sel)));
        end

        // decision spacing in TRACK
        change_gap++;
        if (coarse_sel !== coarse_last || fine_code !== fine_last) begin
            if (state() == 4 && !handoff && !handoff_last && change_gap < shortest_gap)
                shortest_gap = change_gap;
            change_gap = 0;
        end
        if (tdc_arm && !arm_seen) begin
            arm_rises++;
            if (coarse_sel != 64'd1 || fine_code != 16'd0) fail("TDC armed with the line off its minimum");
        end

        // status
        if (lost && !lost_last) lost_rises++;
        if (!lock && lock_last) lock_falls++;
        if (watch_phase && lock && coarse_sel != 0) begin
            real error;
            error = phase_error();
            if (error < 0.0) error = -error;
            if (error > worst_phase) worst_phase = error;
            if (error > phase_limit) fail($sformatf("phase error %0.1f ps in lock", error));
        end

        coarse_last = coarse_sel;
        fine_last = fine_code;
        next_last = fine_next;
        handoff_last = handoff;
        lock_last = lock;
        lost_last = lost;
        tag_last = tag_reset;
        arm_seen = tdc_arm;
        delay_last = line_delay();
    end

    task automatic fine_code_moved();
        fail("fine_code changed when a hand-off began");
    endtask

    // An up hand-off removes K_up fine steps and a down hand-off adds K_down.
    task automatic check_ratio();
        int expected;
        expected = coarse_index(coarse_sel) > coarse_index(coarse_last) ? 16 - k_up : k_down;
        if (ones({48'd0, fine_next}) != expected)
            fail($sformatf("hand-off from coarse %0d to %0d gave fine %0d, expected %0d",
                           coarse_index(coarse_last), coarse_index(coarse_sel),
                           ones({48'd0, fine_next}), expected));
    endtask

    // HOST PORT
    // Called at a falling edge, like every wait in this bench.
    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk_logic);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        reg_addr = address;
        @(negedge clk_logic);
        data = reg_rdata;
    endtask

    function automatic int state();
        return dut.seq.state_q;
    endfunction

    task automatic wait_state(input int code, input int limit);
        int count;
        count = 0;
        while (state() != code && count < limit) begin
            @(negedge clk_logic);
            count++;
        end
        if (state() != code) fail($sformatf("state %0d not reached", code));
    endtask

    // SEQUENCES
    task automatic reset_and_release();
        rst_n = 1'b0;
        repeat (2) @(negedge clk_logic);
        rst_n = 1'b1;
    endtask

    // Wait for lock and give the time taken in input cycles, or -1.
    task automatic wait_lock(input int limit, output int input_cycles);
        int count;
        count = 0;
        while (!lock && count < limit) begin
            @(negedge clk_logic);
            count++;
        end
        input_cycles = lock ? 4 * count : -1;
    endtask

    task automatic expect_lock(input int limit, input string what);
        int taken;
        wait_lock(limit, taken);
        if (taken < 0) fail({"no lock ", what});
        else $display("INFO %s: lock %s after %0d input cycles, coarse %0d fine %0d",
                      name, what, taken, coarse_index(coarse_sel), ones({48'd0, fine_code}));
    endtask

    task automatic run(input int count);
        repeat (count) @(negedge clk_logic);
    endtask

    task automatic hold_lock(input int count, input string what);
        int falls;
        falls = lock_falls;
        watch_phase = 1'b1;
        run(count);
        watch_phase = 1'b0;
        if (lock_falls != falls || !lock) fail({"lock dropped ", what});
    endtask

    // Drift one way and back, then check where the last hand-off each way left the fine code.
    task automatic learn_ratio(input real rate, input int slow_cycles, input int fast_cycles,
                               input int up_expected, input int down_expected);
        drift = rate;
        hold_lock(slow_cycles, "while the path slows");
        drift = -rate;
        hold_lock(fast_cycles, "while the path speeds up");
        drift = 0.0;
        if (handoffs_down < 3 || handoffs_up < 3)
            fail($sformatf("hand-offs down %0d up %0d, expected at least 3 each", handoffs_down, handoffs_up));
        if (up_fine != up_expected)
            fail($sformatf("last up hand-off to fine %0d, expected %0d", up_fine, up_expected));
        if (down_fine != down_expected)
            fail($sformatf("last down hand-off to fine %0d, expected %0d", down_fine, down_expected));
        if (lost_rises != 0) fail("lost raised during a slow drift");
        $display("INFO %s: %0d hand-offs down, %0d up, worst phase error %0.1f ps",
                 name, handoffs_down, handoffs_up, worst_phase);
    endtask

    task automatic expect_no_error();
        if (cal_error) fail("cal_error raised");
    endtask

    // Set COARSE, FINE and force, then wait for the forced codes on a line opened after a drain.
    task automatic force_codes(input int coarse, input int fine, input int limit);
        int waited;
        write_register(3'd2, coarse[7:0]);
        write_register(3'd3, fine[7:0]);
        write_register(3'd0, 8'h09);
        waited = 0;
        while (!(state() == 5 && coarse_index(coarse_sel) == coarse && ones({48'd0, fine_code}) == fine)
               && waited < limit) begin
            @(negedge clk_logic);
            waited++;
        end
        if (waited >= limit) fail($sformatf("forced codes %0d and %0d not applied", coarse, fine));
        if (handoff) fail("forced codes applied with handoff high");
    endtask

    task automatic cold_start(input int limit);
        int taken;
        reset_and_release();
        wait_lock(limit, taken);
        if (taken < 0) fail("no lock from cold start");
        else if (taken > 200) fail($sformatf("cold start took %0d input cycles", taken));
        else $display("INFO %s: lock after %0d input cycles from reset, coarse %0d fine %0d",
                      name, taken, coarse_index(coarse_sel), ones({48'd0, fine_code}));
        expect_no_error();
    endtask

    // CASES
    string cases [19] = '{"cold600", "cold300", "cold300ff", "drift", "retune", "restart", "nofb", "range",
                          "dither", "fine16", "force", "force_during_cal", "force_drop", "update_clamp",
                          "kratio", "kcorrect", "firstzero", "firstzero_range", "kslow"};
    int which;

    initial begin
        int tags, arms, value, taken, drained, downs;
        logic [7:0] live_coarse, live_fine, data;
        bit seen;

        if (!$value$plusargs("case=%s", name)) name = "cold600";
        for (int i = 0; i < 8; i++) begin
            history[i] = 0.0;
            active[i] = 1'b0;
        end

        which = -1;
        foreach (cases[i]) if (name == cases[i]) which = i;
        case (which)
            0: begin  // cold600
                cold_start(60);
                hold_lock(200, "after cold start");
            end

            1: begin  // cold300
                // slow corner steps and the longer latency
                period = 3333.333;
                coarse_step = 170.0;
                fine_step = 170.0 / 11.0;
                half_window = fine_step;
                d_fixed = 1800.0;
                latency = 2;
                phase_limit = 2.5 * fine_step;
                cold_start(60);
                hold_lock(200, "after cold start");
            end

            2: begin  // cold300ff
                // the second reading would pass the line end, so the first is kept
                period = 3333.333;
                coarse_step = 60.0;
                fine_step = 60.0 / 11.0;
                half_window = fine_step;
                d_fixed = 3333.333 + 3333.333 - 10.5 * 60.0;
                phase_limit = 2.5 * fine_step;
                cold_start(60);
                if (dut.seq.reading1_q != 10) fail($sformatf("first reading %0d, expected 10", dut.seq.reading1_q));
                hold_lock(200, "after cold start");
            end

            3: begin  // drift
                // K correction off, so every hand-off uses the K written
                fine_step = 100.0 / 12.0;
                half_window = fine_step;
                cold_start(60);
                write_register(3'd0, 8'h01);
                drift = 0.6;
                hold_lock(700, "while the path slows");
                drift = -0.6;
                hold_lock(1400, "while the path speeds up");
                drift = 0.0;
                if (handoffs_down < 2 || handoffs_up < 2)
                    fail($sformatf("hand-offs down %0d up %0d, expected at least 2 each",
                                   handoffs_down, handoffs_up));
                if (lost_rises != 0) fail("lost raised during a slow drift");
                $display("INFO %s: %0d hand-offs down, %0d up, worst phase error %0.1f ps",
                         name, handoffs_down, handoffs_up, worst_phase);
            end

            4: begin  // retune
                cold_start(60);
                run(30);
                tags = tag_pulses;
                arms = arm_rises;
                period = 1724.138;
                run(2);
                wait (lost === 1'b1 || cycles > 2000);
                if (!lost) fail("lost not raised after 600 to 580 MHz");
                expect_lock(200, "after 600 to 580 MHz");
                if (tag_pulses != tags || arm_rises != arms) fail("retune went through a restart");
                if (lost) fail("lost still set after relock");
                hold_lock(200, "at 580 MHz");
            end

            5: begin  // restart
                period = 3333.333;
                coarse_step = 60.0;
                fine_step = 60.0 / 11.0;
                half_window = fine_step;
                d_fixed = 3546.0;
                latency = 2;
                phase_limit = 2.5 * fine_step;
                cold_start(60);
                if (coarse_index(coarse_sel) < 48) fail("lock not at a high coarse code");
                run(20);
                tags = tag_pulses;
                arms = arm_rises;
                d_fixed = d_fixed - 1000.0;
                wait (lost === 1'b1 || cycles > 2000);
                if (!lost) fail("lost not raised after the jump");
                expect_lock(300, "after the jump");
                if (tag_pulses != tags + 1 || arm_rises != arms + 1)
                    fail("relock did not pass through RESET and TDC");
                if (coarse_index(coarse_sel) > 20) fail("relock not at the lower code");
                expect_no_error();
                hold_lock(200, "after the restart");
            end

            6: begin  // nofb
                tdc_mode = 1;
                reset_and_release();
                run(40);
                if (!cal_error) fail("cal_error not raised without a feedback edge");
                seen = 1'b0;
                for (int i = 0; i < 100; i++) begin
                    @(negedge clk_logic);
                    if (coarse_sel != 64'd1 || fine_code != 16'd0 || tdc_arm || lock) seen = 1'b1;
                end
                if (seen) fail("codes moved after cal_error");
                tdc_mode = 0;
                write_register(3'd0, 8'h03);
                run(2);
                if (cal_error) fail("cal_error not cleared by restart");
                expect_lock(60, "after restart");
                expect_no_error();
            end

            7: begin  // range
                tdc_mode = 2;
                reset_and_release();
                run(40);
                if (!cal_error) fail("cal_error not raised for a reading of 71 steps");
                seen = 1'b0;
                for (int i = 0; i < 100; i++) begin
                    @(negedge clk_logic);
                    if (coarse_sel != 64'd1 || fine_code != 16'd0 || lock) seen = 1'b1;
                end
                if (seen) fail("codes moved after cal_error");
                read_register(3'd6, live_coarse);
                if (live_coarse != 8'd71) fail($sformatf("TDC register reads %0d, expected 71", live_coarse));
            end

            8: begin  // dither
                // a window closed by the PD offset never reports inside
                half_window = 0.0;
                pd_offset = 0.3 * fine_step;
                phase_limit = 1.5 * fine_step;
                reset_and_release();
                expect_lock(60, "with a closed window");
                expect_no_error();
                hold_lock(300, "while dithering");
                if (lost_rises != 0) fail("lost raised while dithering");
            end

            9: begin  // fine16
                // reading 4 steps short, so COARSE ends low and the search ends at fine 16
                reset_and_release();
                write_register(3'd7, 8'hF1);  // offset -1, four below the reset value
                wait_state(4, 200);
                if (ones({48'd0, fine_code}) != 16) fail($sformatf("search ended at fine %0d, expected 16",
                                                                  ones({48'd0, fine_code})));
                expect_lock(60, "after a search ending at fine 16");
                expect_no_error();
                hold_lock(100, "after the search");
            end

            10: begin  // force
                // the register sequence of the transistor loop bench
                rst_n = 1'b0;
                run(2);
                rst_n = 1'b1;
                force_codes(19, 6, 12);
                run(2);
                write_register(3'd0, 8'h01);
                if (coarse_sel != 64'd1 << 19 || fine_code != 16'h003F) fail("preset codes 19 and 6 not held");
                expect_lock(40, "after the preset");
                if (arm_rises != 0) fail("calibration ran after a forced preset");
                hold_lock(40, "after the preset");

                // forced 3 fine steps off and released
                read_register(3'd2, live_coarse);
                read_register(3'd3, live_fine);
                drained = drains;
                tags = tag_pulses;
                force_codes(live_coarse, live_fine + 3, 12);
                if (lock) fail("lock held while forced");
                if (drains != drained + 1 || tag_pulses != tags + 1) fail("force did not drain the line");
                run(2);

                // a new code under force drains again
                write_register(3'd3, live_fine + 8'd2);
                wait_state(0, 3);
                wait_state(5, 6);
                if (ones({48'd0, fine_code}) != live_fine + 2) fail("second forced fine code not applied");
                if (drains != drained + 2 || tag_pulses != tags + 2) fail("a new forced code did not drain the line");
                run(2);
                write_register(3'd0, 8'h01);
                expect_lock(40, "after the forced offset");
                hold_lock(60, "after the forced offset");
                if (arm_rises != 0) fail("calibration ran after the forced offset");
            end

            11: begin  // force_during_cal
                // register writes without force leave the calibration alone
                reset_and_release();
                wait_state(1, 20);
                write_register(3'd2, 8'd40);
                write_register(3'd3, 8'd2);
                expect_lock(60, "with register writes during calibration");
                if (coarse_index(coarse_sel) != 19) fail("calibration disturbed by register writes");

                // force takes over in the middle of a new calibration
                write_register(3'd2, 8'd19);
                write_register(3'd3, 8'd13);
                write_register(3'd0, 8'h03);
                wait_state(2, 40);
                // the load hand-off in progress finishes first, then the line drains
                write_register(3'd0, 8'h09);
                run(7);
                if (coarse_sel != 64'd1 << 19 || ones({48'd0, fine_code}) != 13)
                    fail("force did not take over during calibration");
                if (tdc_arm || lock) fail("calibration kept running under force");
                write_register(3'd0, 8'h01);
                expect_lock(40, "after release from a forced calibration");
                hold_lock(60, "after release");
            end

            12: begin  // force_drop
                // 13 coarse steps down from tracking at 600 MHz, then a down hand-off
                cold_start(60);
                hold_lock(40, "before the force");
                read_register(3'd2, live_coarse);
                if (live_coarse < 14) fail("lock too low for a 13-step drop");
                drained = drains;
                tags = tag_pulses;
                downs = handoffs_down;
                write_register(3'd2, live_coarse - 8'd13);
                write_register(3'd3, 8'd0);
                write_register(3'd0, 8'h09);
                seen = 1'b0;
                for (int i = 0; i < 4 && !seen; i++) begin
                    if (coarse_sel == 0) seen = 1'b1;
                    else @(negedge clk_logic);
                end
                if (!seen) fail("line not drained after the force");
                read_register(3'd1, data);
                if (data[6:4] != 3'd0) fail($sformatf("STATUS state %0d during the drain", data[6:4]));
                wait_state(5, 6);
                if (coarse_index(coarse_sel) != live_coarse - 13 || fine_code != 16'd0)
                    fail("forced codes not applied after the drain");
                if (drains != drained + 1 || tag_pulses != tags + 1)
                    fail("force did not pass through one drain and one tag reset");
                read_register(3'd2, data);
                if (data != live_coarse - 13) fail($sformatf("COARSE reads %0d under force", data));
                read_register(3'd1, data);
                if (data[6:4] != 3'd5 || data[2:0] != 3'd0)
                    fail($sformatf("STATUS reads %h under force", data));

                // released, late at fine 0, so the next decision hands off down
                write_register(3'd0, 8'h01);
                run(8);
                if (handoffs_down != downs + 1) fail("no down hand-off after the release");
                if (coarse_index(coarse_sel) != live_coarse - 14) fail("hand-off not one step below the forced code");
                expect_lock(400, "after the force and the hand-offs");
                expect_no_error();
                hold_lock(100, "after the forced drop");
            end

            13: begin  // update_clamp
                // U written as 1 tracks a drift with a decision every 3 cycles
                reset_and_release();
                write_register(3'd4, 8'h81);
                expect_lock(80, "with U written as 1");
                read_register(3'd4, data);
                if (data != 8'h83) fail($sformatf("UPDATE written 81 reads %h", data));
                drift = 0.6;
                shortest_gap = 1000;
                hold_lock(500, "with U written as 1");
                drift = 0.0;
                if (shortest_gap != 3) fail($sformatf("shortest gap between decisions %0d cycles, expected 3",
                                                      shortest_gap));
                if (handoffs_up < 1) fail("no hand-off during the drift");

                // every U value read back
                for (int u = 0; u < 16; u++) begin
                    write_register(3'd4, 8'h80 | u[7:0]);
                    read_register(3'd4, data);
                    if (data != (8'h80 | (u < 3 ? 8'd3 : u[7:0])))
                        fail($sformatf("UPDATE written %h reads %h", 8'h80 | u[7:0], data));
                end
                write_register(3'd4, 8'h00);
                read_register(3'd4, data);
                if (data != 8'h03) fail($sformatf("UPDATE written 00 reads %h", data));
            end

            14: begin  // kratio
                // the CTRL writes below clear K correction, so the hand-offs use K as written
                reset_and_release();
                write_register(3'd5, 8'd10);
                write_register(3'd0, 8'h11);
                write_register(3'd5, 8'd12);
                read_register(3'd5, data);
                if (data != 8'd12) fail($sformatf("KRATIO page 1 reads %0d, expected 12", data));
                write_register(3'd0, 8'h01);
                read_register(3'd5, data);
                if (data != 8'd10) fail($sformatf("KRATIO page 0 reads %0d, expected 10", data));
                k_up = 10;
                k_down = 12;
                expect_lock(80, "with K_up 10 and K_down 12");
                drift = 0.6;
                hold_lock(700, "while the path slows");
                drift = -0.6;
                hold_lock(1400, "while the path speeds up");
                drift = 0.0;
                if (handoffs_down < 2 || handoffs_up < 2)
                    fail($sformatf("hand-offs down %0d up %0d, expected at least 2 each",
                                   handoffs_down, handoffs_up));
                if (lost_rises != 0) fail("lost raised during a slow drift");
            end

            15: begin  // kcorrect
                // 12 fine steps to a coarse step, both K at their reset value of 11, correction on from reset
                fine_step = 100.0 / 12.0;
                half_window = fine_step;
                reset_and_release();
                k_learnt = 1'b1;
                expect_lock(80, "with K correction on");
                read_register(3'd0, data);
                if (data != 8'h21) fail($sformatf("CTRL reads %h, expected 21", data));
                learn_ratio(0.6, 700, 1400, 4, 12);
            end

            16: begin  // firstzero
                // the first ref edge comes less than a step after the ring start, so only the second counts
                tdc_mode = 3;
                reset_and_release();
                wait_state(2, 20);
                if (interval_steps1 != 0) fail($sformatf("first snapshot %0d steps, expected 0", interval_steps1));
                if (dut.seq.reading1_q != 3) fail($sformatf("first reading %0d, expected the offset of 3",
                                                            dut.seq.reading1_q));
                if (coarse_index(coarse_sel) != dut.seq.reading2_q - 1)
                    fail($sformatf("coarse loaded at %0d from a second reading of %0d",
                                   coarse_index(coarse_sel), dut.seq.reading2_q));
                expect_no_error();
                expect_lock(60, "after a zero first snapshot");
                hold_lock(200, "after a zero first snapshot");
            end

            17: begin  // firstzero_range
                tdc_mode = 4;
                reset_and_release();
                run(40);
                if (!cal_error) fail("cal_error not raised for a zero first reading and a second of 71 steps");
                seen = 1'b0;
                for (int i = 0; i < 100; i++) begin
                    @(negedge clk_logic);
                    if (coarse_sel != 64'd1 || fine_code != 16'd0 || tdc_arm || lock) seen = 1'b1;
                end
                if (seen) fail("codes moved after cal_error");
                write_register(3'd0, 8'h11);
                read_register(3'd6, data);
                if (data != 8'd71) fail($sformatf("TDC page 1 reads %0d, expected 71", data));
            end

            18: begin  // kslow
                // ff's 10.1 fine steps to a coarse step, K at 11 from reset, a drift of a thirtieth of a step a decision
                fine_step = 100.0 / 10.1;
                half_window = fine_step;
                reset_and_release();
                k_learnt = 1'b1;
                expect_lock(80, "with K correction on");
                learn_ratio(0.1, 4000, 8000, 6, 10);
            end

            default: fail("unknown case");
        endcase

        if (errors == 0) $display("PASS %s", name);
        else $display("FAIL %s: %0d checks failed", name, errors);
        $finish;
    end

    // A run that hangs fails instead of stopping the suite.
    initial begin
        #(400_000_000);
        fail("time-out");
        $display("FAIL %s: time-out", name);
        $finish;
    end

endmodule
