# Loop model

The loop model is a sampled model of the analog side of the DLL, one sample a CKIN cycle, closed around the real `dll_ctrl` running in Icarus under cocotb. Every delay in it comes from block runs on transistors at the corner being judged, and temperature enters as a scaling of those delays between short block runs at -40 C, at the corner and at 125 C. The model bench (`benches/model.py`) gives the lock time from reset and the losses of lock in temperature ramps, the logic bench (`benches/logic.py`) closes the logic's self-checking cases around the same model, and the loop bench compares its transistor runs with the model's response to a forced code offset (`model.offset_response`).

| File | Contents |
|---|---|
| `model/blocks.py` | block decks, their measurements, `measure()` |
| `model/plant.py` | the sampled loop: edges, detector, TDC, temperature |
| `model/harness.py` | one logic cycle at a time between Icarus and the plant, and the coasting of long runs |
| `model/scenarios.py` | lock, ramp and offset jobs (cocotb test module) |
| `model/sim.py` | builds `model/model_top.sv` with the RTL and runs a cocotb module on it |
| `benches/model.py`, `benches/logic.py`, `benches/logic/cases.py` | the two command benches |

## Equations

CKIN pin edge n comes at t(n), with t(n+1) = t(n) + T. The temperature theta(t) is a function of time (constant, or a ramp). Every delay d is taken at the temperature of the edge it belongs to, as d x r(theta), where r is linear in theta between the ratios measured at -40 C, 1 at the corner and the ratio at 125 C. The line's entry gate, its chain, the fine section and the detector window each have a ratio of their own. The detector's centre moves by a shift s(theta) in seconds instead, linear in the same way with 0 at the corner, because it lies within a few ps of zero and a ratio of it would be meaningless.

For the edge launched at CKIN edge n with coarse code c and fine code f:

    t_fout(n) = t(n) + d_cki + L(c) + F(f)
    L(c)      = L_meas(c0) r_entry + (L_meas(c) - L_meas(c0)) r_chain,   c0 = min(c, 1)
    F(f)      = F_meas(f) r_fine
    t_fb(n)   = t_fout(n) + d_out + d_replica
    t_leaf(n) = t_fout(n) + d_out + d_tree
    t_ref(m)  = t(m) + d_ref

L_meas(c) is the measured delay from cki to fout at coarse code c and fine 0, so the line has its own delay at every code and no mean step. The detector takes, at each ref edge m, the fb edge nearest to it:

    o(m) = t_fb(n*) - t_ref(m)
    early  if o(m) < centre + s_centre - (window/2) r_window
    late   if o(m) > centre + s_centre + (window/2) r_window
    late   when no fb edge lies within half a period (drained line)

The phase error that the specification judges is e(m) = t_leaf(n*) - t(m), wrapped to half a period.

The logic sees the detector through the retime flops. Logic clock edge k belongs to CKIN edge 4k: dsk_div4 steps on the ref rise of that edge, so clk_logic rises d_logic after t(4k). The retime flops take the decision on ref edge 4k - 1, because clk_logic rises before the detector's outputs change on ref edge 4k (the plant refuses block figures where it does not), and the logic acts on it at edge k + 1. The logic's outputs after edge k settle at the latches at t(4k) + d_logic + d_code, where d_code is the logic's clock-to-output at the corner from the configuration (code_output_ns in the deskew configuration). The loop bench's transistor and settling runs delay the logic's outputs by the same figure, so both see the codes when the chip would. A launch takes the coarse code and the hand-off tag that have settled one select-latch setup time before its cki edge, and the fine code (fine_next when its tag is set) that has settled one fine-latch setup time before its ckd edge, which is how the select latches (open while cki is low) and the fine latches (open while ckd is low) behave. An edge already in the line therefore sees a fine change, as in the circuit.

The TDC is modelled from its fitted steps a turn P and offset o, in line steps s (the mean coarse step at the temperature). The ring starts on the second fb edge after tdc_arm rises. A stop (ref) edge that comes less than o steps after that start finds the ring not yet running and is missed. For the first and second ref edges after it:

    x     = (t_ref - t_start) / s - o
    count = floor(x / P),   n = round(x - P count)

and the reading is the first ring code whose value in the logic's phase table is at least n (code 17 past the table's end). It goes to the logic as the nine tap states ph_0..ph_8, a falling wave over the gating NAND and stages 1 to 8, then a rising one. The logic decodes the reading with its own register values (17 and 3), so a fitted turn or offset that differs from those moves the seed as it would on the chip.

## Parameters

