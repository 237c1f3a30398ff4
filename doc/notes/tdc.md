# Start-up TDC (dsk_tdc)

The TDC measures the time from a feedback edge (start, fb) to the next reference edges (stop, ref) in coarse line steps, so the logic can load it as the first coarse code. A gated ring of 8 `dsk_stage` cells, closed through a NAND (`dsk_tdc_gate`), runs from the start edge. Two 4-bit ripple counters count its turns, and two sets of `dsk_freeze` latches snapshot the counters, the gating NAND's tap and the 8 stage taps at the first and at the second stop edge. The ring then stops, so every output is static when the logic reads it.

## Ports

| Port | Dir | Notes |
|---|---|---|
| arm | in | low clears the counters and the sequence flops and opens the snapshot latches |
| start | in | fb, rising edge, two flop clock inputs (about 2 fF) |
| stop | in | ref, rising edge, two flop clock inputs (about 2 fF) |
| cnt1_0..cnt1_3, cnt2_0..cnt2_3 | out | turn count at the first and second stop edge, bit 0 first |
| ph1_0..ph1_8, ph2_0..ph2_8 | out | gating NAND tap (ph_0, net turnclk) and stage 1 to 8 taps at the first and second stop edge |
| VDD, VSS | | |

## Operation

While arm is low the ring is idle with every stage output high. After arm rises, the first start edge is sampled into `xarm` and the second one starts the ring (`xgo`, then the run AND and two delay inverters into the gating NAND). Waiting for the second start edge gives the flop that samples the asynchronous arm a whole period to settle. The first and second stop edges after `go` rises close the first and second snapshot latches (`xfirst`, `xsecond`), and the second also drops run. A pass therefore takes at most two start periods and two stop periods after arm rises. The outputs settle about 0.5 ns after the second stop edge at tt, and up to 0.6 ns after it at ss when that edge closes ph_8 just as it turns. They stay frozen until arm falls.

A stop edge less than about 0.2 ns after the start edge (tt) comes before `go` and is not taken, so the reading then runs to the next stop edge, one period later. The sequence flop sampling `go` on that edge can be held metastable for a stop edge within a few picoseconds of the boundary, which delays the snapshot. We have not measured how often that happens.

## Decode

A turn of the ring passes through 18 tap states. The falling wave runs from the gating NAND (ph_0) through stages 1 to 8, and the rising wave follows in the same order. The logic (`dll_tdc_decode`) numbers them with z, the number of zeros among ph_0..ph_8:

- code = z if ph_0 is low, else 0 if z is 0, else 18 - z
- steps = P x count + phase(code) + offset

| Code | Taps | phase(code) | Width at tt (steps) |
|---|---|---|---|
| 0 | all high | 0 | 1.06 |
| 1 | ph_0 low | 1 | 0.90 |
| 2 to 8 | ph_0..ph_(code-1) low | code | 0.92 to 1.00 |
| 9 | all low | 9 | 0.44 |
| 10 | ph_0 high | 9 | 0.87 |
| 11 to 17 | ph_0..ph_(code-10) high | code - 1 | 0.91 to 1.01 |

The widths are the intervals between tap edges in a hand-run deck of the ring (the bench's locating pass with every tap probed, cells of commit eba8a56, in steps of the bench's step chain). They are much the same at ss and ff, except that code 0 is 1.18 steps and code 9 0.36 steps at ss. A turn is 17.11 steps at tt, 17.12 at ss and 17.05 at ff. Codes 9 and 10 together span about 1.3 steps, so they share a value. The two NAND edges take about 1.1 steps at the ring nodes, split about evenly. The tap latches are slower by about 30 ps on a falling output than on a rising one, and the NAND's tap latch is slower than a stage tap by about 18 ps because it also drives the counter clocks. Code 0 runs from a rising tap (tap 8) to a falling one (turnclk) and so lasts about a step, while code 9 runs from a falling tap to a rising one and lasts less than half a step.

The code edges of the snapshot, in steps of the interval, must fall about midway between whole steps, because the decode gives whole steps. The run delay (`xrundelay1`, `xrundelay2`, two `dsk_tdc_inv`) holds back the ring start by about half a step for that, and with it the reset values P = 17 and offset = +3 fit (see "Code edges" below).

## Counters and the snapshot hazard

