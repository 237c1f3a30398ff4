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

| Code | Taps | phase(code) | Width at ss (steps) |
|---|---|---|---|
| 0 | all high | 0 | 1.14 to 1.32 |
| 1 | ph_0 low | 1 | 0.64 to 0.85 |
| 2 to 8 | ph_0..ph_(code-1) low | code | 0.97 to 1.14 |
| 9 | all low | 9 | 0.14 to 0.31 |
| 10 | ph_0 high | 9 | 0.75 to 0.80 |
| 11 to 17 | ph_0..ph_(code-10) high | code - 1 | 0.84 to 1.15 |

The widths are the distances between the code edges that the tdc bench found at ss (run of commit 22e0c6f under "Results"), each edge taken midway between the closest readings on either side, over every count in range. They are the widths as a snapshot sees them, so the latches' apertures are part of them. Codes 3 to 7 last 0.97 to 1.03 steps. Codes 9 and 10 together span about 1 step, so they share a value. Code 0 ends when the ph_0 latch takes turnclk's fall, and turnclk's tap latch also drives the counter clocks, so code 0 is wide and code 1 narrow. Code 8 ends at a ph_8 edge, whose latch also drives the count select, and is wide, while code 9 after it lasts a quarter of a step.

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

The first step is a locating pass beside the step chain. Its first stop edge comes 0.05 ns after the start edge, too soon to be taken, so the snapshots take the next two stop edges, one 300 MHz period later and 0.3 ns past two periods. It gives two readings, the two snapshot delays and the time of every edge of the nine taps (turnclk and tap1 to tap8) after the start edge, with the time at which the inner node of that tap's second snapshot latch follows. The step chain measures the line step on 8 stages loaded like the line (`dsk_path_tap` and 1 fF a node).

The second step sweeps the stop edge across every tap edge that a snapshot meets in service:

- The first snapshot from 0.45 ns to one 300 MHz period after the start edge.
- The second snapshot from one 600 MHz period to two 300 MHz periods, where the counters reach count 2 at ss, 3 at tt and 4 at ff.

Each tap edge ends one code and starts the next, so a reading on either side of every edge in a range reads each code of each count near both of its ends. The stop edge that just catches a change is predicted from the tap edge, the inner node and a latch lead in coarse steps (`LATCH_LEAD`). The lead is larger for a rising tap edge, and on a falling one the ph_8 latch needs more than the others because its output also drives the count select. Two stop edges 0.2 steps apart straddle the prediction. Where both read the same side, the next round adds a stop edge 0.2 steps further out. Where the bound of an edge (see below) could set the figure, the next round splits the gap between its closest readings, down to 0.06 steps. The bench runs up to six rounds and fails if an edge in range is still not read on both sides.

A pass carries one stop edge of each snapshot, at least 0.5 ns apart. The second snapshot's stop edges set the run time, so each is paired with the latest first snapshot stop edge that leaves room, and all passes of a round are split over two decks of about equal length. Both decks of a round and the locating and step decks use trtol = 1 and a largest step of 40 ps.

Every reading is decoded with the TDCCFG reset values, which the bench reads from the register block (P = 17, offset = +3), and with the phase table, which it reads from the case table of `dll_tdc_decode`. The target is the interval between the edges that the TDC actually used (the start edge before run rose and the stop edge before the snapshot closed), in line steps. The outputs are read 1.5 ns after the last stop edge of a pass. For hand runs, `--passes 2.10,2.65 ...` runs the given pairs of stop edges (ns after the start edge) in place of the sweep and prints each reading, and `--estimate` prints the error of every code from the locating pass and the latch leads alone. Both need the signoff variables of a run folder set by hand.

| Figure | Meaning |
|---|---|
| error_steps | row tdc_error: the largest of sampled_error_steps, change_error_steps and range_end_error_steps |
| sampled_error_steps | worst decode error over all readings |
| change_error_steps | worst error that a stop edge between the closest readings on either side of a swept edge can give, taking each side's decoded value at the other side's interval |
| range_end_error_steps | error at both ends of each snapshot's range, taking the code read next to the first and last swept edge at the end's interval |
| bad_readings | row tdc_count_sweep: readings with an undecided bit or a phase that is no thermometer code, and swept readings that lie more than two codes from their edge or on the wrong count |
| swept_edges_1, swept_edges_2 | tap edges swept for each snapshot |
| codes_read_1, codes_read_2 | distinct count and code pairs read by the sweep of each snapshot |
| highest_count_1, highest_count_2 | highest count inside each snapshot's range |
| fitted_error_steps, fitted_steps_per_turn, fitted_offset_steps | P and offset fitted to the same readings for the least worst error, for comparison only |
| ngspice_cpu_s | CPU time of the bench's ngspice runs |