| Parameter | Symbol | Block run |
|---|---|---|
| line_rise_s (64) | L_meas(c) | path deck: the third CKIN edge at 600 MHz with the line entered at stage 63, where every chain node's edge gives the code it stands for, moved onto a run entered at stage 4 |
| ckd_to_fout_s | fine 0 delay | the run entered at stage 4 |
| pin_to_cki_s, fout_to_ckout_s | d_cki, d_out | the run entered at stage 4 |
| tree_s, replica_s, ref_s | d_tree, d_replica, d_ref | the run entered at stage 4 (receive tree, replica tree with fbbuf, refbuf) |
| logic_clock_s, divider_s | d_logic | the run entered at stage 63: the last clk_logic rise against the CKIN rise whose ref rise clocked it through refbuf and dsk_div4, and against that ref rise |
| select_setup_s, select_hold_s | | select latch deck: dsk_path with all 64 selects changing at their own offsets from the cki rise, two passes each way |
| fine_setup_s, fine_hold_s | | fine latch deck: the fine deck with the 16 code bits changing at their own offsets from the ckd rise, eight passes each way |
| detector_output_s, retime_clock_s | | detector deck, which carries dsk_retime: the earliest change of early or late after its ref rise, and clk_logic's rise after the ref rise before it |
| retime_setup_s, retime_hold_s | | retime deck (model bench only): the detector deck with the fb walk held low and both retime flops fed from sources that change once a clk_logic cycle, 40 ps before to 80 ps after its rise |
| fine_rise_s (17) | F_meas(f) | fine deck: the fine section behind three line stages, one code a launch at 600 MHz |
| window_s, centre_s | window, centre | detector deck: fb walks through ref 0.5 ps a cycle at 600 MHz, from -26 to +26 ps, and each edge lies halfway between the measured fb offsets on its two sides |
| tdc_turn, tdc_offset | P, o | TDC deck: two passes, four snapshots, fitted in line steps |
| ratios at -40 and 125 C | r_entry, r_chain and the fixed delays | path deck entered at stage 4 at -40 and 125 C (one ngspice process, path_scaling), against the run entered at stage 4 at the corner |
| fine ratios at -40 and 125 C | r_fine | fine deck launching fine 0 and then fine 16 twice, at the corner, -40 and 125 C (one ngspice process, fine_scaling): the second fine 16 launch's added delay against that at the corner |
| window ratios and centre shifts at -40 and 125 C | r_window, s_centre | detector deck at -40 and 125 C (one ngspice process, pd_scaling), with the walk cut to the corner's window and 5 ps either side: its window against the corner's, and its centre less the corner's |

Falling-edge delays (line_fall_s, fine_fall_s) are measured and returned but not used, because the detector and the leaf error act on rising edges.

The window is taken in the measure that the path figures use, the fb edge less the ref edge of each cycle, and not from the walk's own offsets. At the transistor runs' step the fb edge moves off the walk by up to 1.3 ps as it passes the step grid, and the detector decides on the edge that was simulated. At ff the walk's offsets put the early edge 1.2 ps too low, so the model took a code as inside the window that the transistor runs read as early (loop notes).

The path deck runs CKIN at 600 MHz and measures the launch after two others, because a lone edge from uic came out about 6 ps fast at ss (hand runs of the path deck on the schematic, attempt 3 in the loop notes). The loop enters the line at the stage of the code it holds, while the long run reaches each code's stage on its chain input, and entered at its own stage the line came out 4 to 6 ps slower at tt and ss (at tt by 4.2 to 4.8 ps at codes 3, 12 and 24). The long run therefore gives the differences between codes, and every code from 1 on is moved by the difference at stage 4 to the run entered there, which also gives the fixed delays. Code 0 keeps its own estimate, since no chain stage follows its entry gate.

Every deck is a plain ngspice deck that includes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, the kit's standard cells and the spice/ blocks, drives CKIN from a pulse source through `sg13g2_buf_8`, and loads each block with its next stage: both trees on ckout, fbbuf, the detector, the divider and the TDC's input pins on ref and fb. The IP's blocks sit on the loop deck's supply (0.5 ohm from the source and dsk_decap), while the CKIN driver and the receive tree have ideal supplies of their own, as in the loop deck. The runs start from uic with tagreset asserted, use trap with the largest step of the loop bench's transistor runs (1/100 of a 600 MHz period, from the one constant both use), and check the analysis temperature in the log. A run at another temperature sets it with a second `.temp` card or with `option temp` between runs, since `.option temp` does not override the header.

