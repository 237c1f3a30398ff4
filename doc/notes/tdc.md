# Start-up TDC (dsk_tdc)

The TDC measures the time from a feedback edge (start, fb) to the next reference edges (stop, ref) in coarse line steps, so the logic can load it as the first coarse code. A gated ring of 8 `dsk_stage` cells, closed through a NAND (`dsk_tdc_gate`), runs from the start edge. Two 4-bit ripple counters count its turns, and two sets of `dsk_freeze` latches snapshot the counters and the 8 stage outputs at the first and at the second stop edge. The ring then stops, so every output is static when the logic reads it.

## Ports

| Port | Dir | Notes |
|---|---|---|
| arm | in | low clears the counters and the sequence flops and opens the snapshot latches |
| start | in | fb, rising edge, two flop clock inputs (about 2 fF) |
| stop | in | ref, rising edge, two flop clock inputs (about 2 fF) |
| cnt1_0..cnt1_3, cnt2_0..cnt2_3 | out | turn count at the first and second stop edge, bit 0 first |
| ph1_1..ph1_8, ph2_1..ph2_8 | out | stage 1 to 8 outputs at the first and second stop edge |
| VDD, VSS | | |

## Operation

While arm is low the ring is idle with every stage output high. After arm rises, the first start edge is sampled into `xarm` and the second one starts the ring (`xgo`, then the run AND into the gating NAND). Waiting for the second start edge gives the flop that samples the asynchronous arm a whole period to settle. The first and second stop edges after `go` rises close the first and second snapshot latches (`xfirst`, `xsecond`), and the second also drops run. A pass therefore takes at most two start periods and two stop periods after arm rises. The outputs settle about 0.5 ns after the second stop edge at tt, and up to 0.6 ns after it at ss when that edge closes ph_8 just as it turns. They stay frozen until arm falls.

A stop edge less than about 0.2 ns after the start edge (tt) comes before `go` and is not taken, so the reading then runs to the next stop edge, one period later. The sequence flop sampling `go` on that edge can be held metastable for a stop edge within a few picoseconds of the boundary, which delays the snapshot. We have not measured how often that happens.

The logic decodes each snapshot as follows (z is the number of zeros among ph_1..ph_8):

- phase = z if ph_1 is low, else 0 if z is 0, else 16 - z
- steps = P x count + phase + offset

One turn is 16 stage steps and the two gating NAND edges. The gating NAND has the input gate area of a chain gate, so stage 8 sees a line stage's load, but a short channel, so its two edges together take about one step and a turn stays near 17 steps.

## Counters and the snapshot hazard

A counter snapshotted while it ripples reads a wrong count, and a stop edge just after a turn ends would read phase 0 with the old count (17 steps low) or a mix of bits. We avoid it with two counters half a turn apart, both read through their own latches:

- The turn counter clocks as the gating NAND falls, half a step after stage 8 rises. It also counts the start edge, so it clears to all ones (its bits are the flops' qb).
- The half-turn counter clocks as the gating NAND rises, half a step after stage 8 falls, and clears to zero.
- `dsk_tdc_pick` passes the half-turn count when the latched ph_8 is high (phases 0 to 7) and the turn count otherwise (phases 8 to 15). Both counters give the same value at the two switch points, and each is read only from about 8 steps after its own clock edge, so neither is read while it ripples.

The select uses the latched ph_8, the same bit the decode uses, so count and phase agree once the latches settle.

## Loads and matching

Each ring node carries one `dsk_freeze` with g tied high, which is the tap load, and 1 fF of wire estimate, as on the line's chain nodes. Both snapshot latches of a stage hang on that tap latch's output, so the second snapshot adds no load to the ring. The ring taps are transparent latches where the line uses `dsk_path_tap` (the data gates alone), and the ring stage is about 1.2% slower than the line stage at tt (114.5 ps against 113.1 ps, from a hand-run deck with 20 ps steps). The fitted P takes up most of that.

## Bench

The tdc bench (`benches/tdc.py`) drives start and stop through kit buffers (sg13g2_buf_8) and runs in two steps, with at most two ngspice runs at a time.

The first step is a locating pass beside the step chain. The locating pass puts its first stop edge 0.05 ns after the start edge, too soon to be taken, so the snapshots take the next two stop edges, one and one and a half 300 MHz periods later. It gives two readings, the two snapshot delays and the time of every tap 8 edge after the start edge. The step chain measures the line step on 8 stages loaded like the line (`dsk_path_tap` and 1 fF a node).

The second step sweeps the stop edge across every tap 8 edge that a snapshot meets in service within the first period: from 0.45 ns to one period after the start edge for the first snapshot, and from half a period to one period for the second. A rising tap 8 edge is a count change (phase 15 to 0) and a falling one is the switch between the two counters (phase 7 to 8), because the latched ph_8 picks the counter. Two stop edges 0.2 coarse steps apart straddle the expected aperture of the ph_8 snapshot latch. Where both read the same side, the bench adds one stop edge past them, for up to four rounds, and fails if the edge is still not crossed. Each pass carries one stop edge of each snapshot where the spacing allows.

Every reading is decoded with the TDCCFG reset values, which the bench reads from the register block (P = 17, offset = +3). The target is the interval between the edges that the TDC actually used (the start edge before run rose and the stop edge before the snapshot closed), in line steps. The outputs are read 0.75 ns after the last stop edge of a pass. For hand runs, `--passes 2.10,2.65 ...` runs the given pairs of stop edges (ns after the start edge) in place of the sweep and prints each reading, with the signoff variables of a run folder set by hand.

| Figure | Meaning |
|---|---|
| error_steps | row tdc_error: the larger of sampled_error_steps and change_error_steps |
| sampled_error_steps | worst decode error over all readings |
| change_error_steps | worst error that a stop edge between the closest readings on either side of a swept edge can give, taking each side's decoded value at the other side's interval |
| bad_readings | row tdc_count_sweep: readings with an undecided bit or a phase that is no thermometer code, and swept readings that are neither the value before nor the value after their edge |
| swept_edges | pairs of snapshot and tap 8 edge that were swept |
| fitted_error_steps, fitted_steps_per_turn, fitted_offset_steps | P and offset fitted to the same readings for the least worst error, for comparison only |

## Results

Figures are from the schematic, by `signoff sim signoff/deskew.toml tdc --corner CORNER -j 1 --out build/signoff-tdc-final-CORNER` on the working tree at commit 6ae9705 with the open changes of every block between 07:40 and 07:46 UTC (the coarse stage as resized at 07:23). CPU is the user and system time of the whole command, of which ngspice took all but 2 s.

| Corner | error_steps | sampled_error_steps | change_error_steps | bad_readings | swept_edges | readings | fitted_error_steps | fitted_steps_per_turn | fitted_offset_steps | step_ps | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.256 | 1.074 | 1.256 | 0 | 5 | 14 | 0.918 | 16.80 | 3.36 | 105.5 | 173 |
| ss | 1.338 | 1.138 | 1.338 | 0 | 3 | 10 | 0.864 | 15.99 | 4.18 | 146.8 | 135 |
| ff | 1.143 | 0.943 | 1.143 | 0 | 6 | 18 | 0.933 | 16.72 | 3.29 | 78.4 | 206 |

Every swept reading was the value just before or just after its edge, on both snapshots and at every count change and counter switch of the first period, so the two counters hold up at every corner. The row tdc_count_sweep is met.

The row tdc_error is missed at every corner. Most of it is the decode (see below), which no choice of constants mends. The rest is the coarse stage's resize, after which the register values no longer sit in the middle of the readings: the fitted offset is 3.36 at tt and about 4.2 at ss, above the largest offset TDCCFG holds (+3), and at ss phases 7 and 15 read up to 1.14 steps low just before their edges. With P and offset fitted to the same readings the sampled error is 0.86 to 0.93 steps, but the jump at a count change stays.

## Error at a count change

With P = 17 the decoded value steps by two at every count change: phase 15 of count k decodes to 17k + 18, and phase 0 of count k + 1 to 17k + 20. A turn is 17 steps, but the 8 phase bits give only 16 codes. Whatever the offset, a stop edge just before or just after the change is then at least one step off, so the limit of one step can be met only with no margin at all, and any drift of the change from 17k + 19 goes straight into the error. Trimming P or the offset moves the change but does not remove the jump.

A finer sweep at tt (stop edges 0.06 steps apart, before the coarse stage was resized) read phase 15 of count 0 at 19.009 steps and phase 0 of count 1 at 19.071 steps, so the worst error there lies between 1.009 and 1.071. At ff the change from count 1 to 2 sits between 36.10 and 36.13 steps (runs of 07:28 and 07:42 on the same stage), because a ring turn is about 17.1 line steps (the ring stage carries a latch where the line has `dsk_path_tap`), and a reading at 36.10 steps was 1.10 steps low.

The 20-interval bench reported 0.93 at tt and ss and 0.96 at ff with the register values, because none of its intervals fell within a few picoseconds of a count change.

The fix needs a seventeenth code. The gating NAND's tap latch (`xt0`, output `turnclk`) could be snapshot like the eight stage taps, with two more `dsk_freeze` latches and two more ports (ph1_0, ph2_0), so that each turn has 18 codes and no code spans much more than one step. The logic's decode (`dll_tdc_decode`) would then count the NAND state. That changes the TDC's ports and the logic, so it is left to the owners of the core and the logic.

## Coverage and cost

The second snapshot also meets tap 8 edges after the first period (up to two periods at 300 MHz), where the counters hold counts 2 to 4. Those edges are not swept, because each stop edge there costs the ring's whole run, about 25 s of CPU at tt, which the budget of 4 CPU minutes a corner does not hold. The counts there differ only in which counter bits ripple, and each counter is read at least 8 steps after its own clock edge. The locating pass reads once there, 1.5 periods after the start edge, so the decode error at a higher count is still measured.

The sweep's two stop edges per edge lie 0.2 steps apart (21 ps at tt, 29 ps at ss, 16 ps at ff), a step that the budget allowed. change_error_steps bounds the error at each swept edge from that spacing, so at those edges error_steps can only overstate the worst error, by at most 0.2 steps. A finer sweep would tighten it.

## Size and power

With arm low and start and stop at 600 MHz, the TDC draws 12.5 uW at tt (a hand-run deck, 8.3 ns average of its own supply current). The TDC holds 994 MOSFETs: 176 in the ring stages, 4 in the gating NAND, 410 in 41 freeze latches (9 taps and 32 snapshot latches), 208 in 8 toggle flops, 104 in 4 sequence flops, 84 in the two count selects and 8 in the run AND and counter clock inverter.

## Design notes

- First select scheme (hand-run deck, tt): the first cut switched from the half-turn to the turn counter at phase 5. The turn counter's first bit moved 350 ps after the gating NAND fell and the 4-bit ripple took about 800 ps, against about 5 steps (570 ps) plus the tap delay before phase 5. We moved the switch to ph_8, which leaves about 8 steps for either counter to settle.
- Ring slower than the line in the bench (tdc bench, tt): the TDC decks ran with a largest time step of 100 ps and the step chain with 5 ps. The coarse step came out about 8% long in the TDC deck, and the fitted P was 19.5 with an error of 2.3 steps. Both decks now use a largest step of 20 ps, which keeps gate delays within 0.7% of a 5 ps run.
- Gating NAND too slow (hand-run ring deck, tt): a copy of the chain gate (0.3/0.25 um) took 182 ps for its two edges, 1.6 steps, so a turn was 18.1 steps and phases 0 and 8 each spanned 1.8 steps. The gate now has 0.6/0.13 um devices, about the same gate area, and takes 114 ps (a turn of 17.2 steps).
- Bench supply (tdc bench, tt): feeding VDD through 0.5 ohm with no decoupling made the run stop with a time step too small at node vdd. The TDC's reading does not depend on supply noise, so the bench feeds VDD directly.
- Overlapping start pulses in the bench gave a non-monotonic PWL source. Pulse widths now follow the edge spacing.
- Row judged with fitted constants (review finding R19): the bench fitted P and the offset at each corner and reported the error with them, while the logic decodes with the TDCCFG reset values. The row's figure is now the error with the values read from the register block, and the fitted error is printed beside it as fitted_error_steps.
- Error at a count change missed by the interval grid (tdc bench, tt, ss, ff): none of the 20 intervals fell near a count change, where the decoded value jumps by two steps, so the bench reported 0.93 to 0.96 steps. The sweep reads both sides of every change, and change_error_steps bounds the error between them. The cause and the fix are under "Error at a count change".
- Reading taken too early (tdc bench, ss): with the stop edge just at the ph_8 snapshot latch's aperture, ph2_8 settled 0.6 ns after the stop edge (0.3 ns after the gate closed), and the bench read it 0.5 ns after, so three readings came out undecided. The logic reads the TDC four logic cycles after arming it, so only the bench changed. It now reads 0.8 ns after the last stop edge.
- Sweep beside the aperture (tdc bench, tt and ss): stop edges placed where the gate falls as tap 8 crosses half the supply all read the old value, because the latch takes the new level only 0.8 to 1.0 steps later. Placing them midway between the latch's inner node and output crossing still missed by up to 36 ps at ss. The sweep now starts from the inner node's crossing plus a lead for each kind of edge and adds stop edges until it has read both sides.
- Bench cost (tdc bench, tt): the 20-interval bench took 445 s of CPU at tt. About 20 s of each TDC deck went into the operating point, where the default solver took about 2,000 iterations with gmin stepping and KLU takes a few hundred. The decks now use KLU, the spare stop edge and the full-period waits are gone, and the passes carry sweep stop edges only, which keeps the bench within 4 CPU minutes a corner.
- Arm low too short in the bench (tdc bench, ss): shortening arm's low time between passes to 0.2 ns left `xfirst` and `xsecond` set at ss, so run never rose in the next pass and the bench stopped with no run edge. The bench holds arm low for 0.4 ns. The logic holds arm low for at least a logic cycle, so the TDC itself is not affected.