## Results

Figures are from the schematic, by `signoff sim signoff/deskew.toml tdc --corner CORNER --out /tmp/tdc-runs/CORNER`, one corner at a time. The ss and ff runs are of commit 22e0c6f. The tt run is of the bench of commit 7bee585, run on a working tree that held the same files, and it read 0.75 ns after the last stop edge where 22e0c6f reads 1.5 ns after it. Every reading of that run was decided at 0.75 ns and was the code just before or just after its edge, so we expect the same readings from 22e0c6f, but the run has not been repeated on it. CPU is the ngspice time that the bench prints.

| Corner | error_steps | sampled | change | range ends | bad_readings | edges swept (1st, 2nd) | highest count (1st, 2nd) | readings | fitted error | fitted P | fitted offset | step_ps | CPU s | Wall min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.869 | 0.817 | 0.869 | 0.688 | 0 | 29, 50 | 1, 3 | 276 | 0.634 | 17.08 | 3.03 | 106.2 | 1996 | 17.3 |
| ss | 0.986 | 0.937 | 0.986 | 0.386 | 0 | 20, 36 | 1, 2 | 202 | 0.619 | 17.05 | 3.21 | 148.9 | 1195 | 10.3 |
| ff | 0.937 | 0.885 | 0.937 | 0.700 | 0 | 39, 67 | 2, 4 | 340 | 0.717 | 17.10 | 2.76 | 78.2 | 3141 | 27.0 |

The row tdc_error is met at every corner, with little margin at ss. The worst figure at each corner is change_error_steps, the bound at one swept edge, which lies at most the spacing of its two closest readings above the worst reading there. At ss it is the far end of code 0 of count 2 in the second snapshot, read 0.94 steps low at 37.94 steps, with its bound at 0.99. At ff the first snapshot reads codes 4 to 6 of count 0 up to 0.89 steps high near their start, and the second snapshot reads count 4 up to 0.88 steps low, the spread that a turn of 17.1 steps against P = 17 leaves over four counts. The listing of the tt run was not kept.

Every reading was decided, and every swept reading was the value on its side of its edge, on both snapshots and at every code of every count in range, so the row tdc_count_sweep is met as well.

With P and the offset fitted to the same readings the error is 0.62 to 0.72 steps. The fit takes up the turn (17.05 to 17.10 steps) and centres the offset, but it cannot narrow the codes that the ph_0 and ph_8 latches stretch (see "Code edges").

## Code edges

With the 8 stage taps alone, a turn had 16 codes for about 17 steps, so the decoded value stepped by two at every count change. A stop edge just before or just after the change was then at least one step off whatever the constants, and the bench read 1.26 steps at tt, 1.34 at ss and 1.14 at ff. The gating NAND's tap gives the 18 codes above.

A decode in whole steps is off by half a code width plus the distance of the code's centre from a whole step. Four things set how far the centres sit from whole steps:

- The start and stop paths. The first 18-code decode, with no run delay, put the falling wave's code edges within 0.05 steps of whole steps at tt, so a reading could be a whole step off (1.18 steps at tt and 1.39 at ff with the register values, against 0.50 and 0.55 with a fitted offset of 2.53 and 2.35). The run delay moves every code edge by about 0.5 steps at each corner.
- The corner. The start path (sequence flop, run AND, delay inverters, NAND and tap latch) and the snapshot latch's aperture follow the line step only roughly, so the code edges move against whole steps with the corner. The edge after code 8 of count 0 lies at 11.43 steps at tt, 11.74 at ss and 11.20 at ff (bench readings, cells of commit b75055b), and the whole-step offset cannot follow that spread of half a step. The run delay centres it.
- The turn. The tap edges of the locating pass (hand runs with trtol = 1 and 40 ps) give a turn of 17.08 steps at ss, 17.09 at ff and 17.12 at tt (17.20 at ss, 1.14 V, -40 C) against P = 17, so each count reads about 0.1 steps lower than the one before, and the second snapshot's range reaches count 4 at ff.
- The half turns. From a falling tap edge to the same tap's rise the ring takes 9.2 to 9.4 steps where the decode counts 9, and the rest of the turn 7.7 to 7.9 steps where it counts 8 (locating pass on 4d8ac48 at tt, ss, ff and both supply and temperature crossings). The gating NAND's single 0.6 um PMOS makes the ring's rise slow, and its NMOS stack makes the fall quick. Codes 9 and 10 together span 1.14 to 1.40 steps, so the rising wave's codes read 0.23 to 0.44 steps lower than the falling wave's.
- The ph_0 and ph_8 snapshot latches. They take a new level later than the stage latches, because turnclk's tap latch also drives the counter clocks and the ph_8 latch's output also drives the count select. The codes that end at their edges (0, 8 and 17) come out wider than a step and the codes after them (1, 9 and 0) narrower, as the widths at ss in the decode table show.