The latch decks change each latch's data once a cycle, rising and falling in turn, with a 50 ps edge as the loop deck's dac bridges give. A sample is cleanly new (or old) when the latch output stays within a tenth of the supply of that level's rail from the closing edge until the clock has fallen by a tenth of the supply, where the latch starts to open, and otherwise counts as neither. The setup time is how long before the closing edge the last cleanly new sample changed, the hold time how long after it the first cleanly old one changed, the worse of both data directions each. The select latches sit in a whole dsk_path, so cki carries its real load. Many stages are then entered at once, which leaves the line's output meaningless but does not touch the latches.

The fine deck keeps only the tag FIFO's read clock buffer (`dsk_tag_clock`) as the load on ckd and ties the tag low, because fine and next carry the same code. Its code changes are timed from a first short run of the same deck, to land in the middle of the low phase of ckd before the launch they are meant for.

The retime deck places its data changes on the clk_logic rises of the corner's detector run, because both decks start the divider from uic in the same way. It fails if a change lands more than 90 ps from a rise. Each flop takes every offset once rising and once falling, with the late flop 5 ps after the early one, so each data direction is resolved to 5 ps. A flop's sample is read from the next clk_logic fall to the rise after it, while the slave holds, by the same tenth-of-the-supply rule as the latches, and its setup and hold follow as theirs do. The hold time is the first cleanly old offset, so it can read up to 5 ps high. The data edges are the 50 ps ramps of the latch decks, not the detector's own outputs.

The temperature runs of the fine section time their code change from the corner's fine run. The change then still lands in the low phase of ckd, since ckd moves by a few tens of ps over temperature. All 16 bits change together, so these runs give fine 16 alone. They read it at the second launch after the change, because the first came out 11 ps short at ss (loop model notes). They run at the corner as well, and the ratio is taken against that run rather than against the stepped fine deck, although the two agree within 0.13 ps at every corner (155.4, 205.4 and 120.9 ps at tt, ss and ff).

## Running the logic

`model/model_top.sv` holds `dll_ctrl` with a free-running logic clock. The logic counts cycles and knows no absolute time, so the model keeps its own CKIN time line and places four CKIN edges in each logic cycle. At each falling clock edge the harness reads what the rising edge set, hands it to the plant, and drives pd_early, pd_late and the TDC snapshots for the next rising edge. A coarse_sel that is not one-hot, a fine code that is not a thermometer code, or an output that is x or z stops the job.

A 1 ms ramp is 150,000 logic cycles at 600 MHz. While the codes stand still and the plant predicts, for those codes and the temperature ahead, that every sampled decision stays inside the window, the harness lets Icarus run on alone up to two cycles before the first decision that would leave it (`Harness.coast`). The prediction uses the same equations over arrays (`Loop.steady_decisions`), and a test holds it to the per-cycle decisions through a ramp. The logic then sees only in-window decisions and changes nothing; the harness checks that the codes and the lock flag are unchanged afterwards.

## Model bench

`signoff sim signoff/deskew.toml model --corner C` measures the blocks at the corner, the path, the fine section and the detector at whichever of -40 and 125 C is not the corner, and the retime flops at the corner, then runs six jobs in one Icarus process:

| Job | Figure |
|---|---|
| reset at the corner temperature, 300 and 600 MHz | lock_cycles_300mhz, lock_cycles_600mhz: CKIN cycles from the release of rst_n to lock |
| reset at -40 C, lock, 64 logic cycles, then -40 to 125 C in 1 ms | ramp_lock_losses_300mhz, ramp_lock_losses_600mhz |
| reset at 125 C, lock, then 125 to -40 C in 1 ms | ramp_back_losses_300mhz, ramp_back_losses_600mhz (project rows ramp_back_300, ramp_back_600) |

From the block runs alone, before the jobs, it also prints the margins of the codes at the select latches at 300 and 600 MHz (code_margin_300mhz_ps, code_margin_600mhz_ps, with both sides beside them) and the margin of the retime flops' hold time before the detector's next output change (retime_margin_ps). That margin is the earliest output change after a ref rise, less clk_logic's rise after its ref rise and less the flops' hold time (detector_output_ps, retime_clock_ps and retime_hold_ps, printed beside it). The project rows code_margin_300, code_margin_600 and retime_margin hold them at zero or above, and the clock notes give the placement that they check.

A loss is a fall of the lock flag, or a decision taken in TRACK on a leaf error over 40 ps. A run that never locks before its ramp counts as one loss, and a start-up that never locks gives the 4000 cycles it ran, so both fail their rows rather than giving no figure. At most two ngspice processes run at once in the model bench; the loop bench runs the same block decks three at a time.

