Design review of the deskew DLL plan
====================================

The plan was read by reviewers who had no part in it and who were given only
the requirements and the plan. Each finding below came with a failing case that
was worked by hand from the kit's data and arithmetic. The plan was then fixed.
The table keeps, for each finding, the case, how much it matters, the fix, and
the test or run that covers it. A finding whose row is still missed stands on the
pending list (``signoff/pending``) with its figure and attempts.

A second set of cases was found later by reading the plan and the
specification (S1 to S5). They are entered below the first. The third set
(R13 to R19) came from reading the first closed loop at tt as a designer
would: its netlists, RTL, benches and lock waveforms. B1 and B2 were found by
the benches built for that set. The fourth set (R20 to R28) came from reading
the loop at tt, ss and ff in its two-run form, with the model, the logic bench
and the transistor runs' logs and waveforms. The fifth set (R29 to R33) and B3 came from reading the
fine section drawn, extracted and back in the loop at tt, ss and ff. B4 to B6
came from the crossings and from the logic's flow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The TDC decode assumed 16 steps a ring turn. With eight non-inverting
       stages the gating NAND is needed to oscillate, so a turn is 17 steps,
       and a 55-step interval at ff read 3 to 3.5 steps low. Snapshot latches
       on ring nodes only would also make a ring step longer than a line step.
     - blocks tdc_error and lock time
     - Decode as P x count + phase with P and an offset held in a register.
       Every line stage carries one snapshot latch as its tap load.
     - tdc bench (row tdc_error, fitted P and offset printed); the same
       decode in ``benches/measure.py`` and in ``rtl/``
   * - R2
     - A slow replica leaf edge against a sharp CKIN edge made refbuf and
       fbbuf differ by 20 to 80 ps at ss, and a signed mean would hide a
       large negative error.
     - blocks phase_error
     - Trunks shorten towards the leaf, CKIN is driven through a kit buffer,
       refbuf's first stage is large and lightly loaded, and phase error is
       printed as a magnitude. The last tree buffer's output pMOS is 14 um,
       so the leaf rises with the CKIN pin's edge under refbuf's load.
     - refbuf bench (project row, 8 ps), tree bench (leaf edge against
       CKIN edge), loop bench (phase_error_ps as a magnitude, both edges
       printed)
   * - R3
     - At a coarse and fine hand-off, fine latches clocked by cki passed the
       new fine code to edges already in the line with the old coarse code,
       moving one output edge by a whole coarse step.
     - blocks jitter_pp in service
     - Fine latches follow ckd. A one-bit tag written at cki and read at ckd
       swaps in the new fine code for the first edge launched with the new
       coarse code.
     - line bench at 600 MHz with edges in flight (row jitter_handoff)
   * - R4
     - A loss count of 4 tripped inside the bench's own 6-step error, and a
       binary search that could not move coarse ended in cal_error with the
       codes held.
     - blocks lock
     - Loss count 8, tracking with hand-offs continues after a loss, and a
       restart follows 16 more decisions outside the window. cal_error is
       raised at start-up only.
     - logic tests under Icarus (loss and relock, retune, calibration that
       cannot succeed)
   * - R5
     - A phase step at CKIN reaches fb one line delay later and cancels
       itself, so it gives no loop response to compare.
     - blocks model_agreement
     - The step is a fine code forced 3 steps off through the register port
       and released.
     - loop bench (transistor runs from forced codes on each side, with the
       model's trajectory beside them: row model_agreement at every corner,
       missed at tt and on the pending list)
   * - R6
     - The lock budget summed to 200 to 216 input cycles at ff.
     - margin on lock_time_300
     - One TDC pass snapshots two reference edges, and U defaults to 3 logic
       cycles, giving 144 cycles.
     - model bench (rows lock_time_300 and lock_time_600 at every corner,
       TDC included)
   * - R7
     - The duty budget left out the systematic term, which with mismatch
       gave 4.6 % at tt and 6 % at ss.
     - fails duty at ss
     - Systematic duty error held to 1 % at every corner, with the fine
       section and the output buffer included.
     - duty bench (rows duty with 20 samples, duty_corners)
   * - R8
     - A window of two fine steps at ff closed to 1.8 ps under PD flop
       offsets, so the loop dithered and never saw an in-window decision.
     - blocks lock under mismatch
     - Offset difference of the window flops held to half a fine step.
       Lock is also asserted on two alternating out-of-window decisions.
     - pd bench; logic test with a PD offset
   * - R9
     - 250 to 280 cycles of about 2,800 PSP devices took 25 to 95 minutes,
       and ten cycles started in lock showed no code movement.
     - CI time
     - About 150 cycles with preset codes and a timed slice at ss. The
       fallback run starts 2 to 3 steps outside the window.
     - CPU times in "Closed loop on transistors", section CPU time
   * - R10
     - The CI sum was 150 CPU minutes, not 130.
     - CI time
     - Wall time is the build plus the slowest loop corner. Faults are aimed
       at short benches.
     - CI duration recorded at each landing
   * - R11
     - The kit latch's clock energy on 64 select latches would take 1.1 mW.
     - power margin
     - A custom select latch with about 1 fF of clock load.
     - loop bench (power_mw at tt)
   * - R12
     - A range of 3.8 ns at ff needs a step of at least 59 ps.
     - range margin
     - The stage is sized for at least 60 ps at ff.
     - line bench (row range)
   * - S1
     - At ff near 390 MHz a reference edge 10 ps after a ring turn ends can
       snapshot the ripple counter before it has switched, reading 17
       instead of 34 steps, so start-up ends in cal_error.
     - blocks start-up at some frequencies
     - Two counters, one clocked as the gating NAND falls and one as it
       rises. The latched state of stage 8 picks the counter whose last
       edge is about 8 steps old.
     - tdc bench (row tdc_count_sweep at every corner: every count change
       and every switch between the counters that a snapshot meets in the
       first period, both snapshots); the second period is not swept and is
       on the pending list
   * - S2
     - A healthy fine search that ends at code 16 was reported as a
       calibration failure, about one start-up in eleven.
     - blocks lock
     - After the search the logic always enters tracking. cal_error is
       raised only when the PD is still outside the window and coarse cannot
       move further in the needed direction.
     - logic test (search ending at fine 16)
   * - S3
     - A restart after loss of lock ran the TDC without returning the line
       to minimum, so the reading was short by the code already in the line.
     - blocks relock after a large frequency step
     - Restart from RESET, which drains the line, resets the tag pointers
       and sets minimum codes.
     - logic test (relock from a high coarse code)
   * - S4
     - Measuring only one side of the dead window can pass a circuit whose
       resting error on the other side misses 40 ps.
     - hides a phase_error miss
     - The loop bench enters the window once from each side and reports the
       larger magnitude. At tt (schematic, decks of commit 61784c7) the two
       sides rest at -7.7 and -17.4 ps, so the case was real: one side alone
       would have reported 7.7 ps.
     - loop bench (phase_error_ps)
   * - S5
     - Nothing constrained the routed logic's select outputs to arrive
       inside one cki latch window, so a late bit could drop a stage and
       slip the tag FIFO by one edge.
     - hidden by d_cosim, which drives every bit together
     - Output constraints on coarse_sel, fine_next and handoff against the
       latch window, counting divider and clock-tree delay, at both STA
       corners.
     - flow bench (rows setup_slack and hold_slack, with the line outputs'
       own slacks line_setup_slack and line_hold_slack at the slow, typical
       and fast Liberty corners); flow notes
   * - R13
     - A forced code drop of more than half a period of delay (13 coarse
       steps at tt and 600 MHz) merged two pulses at the new entry, so ckd
       lost an edge and the tag FIFO paired every later edge with the wrong
       tag. The next hand-off then put one edge a whole coarse step off.
     - breaks jitter_pp after a force
     - A force or restart from any running state goes through RESET: three
       logic cycles with coarse_sel zero, tag_reset in the third, then the
       forced codes with handoff low.
     - Icarus case ``force_drop`` (13 steps down from tracking, drain, tag
       reset, codes, then a down hand-off); logic bench case
       ``force_through_reset``
   * - R14
     - Even fine bits loaded the first chain node and odd bits the second,
       so the steps alternated about 7 and 14 ps at tt. The largest step was
       wider than the narrowest detector window under mismatch (13 ps), so
       the loop could step across the window and dither, and the loop bench
       then gave no figure.
     - voids the loop's lock figure under mismatch
     - Every bit's load is split evenly over the two nodes. The narrowest
       window under mismatch is held to 1.5 times the largest fine step.
       The loop bench takes the logic's own lock and prints whether the loop
       rested or dithered.
     - fine bench (row fine_dnl on the schematic, every corner), pd bench
       (window over the largest fine step), loop bench (locked, rest or
       dither)
   * - R15
     - One K served both hand-off directions, which switch different bits.
       At ff a down hand-off moved the edge the wrong way, and at ss the up
       residue was 22.7 ps.
     - costs margin and lock-loss headroom
     - Even fine steps (R14), and K_up and K_down as two register values
       (KRATIO, page-selected), with an optional K correction after each
       hand-off.
     - Icarus cases ``kratio`` and ``kcorrect``; line bench hand-off in
       each direction (row jitter_handoff, the worse direction)
   * - R16
     - The replica leaf carried fbbuf's input and the receive leaf did not,
       which put the receive leaf about 5 ps early of CKIN.
     - 4 to 6 ps of static phase error
     - The receive tree is placed as dsk_rxtree, which loads its leaf with
       a copy of fbbuf. The tree bench then puts the receive leaf within
       0.005 ps of the replica leaf at every corner, against 4.2 ps early
       at tt without it. The rest of the static offset before the detector
       is refbuf against fbbuf, 1.0 to 3.4 ps.
     - tree bench (tree_offset_ps, buffer_offset_ps); loop bench
       (phase_error at every corner)
   * - R17
     - UPDATE accepted U = 1, where a decision uses a detector sample taken
       before the last code change reached fb, and the loop limit-cycled
       over two or three steps.
     - breaks tracking if written
     - A U below 3 is stored as 3 and reads back as 3.
     - Icarus case ``update_clamp``; logic bench cases ``registers`` and
       ``update_clamp``; logic fault ``logic_update_clamp``
   * - R18
     - The retime flops run on the raw clk_logic while the routed logic's
       flops sit behind a clock tree, so pd_early and pd_late can race the
       logic's capture edge.
     - hidden by d_cosim
     - The flow's constraints hold these inputs against clk_logic at the
       clock tree's latency, as they hold the select outputs (S5).
     - flow bench (rows setup_slack and hold_slack, with the retime inputs'
       own slacks retime_setup_slack and retime_hold_slack at each Liberty
       corner); flow notes
   * - R19
     - The TDC row was judged with the steps a turn and offset fitted at
       each corner, while the logic decodes with the register defaults (17
       and 3). With those the error was 0.93 steps at ss and 0.96 at ff.
     - overstates the margin of tdc_error
     - The row's figure is the error with the values the logic uses. The
       fitted error and constants are printed beside it.
     - tdc bench (row tdc_error at every corner)
   * - R20
     - The transistor runs ended 10.5 input cycles after the decision that
       asserted lock, before any decision in lock, so "held lock" could not
       fail and "rested" only said how lock was first asserted. The runs took
       100 points a cycle where a jitter figure needs 200.
     - voids rested and jitter_pp
     - Each transistor run goes on through one decision after the one that
       asserts lock, at 200 points a cycle. Rested needs every retimed
       detector sample after lock in the window; two alternating decisions
       count as dithered and must stay within two fine steps peak to peak.
       jitter_pp covers every cycle after lock.
     - loop bench at tt, ss and ff (rows lock, jitter_pp; each decision in
       lock printed with its samples); ``test_rest_state_*``,
       ``test_start_result_needs_a_decision_in_lock``
   * - R21
     - model_error_pct was divided by the transistors' own correction (start
       code against end code, one or two fine steps), so one decision in
       disagreement made 26 to 52 % of the figure.
     - makes model_agreement a test of one decision
     - Each side is forced 3 mean fine steps outside the window edge, and the
       RMS difference from the release is divided by that forced offset, in
       ps from the block delays.
     - loop bench (row model_agreement at every corner, start_*_offset_ps);
       ``test_forced_start_*``, ``test_model_error_divided_by_the_forced_offset``
   * - R22
     - The settling runs started at the shortest delay, so the loop was judged
       at coarse 3 to 10, 16 to 21 stages short of the code the chip locks to
       from reset (coarse 20 at tt in the whole transistor loop).
     - phase error, power, jitter and model agreement taken off the service
       point
     - The loop bench runs the model's start-up from reset with the corner's
       block figures and places the settling runs on that period count.
     - loop bench (model_reset_coarse and model_reset_fine printed beside the
       run codes); ``test_settle_presets_*``, ``test_reset_code_from_the_model``
   * - R23
     - K correction was off from reset with K_up = K_down = 11, while ff has
       about 10.1 fine steps a coarse step and ss 11.2. Every up hand-off at ff
       moved the edge about 0.9 fine step the wrong way.
     - costs a decision at each hand-off
     - K correction is on from reset. A hand-off is judged by the decisions up
       to the next exit from the window against the gap before it, so K moves
       when the edge misses by more than half a fine step either way.
     - logic bench case ``k_correction_ff`` (residue falls in both
       directions); Icarus cases ``kcorrect`` and ``kslow``; line bench both
       ways with k_up and k_down held to the RTL's reset values
       (``tests/test_line_deck.py``); model ramps with the correction on
   * - R24
     - The codes reached the select latches 0.3 to 1.0 ns after clk_logic,
       which rose 0.85 ns before the closing cki rise, and the loop deck and
       the model each used a code timing of their own.
     - risks a select change at the latch's closing edge
     - One clock-to-output figure (``code_output_ns`` in the configuration)
       serves the model and the loop decks. It holds the flow's latest code
       arrival at each Liberty corner, rounded up (0.56, 0.81 and 1.26 ns at
       ff, tt and ss). The latches' setup and hold come from block runs. dsk_div4 steps
       on the rising ref edge, which puts the codes 0.32 to 0.35 ns clear of
       both cki rises at 300 and 600 MHz.
     - model bench rows code_margin_300, code_margin_600 and retime_margin
       at every corner; ``tests/test_code_timing.py``; div4_works; the
       flow's output constraint (S5) and the flow bench's
       code_output_difference figures
   * - R25
     - The datasheet gave the two runs' resting points as the resting error,
       a sample and not a bound.
     - documentation
     - The loop bench prints the bound at each corner from the window, its
       centre and the path offset measured in each transistor run, and the
       datasheet gives it with the runs' resting points beside it.
     - loop bench (rest_bound_low_ps, rest_bound_high_ps);
       ``test_rest_bound_*``
   * - R26
     - The tdc bench read only the codes next to the tap 8 edges, in the first
       period, so its figure was not the worst case (0.93 to 0.98 steps by
       hand at ss against the row's 0.85).
     - overstates tdc_error's margin
     - The tdc bench locates every tap edge over both ranges and reads both
       sides of every code edge of both snapshots, first and second period.
     - tdc bench (rows tdc_error and tdc_count_sweep at every corner);
       ``tests/test_tdc.py``
   * - R27
     - A script with a wire router wrote 18 of the leaves from a device table,
       and dsk_retime held two copies of one flop flat.
     - not the field's way
     - The script is gone and the schematics are the source. dsk_retime is
       two dsk_retime_flop leaves and dsk_tdc_pick four dsk_tdc_pick_bit
       leaves, each under a SPICE block.
     - ``make cells``; ``tests/test_cells.py``; netgen LVS of the old flat
       cells against the new blocks (unique match) and unchanged refbuf,
       div4, pd and tdc figures at tt
   * - R28
     - The crossings notes stood on cells from before the TDC's ninth phase
       bit.
     - unknown margin at the crossings
     - The crossings were rerun on the present cells and recorded. tdc_error
       misses at ss, 1.14 V, -40 C and at ff, 1.14 V, 125 C, and refbuf_match,
       pd_window and tree_edge miss as before (tree_edge holds at every
       crossing since the leaf change of R2).
     - ``make crossings``, recorded in the crossings notes; pending row
       crossings
   * - R29
     - The duty row's 20 mismatch samples ran at tt only. At ss on the
       extracted fine section (duty bench, 20 samples, on aedc6fe) they
       gave 44.18 to 53.57 % (sigma 2.75 %),
       3 of 20 below 45 %, with the nominal 1.2 % low. The line gives a
       sigma of 1.98 % at the fine section's input and the fine section
       adds 1.33 % of its own on n1 and n2.
     - duty missed at ss under mismatch
     - outbuf's input stage is skewed towards its nMOS (1.08/0.72 um), which
       puts the nominal within 0.4 % of 50 % at every corner and the 20
       samples at ss at 45.40 to 54.75 % (CI run of 8dc781e, extracted
       fine section). x1 to x3 at twice W and L halve
       the fine section's spread in hand-run decks and are not drawn.
     - duty bench (row duty_mismatch_ss, 20 samples at ss; ckd_duty_pct
       and fout_duty_pct printed)
   * - R30
     - random_jitter was estimated on the fine section's schematic, which
       has no wiring, while the extraction carries 14.2 fF on n1 and
       17.1 fF on n2.
     - the one binding deskew row not judged on the drawn block
     - The noise bench takes dsk_fine from the cell netlist (its
       extraction), pairs every transistor of x1a/x1b, x2a/x2b, x3 and x4
       with the schematic's by nets and size, and at ss also runs the
       schematic fine section and prints each term beside it. In the CI
       run of 8dc781e rj_rms_ps is 3.64 ps at ss on the extraction against
       3.57 ps on the schematic (estimates).
     - noise bench (row random_jitter at ss, rj_*_schematic_ps);
       ``tests/test_noise.py``
   * - R31
     - The fine and next codes reach the fine latches at a phase of ckd
       that moves with the coarse code, and no run showed an output edge
       with the codes changing inside the latch window.
     - an output edge outside the two codes' delays
     - The latch bench moves the codes across the ckd rise in 8 ps steps
       for a tracking step and both hand-offs, on the extracted fine
       section. A tracking step keeps every edge within 1.6 ps and no runt,
       extra or missing edge was found. In a down hand-off the fall of the
       last launch at the old coarse code leaves 16.5, 29.8 and 12.0 ps
       early (tt, ss, ff, CI run of 8dc781e, extracted), because the tag writes next while n2 is still
       falling, whatever the code timing. Retiming the codes, a faster write
       and a charge-cancelling capacitor from s to n2 were tried (fine latch
       notes); none meets the row at ss, and the row stays missed.
       retime_margin now subtracts the retime flops' measured hold.
     - latch bench (rows latch_excursion and latch_edges at every corner),
       ``tests/test_latch.py``; pending row latch_excursion; model bench
       (row retime_margin)
   * - R32
     - The model scaled the fine step, the detector window and its centre
       with the chain's temperature ratio, and no block run gave them at -40
       or 125 C. The line bench gives 11.54 fine steps a coarse step at ss,
       1.14 V, -40 C against 11.12 at 125 C, a shift the model held at zero.
     - the binding ramp rows rested on figures no run gave
     - The model bench runs the extracted fine section and the detector at
       -40 and 125 C. The fine step and the window get ratios of their own
       and the centre a shift in ps, since it lies within 1.4 ps of zero.
     - model bench at tt, ss and ff (rows ramp_300, ramp_600, ramp_back_300,
       ramp_back_600, lock_time_300, lock_time_600);
       ``tests/test_model_plant.py``, ``tests/test_model_blocks.py``
   * - R33
     - The crossings stood on the schematic fine section of 43a9669, two
       designs back.
     - unknown margin at the crossings
     - The crossings were rerun with the extracted fine section. Every line,
       duty and hand-off row and tree_edge hold at the four crossings.
       refbuf_match and tdc_error at the two supply and temperature
       crossings still miss and are listed with their figures. pd_window
       holds there since B4. tdc_error has three recorded attempts (TDC
       notes). The third, a line stage in the start path with a stronger
       NAND pull-up (1b808db), met ss at 1.14 V, -40 C (0.86 steps) but read
       1.06 at ff at 1.14 V, 125 C and 0.95 at ff, and was not kept.
     - ``make crossings``, recorded in the crossings notes; pending row
       crossings
   * - B1
     - At the first TDC reading after reset the first snapshot can read
       zero while the second holds a valid count, when the feedback edge
       comes just before a reference edge. The logic took any zero
       snapshot as a missing feedback edge and raised cal_error.
     - a false cal_error at start-up
     - A missing feedback edge now needs both snapshots at zero, and a
       first reading below the minimum start code takes the second.
     - logic bench case ``first_snapshot_zero``; Icarus cases
       ``firstzero`` and ``firstzero_range``
   * - B2
     - A ring turn is 17 line steps but the ring has only 16 phase codes,
       so at each count change the decode jumps by two steps. Over a sweep
       of the stop edge across every count change the error with the
       register values (17, +3) reaches 1.26 steps at tt, 1.34 at ss and
       1.14 at ff, and the offset fitted at ss (about 4.2) lies beyond the
       register's +3.
     - tdc_error missed at every corner
     - The gating NAND's tap latch is snapshot as a ninth phase bit in
       both snapshots (ph1_0, ph2_0), so that a turn has 18 codes, and the
       logic's decode maps each code to its steps. Two inverters in the
       run path start the ring half a step late, so the code edges fall
       between whole steps.
     - tdc bench (rows tdc_error and tdc_count_sweep at every corner);
       Icarus known-answer test of the decode table
   * - B3
     - At ff the detector's block run put the early window edge 1.2 ps low
       (-10.8 against -9.6 ps), because it took each cycle's offset from the
       walk, while at the transistor runs' 8.33 ps step the simulated fb edge
       leaves the walk by up to 1.3 ps. The model held (30, 7) inside the
       window where the transistor run read it early. The bench also began
       the transistors' trajectory one CKIN edge after the model's.
     - model_agreement missed at ff (20.34 %)
     - The window is taken from each cycle's measured fb offset, and the
       transistors' trajectory starts at the CKIN edge of the release.
     - loop bench at every corner (row model_agreement, 3.8, 2.7 and
       2.0 % in the CI run of 8dc781e); ``tests/test_model_blocks.py``,
       ``tests/test_loop_bench.py``
   * - B4
     - At ss, 1.14 V, -40 C the detector window was 34.59 ps, 0.6 ps over
       pd_window, because the unit loads' delay grows as the path edges
       slow.
     - pd_window missed at a crossing
     - The unit load is 1.5 x 0.5 um: 33.19 ps there, and 23.8, 31.2 and
       17.9 ps at tt, ss and ff (schematic detector, extracted fine section,
       runs on 2936eb5). Under 20 mismatch samples one sample puts the
       centre 4.58 ps off at ss, 4.89 at ss, 1.14 V, -40 C and 4.77 at ff,
       1.14 V, 125 C. That is over the 4.5 ps of the tt row but within half
       of each corner's fine step, and the 1.6 um load gave the same.
     - pd bench at every corner (rows pd_window, pd_window_steps) and under
       mismatch at tt (pd_center_mismatch, pd_window_mismatch,
       pd_window_steps_mismatch); ``make crossings``; clock notes
   * - B5
     - The TDC decode's multiply by the turn register lay on a single-cycle
       path into the code flops, about 7.7 ns at the slow Liberty corner
       against the 6.67 ns period. The flow's repair left -1.1 ns (-0.5 ns
       with synthesis aimed at 4.5 ns).
     - setup_slack missed
     - The decoded readings are registered at every clock edge of the pass
       and the last pass cycle reads the register. The snapshots settle about
       one logic cycle after tdc_arm rises.
     - flow bench (row setup_slack); Icarus tests; logic bench; model bench
       at tt, ss and ff; loop bench
   * - B6
     - The routed logic took 5.2 mW at 150 MHz at the typical Liberty corner
       with every input quiet (10.7 mW with OpenSTA's default activity),
       against the plan's 0.5 mW. The clock reached all 291 flops every
       cycle, and the clock tree and the flops' clock pins took nearly all
       of it.
     - the IP's power with its logic, over the plan's budget; the power row
       (transistors, logic excluded) is not affected
     - Clock gates (a latch and an AND in the RTL) on the register block,
       the TDC readings and the decision counters, 150 of the 291 flops, and
       a clock tree without insertion-delay buffers: 4.45 mW quiet and
       10.5 mW with default activity (flow bench on 16bb8a1). The 96 code
       flops and their tree stay ungated, because a gate would move the
       codes' launch against the latch window. The budget is not met.
     - flow bench (power_typical_mw, power_quiet_typical_mw); flow notes