A counter snapshotted while it ripples reads a wrong count, and a stop edge just after a turn ends would read code 0 with the old count (17 steps low) or a mix of bits. We avoid it with two counters half a turn apart, both read through their own latches:

- The turn counter clocks as the gating NAND falls, half a step after stage 8 rises. It also counts the start edge, so it clears to all ones (its bits are the flops' qb).
- The half-turn counter clocks as the gating NAND rises, half a step after stage 8 falls, and clears to zero.
- `dsk_tdc_pick` passes the half-turn count when the latched ph_8 is high (codes 0 to 8) and the turn count otherwise (codes 9 to 17). Both counters give the same value at the two switch points, and each is read only from about 8 steps after its own clock edge, so neither is read while it ripples.

The select uses the latched ph_8, the same bit the decode uses, so count and phase agree once the latches settle.

dsk_tdc_pick is a SPICE block (spice/dsk_tdc_pick.sp) that places the leaf dsk_tdc_pick_bit once for each count bit. The bit is a static AND-OR-invert of its turn bit (a) with the inverted select and its half-turn bit (b) with the select, followed by an inverter that drives the logic pin. One dsk_tdc_inv makes the inverted select (selb) for all four bits. Every device is small because the select and both counts are static long before the logic reads them.

The split from one flat leaf into four bits changed no device. netgen's LVS of the flat dsk_tdc_pick netlist of 69885da against the new block flattened with its leaves (kit setup file) matched 42 devices and 32 nets uniquely with no property error. netgen reads an inline `$` comment as more nodes, so the comment was stripped from the block's copy for that run. `signoff sim signoff/deskew.toml tdc --corner tt` on the schematic printed the same figures on 69885da and on 64144c0, every digit alike (error_steps 0.75374, bad_readings 0, step_ps 105.51, snapshot_delay_ps 209.93), and the data files of all four decks were the same byte for byte.

## Loads and matching

Each ring node carries one `dsk_freeze` with g tied high, which is the tap load, and 1 fF of wire estimate, as on the line's chain nodes. Both snapshot latches of a stage hang on that tap latch's output, so the second snapshot adds no load to the ring. The NAND's tap latch (`xt0`) also drives the counter clock inverter and the half-turn counter's first flop. Its two snapshot latches add about 9 ps to both edges of turnclk at tt (134 ps against 124 ps for the fall from ch0, 102 ps against 93 ps for the rise, from a hand-run deck with those latches' inputs tied high). That is under a tenth of a step, against the 8 steps in which each counter settles before it is read, and every swept reading at every corner read the right count. The ring taps are transparent latches where the line uses `dsk_path_tap` (the data gates alone), and the ring stage is about 1.2% slower than the line stage at tt (114.5 ps against 113.1 ps, from a hand-run deck with 20 ps steps). The fitted P takes up most of that.

## Bench

The tdc bench (`benches/tdc.py`) drives start and stop through kit buffers (sg13g2_buf_8) and runs in two steps, with at most two ngspice runs at a time.

The first step is a locating pass beside the step chain. The locating pass puts its first stop edge 0.05 ns after the start edge, too soon to be taken, so the snapshots take the next two stop edges, one and one and a half 300 MHz periods later. It gives two readings, the two snapshot delays and the time of every tap 8 edge after the start edge. The step chain measures the line step on 8 stages loaded like the line (`dsk_path_tap` and 1 fF a node).

The second step sweeps the stop edge across every tap 8 edge that a snapshot meets in service within the first period: from 0.45 ns to one period after the start edge for the first snapshot, and from half a period to one period for the second. A rising tap 8 edge is a count change (code 17 to 0) and a falling one is the switch between the two counters (code 8 to 9), because the latched ph_8 picks the counter. Two stop edges 0.2 coarse steps apart straddle the expected aperture of the ph_8 snapshot latch. Where both read the same side, the bench adds one stop edge past them, for up to four rounds, and fails if the edge is still not crossed. Each pass carries one stop edge of each snapshot where the spacing allows.

Every reading is decoded with the TDCCFG reset values, which the bench reads from the register block (P = 17, offset = +3), and with the phase table, which it reads from the case table of `dll_tdc_decode`. The target is the interval between the edges that the TDC actually used (the start edge before run rose and the stop edge before the snapshot closed), in line steps. The outputs are read 0.75 ns after the last stop edge of a pass. For hand runs, `--passes 2.10,2.65 ...` runs the given pairs of stop edges (ns after the start edge) in place of the sweep and prints each reading, with the signoff variables of a run folder set by hand.

| Figure | Meaning |
|---|---|
| error_steps | row tdc_error: the larger of sampled_error_steps and change_error_steps |
| sampled_error_steps | worst decode error over all readings |
| change_error_steps | worst error that a stop edge between the closest readings on either side of a swept edge can give, taking each side's decoded value at the other side's interval |
| bad_readings | row tdc_count_sweep: readings with an undecided bit or a phase that is no thermometer code, and swept readings that are neither the value before nor the value after their edge |
| swept_edges | pairs of snapshot and tap 8 edge that were swept |
| fitted_error_steps, fitted_steps_per_turn, fitted_offset_steps | P and offset fitted to the same readings for the least worst error, for comparison only |

## Results

Figures are from the schematic, by `signoff sim signoff/deskew.toml tdc --corner CORNER -j 2 --out build/signoff-tdc-CORNER` at commit eba8a56, one corner at a time. CPU is the ngspice time that the bench prints. The loop bench and the crossings have not been run on this version of the TDC.

| Corner | error_steps | sampled_error_steps | change_error_steps | bad_readings | swept_edges | readings | fitted_error_steps | fitted_steps_per_turn | fitted_offset_steps | step_ps | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.754 | 0.554 | 0.754 | 0 | 5 | 14 | 0.510 | 16.89 | 3.04 | 105.5 | 202 |
| ss | 0.850 | 0.650 | 0.850 | 0 | 4 | 14 | 0.415 | 16.74 | 3.24 | 146.8 | 195 |
| ff | 0.903 | 0.703 | 0.903 | 0 | 6 | 18 | 0.543 | 17.03 | 2.84 | 78.4 | 251 |

The row tdc_error is met at every corner. The worst figure at each corner is change_error_steps, which takes the reading on one side of a swept edge at the interval of the closest reading on the other side. At tt it is code 17 before the count change from 0 to 1, 0.75 steps low at the interval of the first code 0 reading. At ss it is code 8 before the counter switch of count 0, 0.85 steps low at the first code 9 reading, and at ff code 9 after that switch, 0.90 steps high at the last code 8 reading.

Every swept reading was the value just before or just after its edge, on both snapshots and at every count change and counter switch of the first period, so the row tdc_count_sweep is met as well.

The logic and the model follow the 9-bit phases. `signoff sim signoff/deskew.toml logic --out build/signoff-logic` ran 13 cases with no failed check and no unknown output, and `signoff sim signoff/deskew.toml model --corner tt -j 2 --out build/signoff-model-tt` fitted 17.07 steps a turn and an offset of 2.96 steps from its own TDC deck and locked in 76 input cycles at 300 and at 600 MHz, with no loss of lock in either ramp (the logic bench at commit eba8a56, the model bench at commit f14747c, which added only a test).

The same decks took 188 s of ngspice CPU at ff and 215 s at ss in an earlier run (commit b75055b), so their CPU time varies by about a third from run to run on the shared machine. The 251 s at ff is over the 4 CPU minutes aimed at.

With P and the offset fitted to the same readings the error is 0.42 to 0.54 steps. Most of the difference is the spread of the code edges across the corners, which a whole-step offset cannot follow (see "Code edges"). The fitted P comes out under 17 at tt and ss because the fit sees at most three counts and only the readings near the edges, while the ring deck gives 17.05 to 17.12 steps a turn.

## Code edges

With the 8 stage taps alone, a turn had 16 codes for about 17 steps, so the decoded value stepped by two at every count change. A stop edge just before or just after the change was then at least one step off whatever the constants, and the bench read 1.26 steps at tt, 1.34 at ss and 1.14 at ff. The gating NAND's tap gives the 18 codes above, and no code is wider than 1.18 steps (code 0 at ss).

A decode in whole steps is off by half a code width plus the distance of the code's centre from a whole step. Three things set how far the centres sit from whole steps:

- The start and stop paths. The first 18-code decode, with no run delay, put the falling wave's code edges within 0.05 steps of whole steps at tt, so a reading could be a whole step off (1.18 steps at tt and 1.39 at ff with the register values, against 0.50 and 0.55 with a fitted offset of 2.53 and 2.35). The run delay moves every code edge by about 0.5 steps at each corner.
- The corner. The start path (sequence flop, run AND, delay inverters, NAND and tap latch) and the snapshot latch's aperture follow the line step only roughly, so the code edges move against whole steps with the corner. The edge after code 8 of count 0 lies at 11.43 steps at tt, 11.74 at ss and 11.20 at ff (bench readings, cells of commit b75055b), and the whole-step offset cannot follow that spread of half a step. The run delay centres it.
- The turn. With a turn of 17.1 steps against P = 17, each count reads about 0.1 steps lower.

The bench reads the codes next to the tap 8 edges and a few others. A hand estimate over every code, from the code widths above placed at the bench's swept edges, gives a worst error of 0.74 steps at tt for count 0, 0.85 for count 1 and 0.96 for count 2, 0.97 at ss for count 0 and 1.10 for count 1, and 0.80 at ff (counts 0 to 4). At ss the worst codes of count 1 are code 0 and codes 1 to 8, which the bench does not read. In service the second reading is taken only when the first is under the minimum start code (12), so at ss and 300 MHz a reading stays within count 1.

We checked the estimate at ss with hand-run passes (`benches/tdc.py --passes`, commit 85b8221):

| Interval (steps) | Count | Code | Error (steps) |
|---|---|---|---|
| 12.898, 12.973 | 0 | 11 | +0.10, +0.03 |
| 13.899, 13.966 | 0 | 12 | +0.10, +0.03 |
| 16.303, 16.378 | 0 | 14 | -0.30, -0.38 |
| 20.702, 20.852, 20.927 | 1 | 0 | -0.70, -0.85, -0.93 |
| 20.975 | 1 | 1 | +0.03 |
| 21.853, 21.948 | 1 | 2 | +0.15, +0.05 |
| 24.257 to 24.654 | 1 | 4 | -0.26 to -0.65 |

The code edges lie at least 0.07 to 0.11 steps earlier than the estimate puts them, so it overstates the error by about that much. The worst reading is the far end of code 0 of count 1, which lies 0.93 to 0.98 steps low (its edge to code 1 falls between 20.927 and 20.975 steps). That is within the limit, by less than the bench's figure of 0.85 steps at ss shows, and it stays in the pending list as an open item.

A wider NMOS in the gating NAND (0.8 um against 0.6 um, commit 5bc6fd2) brought the turn to 17.02 steps at tt and ss and 16.95 at ff, narrowed code 0 to 1.03 steps at ss and took the estimate at ss to 0.96 steps for count 1. But it also moved every code edge 0.07 steps earlier, and the bench read 0.74 steps at tt, 0.81 at ss and 1.04 at ff (the code 9 reading after the switch at 28.16 steps, decoded 1.04 steps high at the reading before it). We went back to 0.6 um. Closing the ss and ff spread needs a start path whose delay follows the line step more closely, or a stop path with the same kind of gates.

## Coverage and cost

The second snapshot also meets tap 8 edges after the first period (up to two periods at 300 MHz), where the counters hold counts 2 to 4. Those edges are not swept, because each stop edge there costs the ring's whole run, about 25 s of CPU at tt, which the budget of 4 CPU minutes a corner does not hold. The counts there differ only in which counter bits ripple, and each counter is read at least 8 steps after its own clock edge. The locating pass reads once there, 1.5 periods after the start edge, so the decode error at a higher count is still measured.

The sweep's two stop edges per edge lie 0.2 steps apart (21 ps at tt, 29 ps at ss, 16 ps at ff), a step that the budget allowed. change_error_steps bounds the error at each swept edge from that spacing, so at those edges error_steps can only overstate the worst error, by at most 0.2 steps. A finer sweep would tighten it.

## Size and power

With arm low and start and stop at 600 MHz, the TDC drew 12.5 uW at tt (a hand-run deck, 8.3 ns average of its own supply current), before the ninth phase bit and the run delay were added. That deck has not been run again. The TDC holds 1120 MOSFETs, counted from the leaf netlists: 192 in the ring stages, 4 in the gating NAND, 516 in 43 freeze latches (9 taps and 34 snapshot latches), 208 in 8 toggle flops, 104 in 4 sequence flops, 84 in the two count selects, 6 in the run AND and 6 in the counter clock inverter and the two run delay inverters.

## Design notes

- First select scheme (hand-run deck, tt): the first cut switched from the half-turn to the turn counter at phase 5. The turn counter's first bit moved 350 ps after the gating NAND fell and the 4-bit ripple took about 800 ps, against about 5 steps (570 ps) plus the tap delay before phase 5. We moved the switch to ph_8, which leaves about 8 steps for either counter to settle.
- Ring slower than the line in the bench (tdc bench, tt): the TDC decks ran with a largest time step of 100 ps and the step chain with 5 ps. The coarse step came out about 8% long in the TDC deck, and the fitted P was 19.5 with an error of 2.3 steps. Both decks now use a largest step of 20 ps, which keeps gate delays within 0.7% of a 5 ps run.
- Gating NAND too slow (hand-run ring deck, tt): a copy of the chain gate (0.3/0.25 um) took 182 ps for its two edges, 1.6 steps, so a turn was 18.1 steps and phases 0 and 8 each spanned 1.8 steps. The gate now has 0.6/0.13 um devices, about the same gate area, and takes 114 ps (a turn of 17.2 steps).
- Bench supply (tdc bench, tt): feeding VDD through 0.5 ohm with no decoupling made the run stop with a time step too small at node vdd. The TDC's reading does not depend on supply noise, so the bench feeds VDD directly.
- Overlapping start pulses in the bench gave a non-monotonic PWL source. Pulse widths now follow the edge spacing.
- Row judged with fitted constants (review finding R19): the bench fitted P and the offset at each corner and reported the error with them, while the logic decodes with the TDCCFG reset values. The row's figure is now the error with the values read from the register block, and the fitted error is printed beside it as fitted_error_steps.
- Error at a count change missed by the interval grid (tdc bench, tt, ss, ff): none of the 20 intervals fell near a count change, where the decoded value jumps by two steps, so the bench reported 0.93 to 0.96 steps. The sweep reads both sides of every change, and change_error_steps bounds the error between them. The cause and the fix are under "Code edges".
- Reading taken too early (tdc bench, ss): with the stop edge just at the ph_8 snapshot latch's aperture, ph2_8 settled 0.6 ns after the stop edge (0.3 ns after the gate closed), and the bench read it 0.5 ns after, so three readings came out undecided. The logic reads the TDC four logic cycles after arming it, so only the bench changed. It now reads 0.8 ns after the last stop edge.
- Sweep beside the aperture (tdc bench, tt and ss): stop edges placed where the gate falls as tap 8 crosses half the supply all read the old value, because the latch takes the new level only 0.8 to 1.0 steps later. Placing them midway between the latch's inner node and output crossing still missed by up to 36 ps at ss. The sweep now starts from the inner node's crossing plus a lead for each kind of edge and adds stop edges until it has read both sides.
- Bench cost (tdc bench, tt): the 20-interval bench took 445 s of CPU at tt. About 20 s of each TDC deck went into the operating point, where the default solver took about 2,000 iterations with gmin stepping and KLU takes a few hundred. The decks now use KLU, the spare stop edge and the full-period waits are gone, and the passes carry sweep stop edges only, which keeps the bench within 4 CPU minutes a corner.
- Code edges on whole steps (tdc bench, tt, ss, ff): the first 18-code decode read 1.18 steps at tt, 0.91 at ss and 1.39 at ff with the register values, although a fitted offset (2.53, 2.71 and 2.35) gave 0.41 to 0.55 steps. The code edges of the falling wave sat within 0.05 steps of whole steps at tt, so a reading near either edge of a code was almost a step off. Two inverters in the run path now hold back the ring start by about half a step, which brought the bench to 0.75, 0.85 and 0.90 steps (commit b75055b).
- Turn longer than P (hand-run ring deck, estimate and hand-run passes, ss): with the run delay in, a turn is 17.12 steps at ss and code 0 is 1.18 steps wide, and the estimate over every code gives 1.10 steps at count 1, away from the edges the bench reads. A 0.8 um NMOS in the gating NAND fixed ss in the estimate but took the bench to 1.04 steps at ff, so it was taken out again (see "Code edges"). Hand-run passes then put the worst reading at ss at 0.93 to 0.98 steps, at the far end of code 0 of count 1. The margin there is open.
- Arm low too short in the bench (tdc bench, ss): shortening arm's low time between passes to 0.2 ns left `xfirst` and `xsecond` set at ss, so run never rose in the next pass and the bench stopped with no run edge. The bench holds arm low for 0.4 ns. The logic holds arm low for at least a logic cycle, so the TDC itself is not affected.