The block runs at the corner are the same decks in the model bench and the loop bench (the loop bench runs them at the header's temperature too), and a fault changes only the decks that include its block. A deck is therefore run once in a signoff run: model/blocks.py names each deck by a hash of its text with every .include file read in (kit libraries under .lib by path and section) and comment lines left out, together with ngspice's init file but for its search path, and keeps each finished run (its output files and log) in `block-runs` in the signoff run folder, beside `spec`, which signoff empties before each run. A bench that writes a deck already kept, or kept by the run around a fault's run, copies that run's outputs, writes its log to NAME.copied-log under a line that says where it ran, and counts no ngspice CPU for it; the CPU report reads only `.log` files, so each run counts once. One process at a time runs or waits for a deck of one name (a file lock). To give the loop bench the model bench's deck, the temperature runs of the path deck at -40 and 125 C moved to a deck of their own (path_scaling), which moved chain_ratio_cold at tt by 1.2e-7 (0.960900159 against 0.960900282 in the CI run of a91cfe2) and left every other figure of the model bench at tt alike to its last printed digit (`signoff sim signoff/deskew.toml model --corner tt` on commit 04a6eda's tree, schematic). At ff (same command on 4808683) chain_ratio_hot moved by 3.5e-7 and the ramps' worst errors by at most 1.3 fs, with every lock time, code, count and loss alike. The loop bench at tt, run by `signoff sim` on 04a6eda in a folder inside the one that held that run's `block-runs` (sim empties its own folder first, and that code read the store of every folder around a run), took all seven block runs from it and wrote a blocks.json identical to that of its run on 9f57b11. A store is now read only from the signoff run itself and, for a fault's run (RUN/faults/NAME/run), from RUN.

The ramps run with the K correction on, as the logic comes out of reset, since no job writes CTRL before them. A ramp job stops with an error if the bit is clear when the ramp starts. The offset job writes CTRL with bit 5 set, so its force and release leave the correction on.

## Logic bench

`signoff sim signoff/deskew.toml logic --corner tt` runs thirteen cocotb cases around the model, with the typical block figures typed in `tests/cases/model/blocks_tt.json` (the file names the model bench run that made them), and then the Icarus reset test `tests/logic/tb_reset.sv`, whose `unknown_outputs = N` line it relays. A missing line, a compile error or a case that makes no check fails the bench. A failing check is listed under its case and counted in failed_checks.

| Case | Checks |
|---|---|
| startup_600, startup_300 | lock within 200 input cycles of reset, then held for 100 logic cycles without lost |
| calibration_fails | at 100 MHz the reading is over 63: cal_error, codes, tdc_arm and lock held for 60 cycles, state HALT |
| retune | 600 to 580 MHz in lock raises lost, the loop locks again and holds |
| restart_high | tracking at coarse 51 (300 MHz), restart: coarse_sel zero for 2 cycles, tag reset while drained, a TDC pass, lock at a lower code |
| search_to_16 | a TDC reading 4 steps short: the search ends at fine 16 without cal_error, then lock |
| handoffs | forced two coarse steps below and above lock: an up and a down hand-off, no fb edge moving more than 2.5 fine steps, lock after each |
| dither | a 0.1 ps window: lock on alternating decisions, no lost, the path within 2.5 fine steps |
| reset_running | rst_n in lock clears every output, then lock from reset |
| registers | reset values, STATUS, live COARSE and FINE, both TDC readings, CTRL page, both K ratios, the UPDATE clamp (U of 0, 1 and 2 read 3, 5 reads 5), TDCCFG |
| force_through_reset | forced 13 steps down from tracking: coarse_sel zero for 2 cycles with tag_reset, the forced codes with handoff low, then a hand-off after release |
| update_clamp | U written as 1 reads 3, lock, and no limit cycle over 300 logic cycles |
| first_snapshot_zero | at 125 C and 585 MHz the first reference edge comes within half a step of the ring start, so the first snapshot reads zero: no cal_error, lock from the second snapshot |
| k_correction_ff | fine section scaled to ff's 10.1 fine steps a coarse step, period slewed both ways: the first hand-off each way uses the reset K of 11 and moves the edge 0.5 to 1.3 fine steps the wrong way, the third uses the corrected K and moves it less than 0.4 step |

## Results

