// Start-up sequencer, code search, tracking with coarse hand-off, and lock detection.
`timescale 1ps/1ps

module dll_seq #(
    parameter int DRAIN_CYCLES      = 2,   // line empties in 13 ns, longer than the ss line at full code
    parameter int TDC_CYCLES        = 4,
    parameter int RESTART_DECISIONS = 16
) (
    input  logic        clk,
    input  logic        rst_n,

    // CONTROL
    input  logic        enable,
    input  logic        restart,
    input  logic        hold,
    input  logic        force_codes,
    input  logic        k_correct,
    input  logic [5:0]  force_coarse,
    input  logic [4:0]  force_fine,
    input  logic [3:0]  update_interval,
    input  logic [3:0]  loss_count,
    input  logic [4:0]  k_up,
    input  logic [4:0]  k_down,
    input  logic [4:0]  tdc_turn,
    input  logic signed [2:0] tdc_offset,
    input  logic [5:0]  min_start,

    // PHASE DETECTOR AND TDC
    input  logic        pd_early,
    input  logic        pd_late,
    input  logic [3:0]  tdc_count1,
    input  logic [3:0]  tdc_count2,
    input  logic [8:0]  tdc_phase1,
    input  logic [8:0]  tdc_phase2,

    // LINE
    output logic        tdc_arm,
    output logic [63:0] coarse_sel,
    output logic [15:0] fine_code,
    output logic [15:0] fine_next,
    output logic        handoff,
    output logic        tag_reset,

    // STATUS
    output logic        lock,
    output logic        lost,
    output logic        cal_error,
    output logic        busy,
    output logic [2:0]  state,
    output logic [5:0]  coarse,
    output logic [4:0]  fine,
    output logic [7:0]  reading1,
    output logic [7:0]  reading2
);

    // STATES
    localparam logic [2:0] ST_RESET  = 3'd0;
    localparam logic [2:0] ST_TDC    = 3'd1;
    localparam logic [2:0] ST_COARSE = 3'd2;
    localparam logic [2:0] ST_FINE   = 3'd3;
    localparam logic [2:0] ST_TRACK  = 3'd4;
    localparam logic [2:0] ST_FORCE  = 3'd5;
    localparam logic [2:0] ST_HALT   = 3'd6;
    localparam logic [2:0] ST_IDLE   = 3'd7;

    localparam logic [1:0] DIR_NONE  = 2'd0;
    localparam logic [1:0] DIR_EARLY = 2'd1;
    localparam logic [1:0] DIR_LATE  = 2'd2;

    localparam logic [5:0] COARSE_MAX = 6'd63;
    localparam logic [4:0] FINE_MAX   = 5'd16;
    localparam logic [4:0] FINE_FIRST = 5'd8;

    function automatic [15:0] thermometer(input logic [4:0] n);
        thermometer = (n >= FINE_MAX) ? 16'hFFFF : ((16'd1 << n) - 16'd1);
    endfunction

    // REGISTERS
    logic [2:0] state_q, state_n;
    logic [3:0] step_q, step_n;           // sub-steps of RESET and TDC
    logic [3:0] timer_q, timer_n;         // cycles to the next decision
    logic [5:0] coarse_q, coarse_n;
    logic [4:0] fine_q, fine_n;
    logic [4:0] pending_q, pending_n;     // fine code swapped in at the end of a hand-off
    logic       busy_q, busy_n;
    logic       half_q, half_n;           // first cycle of a hand-off done
    logic       drain_q, drain_n;
    logic       arm_q, arm_n;
    logic       tag_n;
    logic [4:0] low_q, low_n;             // fine search bounds, low and high + 1
    logic [4:0] high_q, high_n;
    logic [2:0] tries_q, tries_n;
    logic [1:0] dir_q, dir_n;
    logic [4:0] run_q, run_n;
    logic [4:0] since_q, since_n;
    logic       lock_q, lock_n;
    logic       lost_q, lost_n;
    logic       error_q, error_n;
    logic       away_q, away_n;           // lock lost and window not yet regained
    logic       again_q, again_n;         // restart waiting for a hand-off to finish
    logic [1:0] watch_q, watch_n;         // direction of the hand-off being judged
    logic [1:0] after_q, after_n;         // decisions that way right after it
    logic       settled_q, settled_n;     // an in-window decision since
    logic [11:0] gap_q, gap_n;            // decisions since the last one out of the window
    logic [11:0] pace_q, pace_n;          // that count at the hand-off
    logic [1:0] last_q, last_n;           // direction of the last decision out of the window
    logic signed [2:0] up_adjust_q, up_adjust_n;
    logic signed [2:0] down_adjust_q, down_adjust_n;
    logic [7:0] reading1_q, reading1_n;
    logic [7:0] reading2_q, reading2_n;

    // DECODE OF CONTROLS
    logic [3:0] interval_m1;
    logic [4:0] loss_limit;
    logic       early, late, in_window, decide;
    logic       force_new;

    // U is at least 3, because the register block clamps it on write.
    assign interval_m1 = update_interval - 4'd1;
    assign loss_limit  = (loss_count == 4'd0) ? 5'd16 : {1'b0, loss_count};

    assign early  =  pd_early && !pd_late;
    assign late   =  pd_late  && !pd_early;
    assign in_window = !pd_early && !pd_late;
    assign decide = (timer_q == 4'd0) && !hold && !busy_q;

    // Forced codes are applied only to a drained line. A drop of 6 coarse steps or more
    // with edges in flight can merge two pulses (ss) and slip the tag pointers.
    assign force_new = force_codes &&
                       (state_q != ST_FORCE || force_coarse != coarse_q || force_fine != fine_q);

    // HAND-OFF RATIOS
    // K as written plus the learnt correction (-3 to +3), held to 1..16
    logic signed [2:0] up_plus, up_minus, down_plus, down_minus;
    logic signed [6:0] k_up_sum, k_down_sum;
    logic [4:0]        k_up_used, k_down_used;

    assign up_plus     = (up_adjust_q == 3'sd3) ? up_adjust_q : up_adjust_q + 3'sd1;
    assign up_minus    = (up_adjust_q == -3'sd3) ? up_adjust_q : up_adjust_q - 3'sd1;
    assign down_plus   = (down_adjust_q == 3'sd3) ? down_adjust_q : down_adjust_q + 3'sd1;
    assign down_minus  = (down_adjust_q == -3'sd3) ? down_adjust_q : down_adjust_q - 3'sd1;

    assign k_up_sum    = $signed({2'b00, k_up}) + up_adjust_q;
    assign k_down_sum  = $signed({2'b00, k_down}) + down_adjust_q;
    assign k_up_used   = (k_up_sum < 7'sd1) ? 5'd1 : ((k_up_sum > 7'sd16) ? FINE_MAX : k_up_sum[4:0]);
    assign k_down_used = (k_down_sum < 7'sd1) ? 5'd1 : ((k_down_sum > 7'sd16) ? FINE_MAX : k_down_sum[4:0]);

    // HAND-OFF VERDICT
    // Under a steady drift the decisions from one exit of the window to the next are one fine step
    // of drift. Counted from a hand-off to the next exit that is not one of the n steps the same way
    // right after it, and divided by the count before it, they give n + r, where r is the edge's
    // move at the hand-off in fine steps, positive the way the detector asked. K is raised for r
    // over half a step and lowered for r under minus half a step.
    localparam logic [11:0] GAP_MAX = 12'hFFF;

    logic [11:0] gap_next;
    logic [14:0] gap_twice, pace_low, pace_high;
    logic        same_way, other_way;

    assign gap_next  = (gap_q == GAP_MAX) ? GAP_MAX : gap_q + 12'd1;
    assign gap_twice = {2'b00, gap_next, 1'b0};
    assign pace_high = (after_q == 2'd0) ? {3'b000, pace_q} :
                       (after_q == 2'd1) ? {3'b000, pace_q} + {2'b00, pace_q, 1'b0} :
                                           {3'b000, pace_q} + {1'b0, pace_q, 2'b00};
    assign pace_low  = (after_q == 2'd1) ? {3'b000, pace_q} : {3'b000, pace_q} + {2'b00, pace_q, 1'b0};
    assign same_way  = (watch_q == DIR_EARLY && early) || (watch_q == DIR_LATE && late);
    assign other_way = (watch_q == DIR_EARLY && late) || (watch_q == DIR_LATE && early);

    // TDC DECODE
    logic               decoded_no_edge1, decoded_no_edge2;
    logic signed [10:0] decoded_steps1, decoded_steps2;
    logic               no_edge1, no_edge2;
    logic signed [10:0] steps1, steps2;
    logic               no_feedback;
    logic               use_second;
    logic signed [10:0] seed;

    dll_tdc_decode decode1 (
        .count(tdc_count1), .phase(tdc_phase1), .turn(tdc_turn), .offset(tdc_offset),
        .no_edge(decoded_no_edge1), .steps(decoded_steps1)
    );

    dll_tdc_decode decode2 (
        .count(tdc_count2), .phase(tdc_phase2), .turn(tdc_turn), .offset(tdc_offset),
        .no_edge(decoded_no_edge2), .steps(decoded_steps2)
    );

    // The decoded readings are registered, which keeps the multiply by the turn off the path into the
    // codes (it missed the period at the slow Liberty corner). The snapshots settle about one logic
    // cycle after tdc_arm rises, so the register holds them from the third clock edge of the pass on.
    // The register and the readings are read only in the pass, so their clock runs only while
    // tdc_arm is high (and through reset).
    logic tdc_clk;

    dll_clock_gate tdc_gate (.clk(clk), .enable(arm_q || !rst_n), .gated_clk(tdc_clk));

    always_ff @(posedge tdc_clk or negedge rst_n) begin
        if (!rst_n) begin
            no_edge1 <= 1'b1;
            no_edge2 <= 1'b1;
            steps1   <= 11'sd0;
            steps2   <= 11'sd0;
        end else begin
            no_edge1 <= decoded_no_edge1;
            no_edge2 <= decoded_no_edge2;
            steps1   <= decoded_steps1;
            steps2   <= decoded_steps2;
        end
    end

    // A zero first snapshot alone is a ref edge less than a step after fb, so the second is taken and
    // range checked. Otherwise the second is taken for headroom only when it still fits the line.
    assign no_feedback = no_edge1 && no_edge2;
    assign use_second  = no_edge1 ||
                         ((steps1 < $signed({5'd0, min_start})) && (steps2 <= 11'sd63) && !no_edge2);
    assign seed       = use_second ? steps2 : steps1;

    logic [5:0] seed_code;
    logic [7:0] clamped1, clamped2;

    assign seed_code = (seed > 11'sd1) ? seed[5:0] - 6'd1 : 6'd0;
    assign clamped1  = (steps1 < 0) ? 8'd0 : ((steps1 > 11'sd255) ? 8'd255 : steps1[7:0]);
    assign clamped2  = (steps2 < 0) ? 8'd0 : ((steps2 > 11'sd255) ? 8'd255 : steps2[7:0]);

    // CODE CHANGE REQUEST
    logic       request;
    logic [5:0] request_coarse;
    logic [4:0] request_fine;

    // search step
    logic [4:0] next_low, next_high, final_fine;
    logic [5:0] span;
    logic [4:0] trial;
    logic       go_reset;
    logic       k_short, k_long;          // verdict on the last hand-off

    assign span  = {1'b0, next_low} + {1'b0, next_high} - 6'd1;
    assign trial = span[5:1];

    // NEXT STATE
    always_comb begin
        state_n    = state_q;
        step_n     = step_q;
        timer_n    = (timer_q != 4'd0) ? timer_q - 4'd1 : 4'd0;
        coarse_n   = coarse_q;
        fine_n     = fine_q;
        pending_n  = pending_q;
        busy_n     = busy_q;
        half_n     = half_q;
        drain_n    = drain_q;
        arm_n      = arm_q;
        tag_n      = 1'b0;
        low_n      = low_q;
        high_n     = high_q;
        tries_n    = tries_q;
        dir_n      = dir_q;
        run_n      = run_q;
        since_n    = since_q;
        lock_n     = lock_q;
        lost_n     = lost_q;
        error_n    = error_q;
        away_n     = away_q;
        again_n    = again_q || restart;
        watch_n    = watch_q;
        after_n    = after_q;
        settled_n  = settled_q;
        gap_n      = gap_q;
        pace_n     = pace_q;
        last_n     = last_q;
        up_adjust_n   = up_adjust_q;
        down_adjust_n = down_adjust_q;
        k_short       = 1'b0;
        k_long        = 1'b0;
        reading1_n = reading1_q;
        reading2_n = reading2_q;

        go_reset       = 1'b0;
        request        = 1'b0;
        request_coarse = coarse_q;
        request_fine   = fine_q;
        next_low       = low_q;
        next_high      = high_q;
        final_fine     = fine_q;

        if (busy_q) begin
            // hand-off, two cycles with the new coarse code before the fine code follows
            if (half_q) begin
                fine_n  = pending_q;
                busy_n  = 1'b0;
                half_n  = 1'b0;
                timer_n = interval_m1;
            end else begin
                half_n = 1'b1;
            end

        end else if (state_q == ST_RESET) begin
            // drain, reset the tag pointers, then open the shortest path
            step_n = step_q + 4'd1;
            if (step_q == DRAIN_CYCLES - 1) tag_n = 1'b1;
            if (step_q == DRAIN_CYCLES) begin
                drain_n = 1'b0;
                step_n  = 4'd0;
                if (force_codes) begin
                    state_n   = ST_FORCE;
                    coarse_n  = force_coarse;
                    fine_n    = force_fine;
                    pending_n = force_fine;
                end else if (!enable) begin
                    state_n = ST_IDLE;
                end else begin
                    state_n = ST_TDC;
                    arm_n   = 1'b1;
                end
            end

        end else if (restart || again_q || force_new ||
                     (!enable && !force_codes && state_q != ST_IDLE)) begin
            go_reset = 1'b1;

        end else if (force_codes) begin
            // forced codes held

        end else begin
            case (state_q)
                ST_IDLE: if (enable) begin
                    state_n = ST_TDC;
                    step_n  = 4'd0;
                    arm_n   = 1'b1;
                end

                ST_TDC: begin
                    step_n = step_q + 4'd1;
                    if (step_q == TDC_CYCLES - 1) begin
                        arm_n      = 1'b0;
                        step_n     = 4'd0;
                        reading1_n = clamped1;
                        reading2_n = clamped2;
                        if (no_feedback || seed > 11'sd63) begin
                            state_n = ST_HALT;
                            error_n = 1'b1;
                        end else begin
                            state_n        = ST_COARSE;
                            tries_n        = 3'd0;
                            request        = 1'b1;
                            request_coarse = seed_code;
                            request_fine   = FINE_MAX;
                        end
                    end
                end

                ST_COARSE: if (decide) begin
                    timer_n = interval_m1;
                    if (early) begin
                        if (coarse_q == COARSE_MAX) begin
                            state_n = ST_HALT;
                            error_n = 1'b1;
                        end else begin
                            tries_n        = tries_q + 3'd1;
                            request        = 1'b1;
                            request_coarse = coarse_q + 6'd1;
                            if (tries_q == 3'd2) begin
                                state_n      = ST_FINE;
                                tries_n      = 3'd0;
                                low_n        = 5'd0;
                                high_n       = FINE_MAX + 5'd1;
                                request_fine = FINE_FIRST;
                            end
                        end
                    end else if (late) begin
                        state_n      = ST_FINE;
                        tries_n      = 3'd0;
                        low_n        = 5'd0;
                        high_n       = FINE_MAX + 5'd1;
                        request      = 1'b1;
                        request_fine = FINE_FIRST;
                    end else if (in_window) begin
                        state_n = ST_TRACK;
                        lock_n  = 1'b1;
                        lost_n  = 1'b0;
                        dir_n   = DIR_NONE;
                        run_n   = 5'd0;
                    end
                end

                ST_FINE: if (decide) begin
                    timer_n = interval_m1;
                    if (in_window) begin
                        state_n = ST_TRACK;
                        lock_n  = 1'b1;
                        lost_n  = 1'b0;
                        dir_n   = DIR_NONE;
                        run_n   = 5'd0;
                    end else if (early || late) begin
                        if (early) next_low  = fine_q + 5'd1;
                        else       next_high = fine_q;
                        low_n   = next_low;
                        high_n  = next_high;
                        tries_n = tries_q + 3'd1;
                        if (next_low >= next_high || tries_q == 3'd4) begin
                            final_fine = (next_low > FINE_MAX) ? FINE_MAX : next_low;
                            if ((early && next_low > FINE_MAX && coarse_q == COARSE_MAX) ||
                                (late && next_high == 5'd0 && coarse_q == 6'd0)) begin
                                state_n = ST_HALT;
                                error_n = 1'b1;
                            end else begin
                                state_n = ST_TRACK;
                                dir_n   = DIR_NONE;
                                run_n   = 5'd0;
                                if (final_fine != fine_q) begin
                                    request      = 1'b1;
                                    request_fine = final_fine;
                                end
                            end
                        end else begin
                            request      = 1'b1;
                            request_fine = trial;
                        end
                    end
                end

                ST_TRACK: if (decide) begin
                    timer_n = interval_m1;

                    // K correction
                    // A hand-off met in a slew (a phase step) is not judged, because the loop then
                    // goes on the same way whatever K is. Nor is one whose drift is too slow to count.
                    gap_n = (early || late) ? 12'd0 : gap_next;
                    if (early || late) last_n = early ? DIR_EARLY : DIR_LATE;
                    if (watch_q != DIR_NONE && !settled_q && same_way) gap_n = gap_next;
                    if (watch_q != DIR_NONE) begin
                        if (gap_next == GAP_MAX) begin
                            watch_n = DIR_NONE;
                        end else if (!settled_q) begin
                            if (same_way) begin
                                if (after_q == 2'd2) watch_n = DIR_NONE;
                                else                 after_n = after_q + 2'd1;
                            end else if (other_way) begin
                                k_short = 1'b1;
                                watch_n = DIR_NONE;
                            end else begin
                                settled_n = 1'b1;
                            end
                        end else if (same_way) begin
                            k_short = gap_twice > pace_high;
                            k_long  = after_q != 2'd0 && gap_twice < pace_low;
                            watch_n = DIR_NONE;
                        end else if (other_way) begin
                            watch_n = DIR_NONE;
                        end
                    end
                    if (watch_q == DIR_EARLY && k_short) up_adjust_n   = up_plus;
                    if (watch_q == DIR_EARLY && k_long)  up_adjust_n   = up_minus;
                    if (watch_q == DIR_LATE  && k_short) down_adjust_n = down_plus;
                    if (watch_q == DIR_LATE  && k_long)  down_adjust_n = down_minus;

                    if (in_window) begin
                        lock_n  = 1'b1;
                        lost_n  = 1'b0;
                        away_n  = 1'b0;
                        dir_n   = DIR_NONE;
                        run_n   = 5'd0;
                        since_n = 5'd0;
                    end else if (early || late) begin
                        // two alternating decisions are the dither of a PD offset
                        if ((early && dir_q == DIR_LATE) || (late && dir_q == DIR_EARLY)) begin
                            lock_n  = 1'b1;
                            lost_n  = 1'b0;
                            away_n  = 1'b0;
                            run_n   = 5'd1;
                            since_n = 5'd0;
                        end else begin
                            run_n = (run_q == 5'd31) ? run_q : run_q + 5'd1;
                            if (away_q) since_n = since_q + 5'd1;
                        end
                        dir_n = early ? DIR_EARLY : DIR_LATE;

                        // loss of lock and restart
                        if (!away_q && run_n >= loss_limit) begin
                            lock_n  = 1'b0;
                            lost_n  = 1'b1;
                            away_n  = 1'b1;
                            since_n = 5'd0;
                        end

                        if (away_q && since_n >= RESTART_DECISIONS) begin
                            go_reset = 1'b1;
                        end else if (early) begin
                            if (fine_q != FINE_MAX) begin
                                request      = 1'b1;
                                request_fine = fine_q + 5'd1;
                            end else if (coarse_q != COARSE_MAX) begin
                                request        = 1'b1;
                                request_coarse = coarse_q + 6'd1;
                                request_fine   = FINE_MAX - k_up_used;
                                watch_n        = (run_n == 5'd1 && last_q == DIR_EARLY && gap_next != GAP_MAX)
                                                 ? DIR_EARLY : DIR_NONE;
                                after_n        = 2'd0;
                                settled_n      = 1'b0;
                                pace_n         = gap_next;
                            end
                        end else begin
                            if (fine_q != 5'd0) begin
                                request      = 1'b1;
                                request_fine = fine_q - 5'd1;
                            end else if (coarse_q != 6'd0) begin
                                request        = 1'b1;
                                request_coarse = coarse_q - 6'd1;
                                request_fine   = k_down_used;
                                watch_n        = (run_n == 5'd1 && last_q == DIR_LATE && gap_next != GAP_MAX)
                                                 ? DIR_LATE : DIR_NONE;
                                after_n        = 2'd0;
                                settled_n      = 1'b0;
                                pace_n         = gap_next;
                            end
                        end
                    end
                end

                ST_FORCE: begin
                    // force released, track from the forced codes
                    state_n = ST_TRACK;
                    timer_n = interval_m1;
                    dir_n   = DIR_NONE;
                    run_n   = 5'd0;
                    since_n = 5'd0;
                end

                default: ;  // ST_HALT holds its codes
            endcase
        end

        // A change of both codes goes through the tag hand-off, a change of one is direct.
        if (request) begin
            coarse_n = request_coarse;
            if (request_coarse != coarse_q && request_fine != fine_q && !drain_q) begin
                pending_n = request_fine;
                busy_n    = 1'b1;
                half_n    = 1'b0;
            end else begin
                fine_n    = request_fine;
                pending_n = request_fine;
                timer_n   = interval_m1;
            end
        end

        // RESET ENTRY
        // lost survives a restart and is cleared only by a force or a new lock.
        if (go_reset) begin
            state_n   = ST_RESET;
            again_n   = 1'b0;
            step_n    = 4'd0;
            drain_n   = 1'b1;
            arm_n     = 1'b0;
            coarse_n  = 6'd0;
            fine_n    = 5'd0;
            pending_n = 5'd0;
            lock_n    = 1'b0;
            error_n   = 1'b0;
            away_n    = 1'b0;
            since_n   = 5'd0;
            run_n     = 5'd0;
            dir_n     = DIR_NONE;
            if (force_codes) lost_n = 1'b0;
        end

        if (go_reset || !k_correct || !lock_q) begin
            watch_n   = DIR_NONE;
            after_n   = 2'd0;
            settled_n = 1'b0;
        end
        if (go_reset) last_n = DIR_NONE;
        if (go_reset || !k_correct) begin
            up_adjust_n   = 3'sd0;
            down_adjust_n = 3'sd0;
        end
    end

    // STATE AND OUTPUT FLOPS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q    <= ST_RESET;
            step_q     <= 4'd0;
            timer_q    <= 4'd0;
            coarse_q   <= 6'd0;
            fine_q     <= 5'd0;
            pending_q  <= 5'd0;
            busy_q     <= 1'b0;
            half_q     <= 1'b0;
            drain_q    <= 1'b1;
            arm_q      <= 1'b0;
            lock_q     <= 1'b0;
            lost_q     <= 1'b0;
            error_q    <= 1'b0;
            away_q     <= 1'b0;
            again_q    <= 1'b0;
            coarse_sel <= 64'd0;
            fine_code  <= 16'd0;
            fine_next  <= 16'd0;
            tag_reset  <= 1'b0;
        end else begin
            state_q    <= state_n;
            step_q     <= step_n;
            timer_q    <= timer_n;
            coarse_q   <= coarse_n;
            fine_q     <= fine_n;
            pending_q  <= pending_n;
            busy_q     <= busy_n;
            half_q     <= half_n;
            drain_q    <= drain_n;
            arm_q      <= arm_n;
            lock_q     <= lock_n;
            lost_q     <= lost_n;
            error_q    <= error_n;
            away_q     <= away_n;
            again_q    <= again_n;
            coarse_sel <= drain_n ? 64'd0 : (64'd1 << coarse_n);
            fine_code  <= thermometer(fine_n);
            fine_next  <= thermometer(busy_n ? pending_n : fine_n);
            tag_reset  <= tag_n;
        end
    end

    // READINGS
    always_ff @(posedge tdc_clk or negedge rst_n) begin
        if (!rst_n) begin
            reading1_q <= 8'd0;
            reading2_q <= 8'd0;
        end else begin
            reading1_q <= reading1_n;
            reading2_q <= reading2_n;
        end
    end

    // SEARCH, TRACKING AND K COUNTERS
    // These move only on a decision, in the TDC pass, at a reset entry, on leaving a force, or while
    // the K correction is off or the loop is out of lock, so their clock runs only then.
    logic decision_clk;

    dll_clock_gate decision_gate (
        .clk(clk),
        .enable(decide || arm_q || go_reset || !k_correct || !lock_q || state_q == ST_FORCE || !rst_n),
        .gated_clk(decision_clk)
    );

    always_ff @(posedge decision_clk or negedge rst_n) begin
        if (!rst_n) begin
            low_q      <= 5'd0;
            high_q     <= 5'd0;
            tries_q    <= 3'd0;
            dir_q      <= DIR_NONE;
            run_q      <= 5'd0;
            since_q    <= 5'd0;
            watch_q    <= DIR_NONE;
            after_q    <= 2'd0;
            settled_q  <= 1'b0;
            gap_q      <= 12'd0;
            pace_q     <= 12'd0;
            last_q     <= DIR_NONE;
            up_adjust_q   <= 3'sd0;
            down_adjust_q <= 3'sd0;
        end else begin
            low_q      <= low_n;
            high_q     <= high_n;
            tries_q    <= tries_n;
            dir_q      <= dir_n;
            run_q      <= run_n;
            since_q    <= since_n;
            watch_q    <= watch_n;
            after_q    <= after_n;
            settled_q  <= settled_n;
            gap_q      <= gap_n;
            pace_q     <= pace_n;
            last_q     <= last_n;
            up_adjust_q   <= up_adjust_n;
            down_adjust_q <= down_adjust_n;
        end
    end

    assign tdc_arm   = arm_q;
    assign handoff   = busy_q;
    assign lock      = lock_q;
    assign lost      = lost_q;
    assign cal_error = error_q;
    assign busy      = busy_q;
    assign state     = state_q;
    assign coarse    = coarse_q;
    assign fine      = fine_q;
    assign reading1  = reading1_q;
    assign reading2  = reading2_q;

endmodule