Three changes would narrow that spread, and none of them is made yet: a gating NAND that follows the chain gate, so that a turn is 17.0 steps at every corner (see the design notes), counter clocks that do not load the ph_0 tap latch, and a count select that loads the ph_8 latch no more than a phase output loads the others. The second and third attempts on the crossings (see the design notes) tried a stronger NAND pull-up, the buffered select and a start path through a line stage, and are not in.

## Coverage and cost

The sweep reads every code of both snapshots over their ranges at each corner. Each code edge needs its own pass, because a snapshot closes once a pass, and the ring has to run from the start edge up to the second snapshot's stop edge. The second snapshot's range sets the cost: at tt it holds about 50 tap edges, so round 0 runs about 100 passes of up to 7 ns each, about 600 ns of transient over two decks. With trtol = 1 the decks take about 80 time points a nanosecond and 4.5 iterations a point, so the bench took 20 to 52 CPU minutes a corner and 10 to 27 minutes of wall time (table above), well over the 4 CPU minutes aimed at. The bench's time-out is 40 minutes. The default trtol with a 20 ps largest step took about a quarter less (540 s against 680 s for the same round 0 deck at tt), at the cost of a step 0.7% short.

We also tried a single round, one stop edge on each side of every edge located by the locating pass (0.4 steps before and 0.2 after it, 0.4 after on the falling edges of ph_0 to ph_7, which held every edge of the full runs at ss and ff) and the error taken at the located edges. At ss and ff it gave 0.987 and 0.935 steps against the full sweep's 0.986 and 0.937, with no bad reading, and took 848 and 2438 CPU seconds. It was not kept, because round 0 holds most of the cost whatever the rounds after it, so it saved about a fifth at ff while it confirmed each edge only to within its 0.6 to 0.8-step bracket.

We then started each pass from a saved ring state. Up to its first stop edge every pass runs the same ring from the same start edge, so a ring deck without stop edges wrote every node voltage to a binary raw file, with a time point every 0.1 ns from 0.35 ns after the start edge. Each pass then ran as a deck of its own from the last save at least 0.1 ns ahead of its first stop edge, with `.ic` on every node outside the devices (the operating point solves the nodes inside them) and the start and stop sources moved to the deck's time axis. The passes and their pairing were those of the sweep, and two decks ran at a time. The run at ss is `signoff sim signoff/deskew.toml tdc --corner ss --out build/sim-tdc-resume-ss` on commit ec83b33, on the schematic. The full sweep is the same command with `--out build/sim-tdc-full-ss` on commit 8aba98b, whose tdc bench is that of 4d8ac48, run on the same machine right after. It read every reading of the CI run of 8dc781e to the last digit.

| Figure | Full sweep | Resumed passes |
|---|---|---|
| error_steps | 0.986 | 0.847 |
| sampled_error_steps | 0.937 | 0.793 |
| change_error_steps | 0.986 | 0.847 |
| range_end_error_steps | 0.386 | 0.386 |
| bad_readings | 0 | 0 |
| edges swept, codes read (1st, 2nd) | 20, 36 and 21, 37 | 20, 36 and 21, 37 |
| readings, rounds | 202, 3 | 242, 4 |
| ngspice_cpu_s | 1184 | 1202 |
| ngspice analysis time of the sweep decks (s) | 1143 | 837 |
| wall time (min) | 10.2 | 10.4 |

It was not kept, for two reasons:

- The readings moved. Matched by interval (within 0.6 ps), 27 of 194 readings decoded to another code, and the snapshot closed from 1.5 ps earlier to 2.1 ps later than in the full sweep. In the six readings of passes that open a deck of the full sweep, which start from the operating point as the resumed passes do, the snapshot delays lay within 0.8 ps. The later passes of a deck also carry what the pass before them left, across the 0.4 ns of arm low. Readings that close within a picosecond of an aperture then fall on the other side, the later rounds split other gaps, and error_steps, the worst bound at the closest readings, fell by 0.14 steps. Through the refinement rounds the figure therefore follows differences of a picosecond in the passes.
- The CPU time did not fall. The analysis time of the sweep fell by about a quarter, but each of the 120 pass decks spent 2.5 to 4 s reading the netlist and the models (312 s in all), and the ring deck took 24 s.

The resumed passes were not run at tt and ff, since ss already missed both aims. The bench of commit ec83b33 holds them for a later trial, for example with a sweep whose passes all start from the same idle state so that both versions can agree.

The two stop edges of an edge lie 0.2 steps apart (21 ps at tt, 30 ps at ss, 16 ps at ff) unless the edge was split. change_error_steps bounds the error at each swept edge from that spacing, so error_steps can only overstate the worst error, by at most the spacing at the edge that sets it.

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
- Latch leads (tdc bench, tt): with one lead for every falling tap edge (0.29 steps, the ph_8 latch's), every falling edge of ph_0 to ph_7 read the new code at both first stop edges. Hand-run passes at tt put the falling lead of ph_3 between 0.0 and 0.2 steps, so the bench takes 0.1 for those latches. A lead that misses costs one more round, as the rising edges of ph_0 to ph_7 did at tt.
- Step control (hand-run locating and step decks, tt): the coarse step came out 105.5 ps with the default trtol and a 20 ps largest step, 108.0 ps at 40 ps, and 106.24 and 106.21 ps with trtol = 1 at 40 and 100 ps. The decode errors of single codes moved by up to 0.04 steps between the first setting and the last two. Both decks now use trtol = 1 and 40 ps, which cost about a quarter more time points than the default at 20 ps.
- Undecided readings at the aperture (tdc bench at ss on commit 7bee585, stopped after its first round): with every code edge swept, four readings of that round had a bit between 0.3 and 0.7 of the supply 0.75 ns after the last stop edge, a ph_4 or ph_8 latch closed right at its aperture and, behind ph2_8, two count bits of the select. The logic reads the TDC four logic cycles after arming it, so the bench now reads 1.5 ns after the last stop edge.
- Stop edge past a narrow code (tdc bench, ss): code 9 lasts 0.14 to 0.31 steps at ss, so a stop edge placed 0.1 steps past the tap 8 fall can land in code 10, which the bench counted as a bad reading although the TDC read a true ring state. No reading of the runs above landed past its neighbour code. A reading up to two codes past its edge on the expected side now counts as that side, and a reading of the wrong count is still bad.
- Gating NAND as a copy of the chain gate (estimates from the locating pass, tdc bench at tt): at ss, 1.14 V, -40 C a turn is 17.20 steps, so count 2 of the second snapshot reads 0.4 steps lower than count 0, and the estimate gave 1.46 steps there, as the tdc bench did at that crossing (see the crossings notes). With the four devices of `dsk_tdc_gate` at the chain gate's 1 um and 0.15 um, a turn came to 16.99 to 17.04 steps at tt, ss, ff, ss at -40 C and ff at 1.14 V and 125 C, and the estimate at ss and -40 C to 1.06 steps. But the tdc bench at tt (the bench of 7bee585 on a tree with the gate change and a 100 ps largest step, not committed) read 0.975 steps against 0.869 with the present gate. Code 0 narrowed to 0.78 steps while code 17, which the ph_8 latch stretches, stayed at 1.17, and code 17 of count 2 read 0.92 steps low. We kept the present gate. Loading the ph_8 latch no more than the other phase latches (a buffered select in `dsk_tdc_pick`) would let the copy's turn pay off.
- Gating NAND pull-up, second attempt on the crossings (estimates from the locating pass, tt, ss, ff, ss at 1.14 V and -40 C, ff at 1.14 V and 125 C): the ring's slow rise and quick fall split a turn unevenly (see "Code edges"). With MPR at 1.2 um and every other device of 4d8ac48, a turn came to 16.96 to 17.04 steps at the five corners and the rising wave's codes to within 0.03 to 0.23 steps of the falling wave's. The estimate went from 0.943, 0.987, 0.935, 1.458 and 0.968 steps (4d8ac48, same order) to 0.697, 0.859, 0.943, 0.918 and 1.051. ss at -40 C was mended, but at ff and at ff, 1.14 V, 125 C the falling wave's codes still read 0.33 to 0.54 steps high at their centres, because the start path is quicker in steps there. This was not run in the full bench on its own. The estimates come from a scratch configuration that includes the crossings configuration and runs `benches/tdc.py --estimate` with the tdc bench's cells, `signoff sim CONFIG tdcest --corner tt,ss,ff -j 1` and `--corner ss_cold,ff_hot_low -j 1`, on a working tree of 4d8ac48 with the one cell change. On 4d8ac48 itself they agree with the tdc bench at ss and at ss, -40 C (0.987 against 0.986, 1.458 against 1.458), read 0.07 steps high at tt and 0.06 low at ff, 1.14 V, 125 C.
- Start path through a line stage, third attempt on the crossings (tdc bench at tt, ss, ff and at both supply and temperature crossings, commit 1b808db): the logic between the start edge and the ring (sequence flop, run AND, two delay inverters, NAND, tap latch) moves against the line step with the corner by more than the snapshot path (sequence flop, snapshot latch) does, by 0.49 steps over the five corners in the locating pass (start edge to the first fall of turnclk, less stop edge to the fall of g1, 2.41 to 2.90 steps on 4d8ac48). We put the ring start through a `dsk_stage` loaded with a `dsk_path_tap` and 1 fF in place of the two run delay inverters, two `dsk_tdc_inv` on the stop edge ahead of `xfirst` and `xsecond`, MPR at 1 um, and two `dsk_tdc_inv` in `dsk_tdc_pick` so that the ph_8 latch drives one inverter. That spread fell to 0.28 steps (2.56 to 2.84), and the estimate read 0.716, 0.800, 0.889, 0.861 and 0.921 steps at tt, ss, ff, ss at -40 C and ff at 1.14 V, 125 C. On the way it gave 1.001 at ff, 1.14 V, 125 C with the stage unloaded and 0.902 with MPR at 1.2 um. The buffered select changed no estimate, because the estimate takes a fixed lead for each latch, and hand-run passes at ss (`--passes`) put the ph_8 edges at least 0.16 to 0.23 steps earlier than it did. The tdc bench read:

  | Corner | error_steps | before | bad_readings | fitted P | fitted offset | fitted error | CPU s |
  |---|---|---|---|---|---|---|---|
  | tt | 0.819 | 0.869 | 0 | 16.98 | 2.87 | 0.602 | 2570 |
  | ss | 0.813 | 0.986 | 0 | 16.97 | 3.15 | 0.638 | 1228 |
  | ff | 0.952 | 0.937 | 0 | 16.99 | 2.76 | 0.655 | 4224 |
  | ss, 1.14 V, -40 C | 0.860 | 1.458 | 0 | 17.05 | 3.07 | 0.641 | 1505 |
  | ff, 1.14 V, 125 C | 1.062 | 1.026 | 0 | 16.92 | 2.73 | 0.589 | 2928 |

  The figures before are those of the runs under "Results" and in the crossings notes, on the same cells as 4d8ac48. The commands were `signoff sim signoff/deskew.toml tdc --corner ss --out build/sim-tdc-ss3`, `signoff sim benches/crossings.toml tdc --corner ss_cold,ff_hot_low -j 1 --out build/sim-tdc-cross3` and the same as the first at tt and ff, on the schematic. At ff, 1.14 V, 125 C every count now reads high (mean errors of 0.29 to 0.51 steps over the counts), a turn is 16.92 steps and the falling wave's codes of counts 2 and 3 in the second snapshot read up to 1.01 steps high at their start, so that crossing got worse. At ff every count reads high too (mean errors of 0.26 to 0.37 steps), and the figure rose from 0.937 to 0.952. The design went back to the cells and blocks of 4d8ac48 (commit c40ee5a). At ss code 8 narrowed from up to 1.14 to 0.93 to 0.99 steps and code 17 read 0.93 to 0.95, but code 0, which now starts on the quicker ph_8 latch and still ends on the ph_0 latch, widened to 1.35 to 1.40 steps and set the figure (code 0 of count 1 read 0.76 steps low at its end), and code 9 lasted only 0.09 to 0.13 steps, which leaves little room for mismatch (not run). The next steps are a pull-up between 0.6 and 1 um, for a turn of 17 steps at ff, 1.14 V, 125 C with room at ss, -40 C (17.05 at 1 um), counter clocks behind their own inverter (the estimate put code 0 at ss at 1.08 steps against 1.18, not run in the full bench), and the start path's remaining spread of about 0.4 steps between ss and ff, 1.14 V, 125 C.