Runs on the schematic, each `signoff sim signoff/deskew.toml model --corner C -j 1 --out build/signoff-model-final-C` on the working tree of 21 Dec 2026 between 07:53 and 08:05 UTC, after commit 6ae9705, with the fine section, the detector and the tag FIFO split into leaf cells and the coarse stage as resized that morning.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_cycles_300mhz | 88 | 52 | 76 |
| lock_cycles_600mhz | 88 | 76 | 76 |
| ramp_lock_losses_300mhz, _600mhz | 0, 0 | 0, 0 | 0, 0 |
| ramp_back_losses_300mhz, _600mhz | 0, 0 | 0, 0 | 0, 0 |
| worst leaf error of a decision in the ramps (ps) | 23.2 | 26.8 | 20.8 |
| coarse step (ps, codes 8 to 56) | 105.4 | 146.8 | 78.2 |
| fine span (coarse steps) | 1.48 | 1.41 | 1.54 |
| window, centre (ps) | 24, -1.3 | 28, -3.7 | 18, -2.2 |
| TDC turn, offset (steps) | 17.07, 3.46 | 16.39, 3.65 | 16.50, 3.42 |
| chain ratio at -40 C, at 125 C | 0.976, 1.080 | 0.935, 1 | 1, 1.146 |
| CPU: ngspice, cocotb, whole bench (s) | 199, 28, 228 | 193, 28, 222 | 180, 33, 214 |

Every row is met at every corner in these runs. The logic bench, with the tt figures of this run typed in, ran 13 cases with no failed check and unknown_outputs = 0, in 2.5 CPU seconds of cocotb (`signoff sim signoff/deskew.toml logic --corner tt` on commit 20acfaa).

The model found one way for start-up to fail. When the interval from the fb edge to the next ref edge, with the line at its minimum, falls just past the TDC's zero, the first snapshot reads count 0 and phase 0. The logic took that for a missing feedback edge and raised cal_error, although the second snapshot of the same pass holds a valid reading one period later. Earlier runs of the same day hit it at tt at 125 C and 600 MHz, and at -40 C and 600 MHz, with cells that have since changed, and the frequency sweep below hits it at some frequencies at tt and ss. In the model the window is half a step wide. On the chip it may be wider, from the moment the snapshot flop sees the ring armed to the first stage change. The logic now takes the second snapshot when only the first reads zero, and raises cal_error only when both read zero (case first_snapshot_zero).

Delays change less with temperature than the plan assumed: the chain step moves by 11 % at tt, 7 % at ss and 15 % at ff between -40 and 125 C, against about 30 % in the plan, so a ramp moves the loop through at most three coarse codes at tt and ss and six at ff.

### K correction from reset

We ran the model bench again with the K correction on from reset and the hand-off verdict of the logic notes: `signoff sim signoff/deskew.toml model --corner C --out /tmp/logic-runs/model3-C` on commit 025d355 (schematic, block runs of that commit). Every row is met. The K in use at the end of each ramp comes from the ramp job's results (end_k_up, end_k_down). The ramps at 300 MHz give the same codes and K, and worst errors within 0.2 ps of those at 600 MHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_cycles_300mhz, _600mhz | 76, 76 | 52, 76 | 76, 76 |
| ramp_lock_losses_300mhz, _600mhz | 0, 0 | 0, 0 | 0, 0 |
| ramp_back_losses_300mhz, _600mhz | 0, 0 | 0, 0 | 0, 0 |
| fine steps a coarse step (16 / fine span) | 10.8 | 11.3 | 10.2 |
| worst leaf error at 600 MHz, ramp from -40 C and from 125 C (ps) | 13.0, 15.6 | 12.7, 23.0 | 14.6, 15.5 |
| K_up, K_down at the end of the ramp from -40 C | 11, 11 | 11, 11 | 11, 10 |
| K_up, K_down at the end of the ramp from 125 C | 11, 11 | 11, 11 | 10, 11 |
| CPU of ngspice, cocotb (s) | 229, 13.1 | 196, 11.6 | 214, 12.8 |

At ff the ramp from -40 C makes down hand-offs and the one from 125 C up hand-offs, and each direction's K falls to 10. The worst error of the ramp from -40 C at ff was 17.0 ps with the correction on and the earlier verdict (commit a7ddd95, K left at 11), and is 14.6 ps now. At tt and ss every hand-off misses by less than half a step and K stays at 11.

## Frequency sweep

`make model-sweep` runs the model bench at tt, ss and ff with `--sweep`, which adds 19 frequencies between 300 and 600 MHz to the two of the rows: at each, lock from reset at the corner temperature and both ramps, each ramp after its own start-up at its first temperature. The tables go to `build/model_sweep/`. It is not part of CI. It took 287, 239 and 309 CPU seconds of ngspice and cocotb at tt, ss and ff, besides the block runs.

