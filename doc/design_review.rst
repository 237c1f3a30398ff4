Design review of the deskew DLL plan
====================================

The plan was read by reviewers who had no part in it and who were given only
the requirements and the plan. Each finding below came with a failing case that
was worked by hand from the kit's data and arithmetic. The plan was then fixed.
The table keeps, for each finding, the case, how much it matters, the fix, and
the test or run that covers it. "To come" marks a test that is not built yet and
stands on the pending list (``signoff/pending``).

A second set of cases was found later by reading the plan and the
specification (S1 to S5). They are entered below the first. The third set
(R13 to R19) came from reading the first closed loop at tt as a designer
would: its netlists, RTL, benches and lock waveforms. B1 and B2 were found by
the benches built for that set.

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
       printed as a magnitude.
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
     - flow script (to come)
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
     - flow script (to come, with the logic's flow)
   * - R19
     - The TDC row was judged with the steps a turn and offset fitted at
       each corner, while the logic decodes with the register defaults (17
       and 3). With those the error was 0.93 steps at ss and 0.96 at ff.
     - overstates the margin of tdc_error
     - The row's figure is the error with the values the logic uses. The
       fitted error and constants are printed beside it.
     - tdc bench (row tdc_error at every corner)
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