We ran `make model-sweep` once, on the schematic, on the working tree after commit 20acfaa (the cells of that commit, before the receive tree gained its fbbuf dummy in the model's block runs), from 08:50 to 09:40 UTC. The sweep adds 288.8 CPU seconds at ss and 280.6 at ff to the bench (the tt figure fell off the end of signoff's summary line, and its run folder was emptied by the next corner), besides the block runs.

Each cell gives the input cycles to lock from reset (with the locked coarse and fine codes) and then the losses in the ramp from -40 C and in the ramp from 125 C.

| MHz | tt lock | tt ramps | ss lock | ss ramps | ff lock | ff ramps |
|---|---|---|---|---|---|---|
| 300 | 88 (19/8) | 0, 0 | 52 (32/16) | 0, 0 | 76 (30/12) | 0, 0 |
| 315 | 88 (17/14) | 0, 0 | 88 (30/14) | 0, 0 | 88 (28/10) | 0, 0 |
| 330 | 88 (16/10) | 0, 0 | 52 (28/16) | 0, 0 | 76 (26/12) | 0, 0 |
| 345 | 76 (15/8) | 0, 0 | 88 (27/5) | 0, 0 | 88 (25/5) | 0, 0 |
| 360 | 52 (13/16) | 0, 0 | 88 (25/10) | 0, 0 | 88 (23/10) | 0, 0 |
| 375 | 52 (12/16) | 0, 0 | 52 (23/16) | 0, 0 | 88 (22/5) | 0, 0 |
| 390 | 52 (11/16) | 0, 0 | 88 (22/10) | 0, 0 | 76 (20/12) | 0, 0 |
| 405 | 76 (34/12) | 0, 0 | 64 (21/8) | 0, 0 | 88 (19/10) | 0, 0 |
| 420 | 52 (32/16) | 0, 0 | 52 (19/16) | 0, 0 | 76 (18/8) | 0, 0 |
| 435 | 76 (31/8) | 0, 0 | 64 (18/16) | 0, 0 | 76 (17/8) | 0, 0 |
| 450 | 52 (29/16) | 0, 0 | 88 (17/14) | 0, 0 | 76 (16/8) | 0, 0 |
| 465 | 88 (28/12) | 0, 0 | 52 (16/16) | 0, 0 | 88 (15/10) | 0, 0 |
| 480 | 76 (27/8) | 0, 0 | 52 (15/16) | 0, 0 | 76 (14/12) | 0, 0 |
| 495 | 52 (25/16) | 0, 0 | 112 (15/6) | 0, 0 | 76 (13/12) | 0, 0 |
| 510 | 52 (24/16) | 0, 0 | 76 (14/8) | 0, 0 | 52 (12/16) | 0, 0 |
| 525 | 88 (23/14) | 0, 0 | 88 (13/12) | 0, 0 | 76 (12/8) | 0, 0 |
| 540 | 88 (22/14) | 0, 0 | 88 (12/14) | 0, 0 | 76 (11/12) | 0, 0 |
| 555 | 52 (21/16) | 0, 0 | 112 (12/6) | 0, 0 | 88 (34/5) | 0, 0 |
| 570 | 52 (20/16) | 0, 0 | 88 (23/10) | 0, 0 | 88 (32/14) | 0, 0 |
| 585 | 76 (20/8) | 0, 0 | 88 (22/10) | 0, 0 | 76 (31/12) | 0, 0 |
| 600 | 88 (19/8) | 0, 0 | 76 (21/12) | 0, 0 | 76 (30/12) | 0, 0 |

Every one of the 63 start-ups locked, within 112 input cycles, and none of the 126 ramps lost lock. The earlier sweep, on the logic before a first snapshot at zero was read from the second, had seven start-ups that ended in cal_error (four at tt, three at ss).

## Figures of a signoff run

`make plots RUN=FOLDER` draws two figures from the model bench's runs in a signoff run folder (build/signoff by default). Each footer names the commit of the clean clone that holds the folder, or the one given as COMMIT=HASH. The figures below were drawn by `make plots RUN=FOLDER` on commit 5b15ba8 from the CI run of 8dc781e, whose model bench simulated the extracted fine section and every other block from its schematic.

![Delay against code](plots/delay_codes.png)

The left panel holds line_rise_s and line_fall_s of blocks.json for every coarse code at fine 0, the right one fine_rise_s and fine_fall_s for every fine code, measured behind a chain entered at coarse code 2. The fine deck gives a span of 1.48, 1.40 and 1.57 coarse steps at tt, ss and ff, against 1.48, 1.44 and 1.57 from the line bench of the same run.

![Lock from reset](plots/model_lock.png)

`doc/plots/plot_model_lock.py` makes the lock jobs with the model bench's own `jobs_for`, from blocks.json, ratios.json and the code_output_ps the bench printed, and runs each through `lock_from_reset` in the model's harness, then holds lock for 64 logic cycles as the bench's lock job does. The leaf error and the codes of every launched edge are read from the plant afterwards. The script stops when the cycles to lock or the locked codes differ from those the run printed, so a figure drawn on a tree whose model or logic has moved on is refused.

## Circuit fault

`tests/faults/tree_trunk_kilohm.patch` enters the last Metal3 segment of the clock tree as 3.667 kilohms. Both leaves get slow edges, and fbbuf, driven by the replica leaf, then lags refbuf, driven by the CKIN pin, so the loop holds the receive leaf early of the pin. We checked it by hand on a copy of the tree in `build/faultcheck/tree` (patch applied, `make cells`, then `signoff sim signoff/deskew.toml model --corner tt -j 1`, at 07:40 UTC). The tree delay went to 609 ps and the replica with fbbuf to 697 ps (about 350 and 395 ps without the slip), the worst leaf error of a decision in the ramps to 93 ps, and the ramps lost lock 10,281 and 20,561 times at 300 and 600 MHz, so ramp_300 and ramp_600 fail while the start-up rows still pass (88 cycles). The `[[fault]]` entry in `signoff/model.toml` expects spec:ramp_300 to fail.

After the receive tree became dsk_rxtree in the block runs we ran the same check (schematic) at all three corners on a copy of the working tree after commit 20acfaa (`signoff sim signoff/deskew.toml model --corner tt,ss,ff -j 3`). ramp_lock_losses_300mhz came out at 25322 at tt and 13598 at ss, and at ff the bench stopped because a leaf edge never crossed its 50 % level (`no rise crossing of 0.63`), which fails the row as well.

## Limits of the model

- Supply noise, device noise and mismatch are absent; the model is deterministic.
- The 0.7 ns settling of the logic's outputs and the 0.1 ns latch setup are assumed from the plan, not measured.
- The fine section's ratio comes from fine 16 alone, so every fine code scales alike.
- The first edge after all 16 fine bits change at once is faster than the edges after it, by 2.9 ps at tt, 11.0 ps at ss, 17.4 ps at ss and -40 C and 0.4 ps at ff (fine section temperature runs of 103e744, and the hand run in the loop model notes). The model takes every edge at the settled delay, although a hand-off changes up to 11 bits at once.
- The TDC takes its missed-edge threshold at the decode's zero, which is optimistic if the ring starts later than the snapshot flops arm.

## Extracted fine section

Once the fine section was drawn, the model bench takes it from the signoff netlist, so the fine deck
and every deck that holds dsk_path simulate its extraction (capacitance only); `block_files` leaves out
spice/dsk_fine.sp when the netlist defines the cell. At ss the extracted section at code 16 needs about
0.74 ns from ckd to fout, and the fine deck, which stopped 0.8 ns after the last ckd fall, ended before
the last fout fall (CI run of bc5172b: no value at ss). It now runs a whole period and 0.2 ns past the
last launch's ckd rise. With it, `signoff sim signoff/deskew.toml model --corner ss` gave lock from
reset in 76 and 52 cycles (300 and 600 MHz), no loss in either ramp, a code margin of 347 ps and a
retime margin of 263 ps. The tt and ff figures are those of the CI run of bc5172b (README).


### Window from measured offsets

With the detector's window taken from each cycle's measured fb offset, `signoff sim
signoff/deskew.toml model --corner C --out build/sim-agree-model-C` on commit f646253 (schematic,
extracted fine section) met every row of the model bench at tt, ss and ff. Lock from reset and the
code margins came out as in the runs above and in the CI run of bc5172b.

| Figure | tt | ss | ff |
|---|---|---|---|
| window, centre (ps) | 23.94, -0.81 | 30.90, -1.42 | 18.26, -0.48 |
| lock_cycles_300mhz, _600mhz | 76, 76 | 76, 52 | 64, 64 |
| losses in the four ramps | 0 | 0 | 0 |
| code margin, retime margin (ps) | 332, 177 | 347, 263 | 320, 127 |

## Temperature runs of the fine section and the detector

Until commit aedc6fe the model scaled the fine step, the detector window and its centre with the chain's ratio, and no block run gave them at -40 or 125 C. The model bench now runs the fine section and the detector at the other temperature of the corner (both at tt) and gives each its own ratio, with the centre moved by a shift (see Parameters). It also measures the retime flops at the corner, and retime_margin now subtracts their hold time.

We ran `signoff sim signoff/deskew.toml model --corner C --out build/sim-temp-C` at ss, ff and tt, in that order, on commit 103e744. The fine section is the extraction that the bench takes from the signoff netlist, and every other block is the schematic. Every row of the model configuration is met at every corner. Those runs took the detector's window from the walk's own offsets, before the window came from the measured offsets above; the two meet in the next CI run.

| Figure | tt (25 C) | ss (125 C) | ff (-40 C) |
|---|---|---|---|
| chain ratio at -40 C, at 125 C | 0.9609, 1.0648 | 0.9225, 1 | 1, 1.1393 |
| fine ratio at -40 C, at 125 C | 0.9674, 1.0900 | 0.9136, 1 | 1, 1.1708 |
| window ratio at -40 C, at 125 C | 1.021, 1.000 | 1.065, 1 | 1, 1.000 |
| centre shift at -40 C, at 125 C (ps) | +0.22, +0.04 | -0.10, 0 | 0, +0.01 |
| window, centre at the corner (ps) | 24, -0.82 | 31, -1.36 | 19.5, -1.02 |
| fine steps a coarse step at -40 C, corner, 125 C | 10.72, 10.79, 10.54 | 11.52, 11.41 at 125 C | 10.22 at -40 C, 9.94 |
| lock_cycles_300mhz, _600mhz | 76, 76 | 76, 52 | 64, 64 |
| ramp_lock_losses_300mhz, _600mhz | 0, 0 | 0, 0 | 0, 0 |
| ramp_back_losses_300mhz, _600mhz | 0, 0 | 0, 0 | 0, 0 |
| worst leaf error, ramp from -40 C and from 125 C, 600 MHz (ps) | 15.0, 14.2 | 19.8, 22.0 | 15.8, 18.1 |
| retime flop setup, hold (ps) | 10.4, 29.9 | 5.4, 44.9 | 5.9, 19.5 |
| detector_output, retime_clock (ps) | 342.6, 165.2 | 492.8, 230.0 | 247.0, 120.0 |
| retime_margin (ps) | 147.5 | 217.9 | 107.4 |
| code_margin_300, _600 (ps) | 332.0, 332.0 | 346.8, 346.8 | 319.6, 319.6 |

The fine steps a coarse step are 16 over the fine span in mean coarse steps (codes 8 to 56), taken at the other temperature through the two ratios. Between -40 and 125 C they now move by 1.7 % at tt, 1.0 % at ss and 2.7 % at ff, where the chain's ratio alone held them fixed. The line bench gives 11.54 at ss, 1.14 V, -40 C and 11.12 at ss, 1.14 V, 125 C, a move of 3.8 %. Its -40 C figure agrees with the model's 11.52, and its 125 C figure lies 0.3 step below the model's 11.41. We have not found the cause. The line bench takes one coarse step (its launches 23 and 24) and the fine span between two launches at one coarse code, while the model uses the mean coarse step of codes 8 to 56 and the settled fine 16. We have not checked whether the line bench's fine 16 launch is the first one after its code change.

The retime flops' hold time is measured (retime deck, Parameters), not bounded. It takes 20 to 45 ps off retime_margin, which stays above 100 ps at every corner. At ss the margin was 262.8 ps in the run of aedc6fe below, and the 44.9 ps hold brings it to 217.9 ps.

Against the run of aedc6fe at ss (`signoff sim signoff/deskew.toml model --corner ss --out build/sim-base-ss`), the lock times, locked codes and losses are unchanged. The worst leaf error of the ramp from -40 C at 600 MHz rose from 12.9 to 19.8 ps, and that of the ramp from 125 C from 20.9 to 22.0 ps, both well inside the 40 ps that counts a loss.

The new runs cost the following ngspice CPU seconds, on a machine shared with other runs, so the figures carry the spread of that load.

| Deck | tt | ss | ff |
|---|---|---|---|
| fine_scaling (3 runs at tt, 2 elsewhere, about 8 ns each) | 18.2 | 10.1 | 9.7 |
| pd_scaling (2 runs at tt, 1 elsewhere) | 95.1 | 64.0 | 42.9 |
| retime_hold (about 180 ns) | 67.6 | 72.4 | 65.1 |
| all three | 180.9 | 146.5 | 117.7 |
| whole bench, ngspice | 791.3 | 702.9 | 673.3 |
| wall time of the bench | 7 min 44 s | 8 min 20 s | 8 min 7 s |

The run of aedc6fe at ss took 519.7 CPU seconds of ngspice and 6 min 47 s. The bench stays well within its 25 minutes at each corner.
